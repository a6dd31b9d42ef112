* Sapflat typical trim codes

* the trim register's reset value
* From the trim search at tt with the three core leaves extracted: TC 2.94 ppm/C, 21.1 ppm/C with
* both segments off (signoff sim signoff/sapflat.toml trim --corner tt).
.param slope_code=5 cold_code=5 hot_code=7

* Sapflat typical trim codes

* the trim register's reset value
* From the trim search at tt with the three core leaves extracted: TC 2.90 ppm/C, 21.2 ppm/C with
* both segments off (signoff sim signoff/sapflat.toml trim --corner tt). Fifteen of the twenty
* mismatch samples choose the same hot code.
.param slope_code=5 cold_code=5 hot_code=6

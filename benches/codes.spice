* Sapflat typical trim codes

* the trim register's reset value
* From the trim search at tt on the schematic: TC 3.25 ppm/C, 21.5 ppm/C with both segments off.
.param slope_code=5 cold_code=5 hot_code=7

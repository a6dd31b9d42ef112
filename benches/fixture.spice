* Sapflat bench fixture: the reference, its code pins and its next stage

.include ../analog/sapflat.spice

.include pins.spice

xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat

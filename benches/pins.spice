* Sapflat code pins and next stage

.include codes.spice

* code pins from VDDD levels through the register's output resistance, 100 ns edges at 2 us
vslope3 slope3_drive 0 dc {vddd*(floor(slope_code/8)-2*floor(slope_code/16))} pwl(0 0 2u 0 2.1u {vddd*(floor(slope_code/8)-2*floor(slope_code/16))})
rslope3 slope3_drive slope3 1k
vslope2 slope2_drive 0 dc {vddd*(floor(slope_code/4)-2*floor(slope_code/8))} pwl(0 0 2u 0 2.1u {vddd*(floor(slope_code/4)-2*floor(slope_code/8))})
rslope2 slope2_drive slope2 1k
vslope1 slope1_drive 0 dc {vddd*(floor(slope_code/2)-2*floor(slope_code/4))} pwl(0 0 2u 0 2.1u {vddd*(floor(slope_code/2)-2*floor(slope_code/4))})
rslope1 slope1_drive slope1 1k
vslope0 slope0_drive 0 dc {vddd*(floor(slope_code/1)-2*floor(slope_code/2))} pwl(0 0 2u 0 2.1u {vddd*(floor(slope_code/1)-2*floor(slope_code/2))})
rslope0 slope0_drive slope0 1k
vcold3 cold3_drive 0 dc {vddd*(floor(cold_code/8)-2*floor(cold_code/16))} pwl(0 0 2u 0 2.1u {vddd*(floor(cold_code/8)-2*floor(cold_code/16))})
rcold3 cold3_drive cold3 1k
vcold2 cold2_drive 0 dc {vddd*(floor(cold_code/4)-2*floor(cold_code/8))} pwl(0 0 2u 0 2.1u {vddd*(floor(cold_code/4)-2*floor(cold_code/8))})
rcold2 cold2_drive cold2 1k
vcold1 cold1_drive 0 dc {vddd*(floor(cold_code/2)-2*floor(cold_code/4))} pwl(0 0 2u 0 2.1u {vddd*(floor(cold_code/2)-2*floor(cold_code/4))})
rcold1 cold1_drive cold1 1k
vcold0 cold0_drive 0 dc {vddd*(floor(cold_code/1)-2*floor(cold_code/2))} pwl(0 0 2u 0 2.1u {vddd*(floor(cold_code/1)-2*floor(cold_code/2))})
rcold0 cold0_drive cold0 1k
vhot3 hot3_drive 0 dc {vddd*(floor(hot_code/8)-2*floor(hot_code/16))} pwl(0 0 2u 0 2.1u {vddd*(floor(hot_code/8)-2*floor(hot_code/16))})
rhot3 hot3_drive hot3 1k
vhot2 hot2_drive 0 dc {vddd*(floor(hot_code/4)-2*floor(hot_code/8))} pwl(0 0 2u 0 2.1u {vddd*(floor(hot_code/4)-2*floor(hot_code/8))})
rhot2 hot2_drive hot2 1k
vhot1 hot1_drive 0 dc {vddd*(floor(hot_code/2)-2*floor(hot_code/4))} pwl(0 0 2u 0 2.1u {vddd*(floor(hot_code/2)-2*floor(hot_code/4))})
rhot1 hot1_drive hot1 1k
vhot0 hot0_drive 0 dc {vddd*(floor(hot_code/1)-2*floor(hot_code/2))} pwl(0 0 2u 0 2.1u {vddd*(floor(hot_code/1)-2*floor(hot_code/2))})
rhot0 hot0_drive hot0 1k

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

* code load strobe with the codes, as the register's latch moves them
vload load_drive 0 dc 0 pwl(0 0 2u 0 2.02u {vddd} 3u {vddd} 3.02u 0)
rload load_drive load_pin 1k

* enable held high by the host
ren en_pin vddd 1k

* bias outputs into their next stages
.include bias_loads.spice

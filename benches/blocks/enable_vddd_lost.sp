* Sapflat restart when VDDD is lost while powered down

.include ../../analog/sapflat.spice

* VDD and VDDD up with EN low, then VDDD lost at 300 us on a 10 us edge
vlogic vddd 0 pwl(0 0 1u {vddd} 300u {vddd} 310u 0)
vsupply vdd 0 pwl(0 0 10u {vdd})
venable enable_drive 0 0
renable enable_drive en_pin 1k

* code pins at 0, where the register's outputs go when VDDD is lost
vslope3 slope3 0 0
vslope2 slope2 0 0
vslope1 slope1 0 0
vslope0 slope0 0 0
vcold3 cold3 0 0
vcold2 cold2 0 0
vcold1 cold1 0 0
vcold0 cold0 0 0
vhot3 hot3 0 0
vhot2 hot2 0 0
vhot1 hot1 0 0
vhot0 hot0 0 0
vload load_drive 0 0
rload load_drive load_pin 1k

xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat
.include ../bias_loads.spice

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

.control
set num_threads=1
save v(vref) v(xdut.xloops.off) i(vsupply) i(vlogic)
tran 100n 1m

* powered down before the loss
meas tran isupply_off avg i(vsupply) from=280u to=300u
meas tran ilogic_off avg i(vlogic) from=280u to=300u
let idd_off_ua = -1e6*(isupply_off + ilogic_off)

* running on VDD alone afterwards
meas tran off_after find v(xdut.xloops.off) at=1m
meas tran vref_after_v avg v(vref) from=980u to=1m
meas tran restart_s when v(vref)=1.1 rise=1
let restart_us = 1e6*restart_s - 300
print idd_off_ua off_after vref_after_v restart_us
.endc
.end

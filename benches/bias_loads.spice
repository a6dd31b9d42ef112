* Sapflat bias outputs loaded as the laser-bias and receiver-bias circuits take them
* Each output feeds the diode of an NMOS mirror, about 1 V at 5 uA, through a meter.
viptat_meter iptat iptat_load 0
xiptat_load iptat_load iptat_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viconst_meter iconst iconst_load 0
xiconst_load iconst_load iconst_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sapflat code pins from the trim register, and next stage

.include codes.spice
.include shift_load.spice

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

* the host's load strobe reaches the reference's LOAD pin as well
rload_pin load_in load_pin 1k

* enable held high by the host
ren en_pin vddd 1k

* bias outputs into their next stages
.include bias_loads.spice

* Sapflat output slope trim switches

.subckt slope_trim TAP4 TAP3 TAP2 TAP1 TAP0 S3 S2 S1 S0 VSS
* short the binary output segments
* The widths follow the segments 1:2:4:8 in reverse, so every on-resistance is the same fraction (about 2 %) of its
* segment and each code step keeps its binary weight whatever the switches' process and temperature.
* All fingers are 5 um long so that the ratio holds at the edges too.
xswitch3 TAP4 S3 TAP3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ W/L 100, 52 to 61 ohm over the corners, under 84 ohm, across 8 LSB
xswitch2 TAP3 S2 TAP2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ twice xswitch3 across 4 LSB
xswitch1 TAP2 S1 TAP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ four times xswitch3 across 2 LSB
xswitch0 TAP1 S0 TAP0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 $ eight times xswitch3 across 1 LSB

* estimated wire loads until the trim is drawn
* Each tap runs about 30 um to the resistor and each gate about 50 um from its level shifter.
cwire_tap4 TAP4 VSS 3f
cwire_tap3 TAP3 VSS 3f
cwire_tap2 TAP2 VSS 3f
cwire_tap1 TAP1 VSS 3f
cwire_tap0 TAP0 VSS 3f
cwire_gate3 S3 VSS 5f
cwire_gate2 S2 VSS 5f
cwire_gate1 S1 VSS 5f
cwire_gate0 S0 VSS 5f
.ends slope_trim

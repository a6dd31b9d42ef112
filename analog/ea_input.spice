* Sapflat error amplifier input stage

.subckt ea_input INP INM TAIL OUT1 OUT1B VSS
* input pair, n-wells on the tail
* Four repeated units a side give 300 um2 for an offset near 1 mV and allow a common-centroid layout.
xp1a OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 5 uA a side at gm/ID near 15
xp1b OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp1c OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp1d OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2a OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2b OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2c OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2d OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* load mirror
xn1 OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 5 keeps its noise under the pair's
xn2 OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ea_input

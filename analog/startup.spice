* Sapflat start-up

.subckt startup VDD VSS PG
* current detector
* A copy of the PTAT current holds the kick transistor off, so the circuit releases only once the core conducts.
xcopy ndet PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA copy
xdiode ndet ndet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the detector
xdet kick ndet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the diode, beats the pull-up
* Three in series, because with two the pull-up held the detector off at a copy current of about
* 0.2 uA, and a core held off through the ramp settled with the kick half on and Vref near 0.98 V.
xpull0 kick VSS npull0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, three in series
xpull1 npull0 VSS npull VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull2 npull VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick on PG
xkick PG kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PG low while the core is dead

* estimated wire loads
cwkick kick VSS 5f
cwdet ndet VSS 5f
.ends startup

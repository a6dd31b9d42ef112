* Sapflat start-up

.subckt startup VDD VSS PG BYPASS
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
* The kick must start the core gently, because the feed-forward capacitor makes PG follow VDD up the
* ramp and the kick alone starts the core. At l=2 it pulled PG so far that the core overshot when
* it let go, the loop turned the core off again, and at slow_cold the kick kept firing with Vref
* near 0.92 V.
xkick PG kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PG low while the core is dead

* hold the output filter's bypass for about 30 us after the core starts
* The kick resets the timer whenever the core is dead, and a PG copy of about 40 nA then charges
* 0.8 pF to the inverter's threshold. A second pull-down on ntime, from an enable pin, would fire
* the bypass again.
xtreset ntime kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the timer while the kick is on
xtcharge0 ncharge PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, 1/160 of a core unit, about 40 nA
xtcharge1 ntime PG ncharge VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtcap ntime VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, about 30 us to the threshold
* long devices keep the crowbar current below 1 uA while ntime passes the threshold slowly
xtinvp BYPASS ntime VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtinvn BYPASS ntime VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cwkick kick VSS 5f
cwtime ntime VSS 5f
cwdet ndet VSS 5f
.ends startup

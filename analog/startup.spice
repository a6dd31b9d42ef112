* Sapflat start-up

.subckt startup VDD VSS PG CORE BYPASS LOAD ABSENT FIRE OFF
* current detector
* A copy of the PTAT current holds the kick transistor off, so the circuit releases only once the core conducts.
xcopy ndet PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA copy
xdiode ndet ndet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the detector
xdet kick ndet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the diode, beats the pull-up
* Three in series, because with two the pull-up held the detector off at a copy current of about
* 0.2 uA, and a core held off through the ramp settled with the kick half on and Vref near 0.98 V.
* Their gates sit on OFF, which is at VSS whenever the reference runs: powered down, the string is
* cut rather than held against a pull-down.
xpull0 kick OFF npull0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, three in series
xpull1 npull0 OFF npull VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull2 npull OFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick on PG
* The kick must start the core gently, because the feed-forward capacitor makes PG follow VDD up the
* ramp and the kick alone starts the core. Too strong a kick pulls PG so far that the core overshoots
* when it lets go, the loop turns the core off again, and the kick keeps firing with Vref near
* 0.93 V: at l=2 at slow_cold and 3.0 V, and at l=8, whose gate rises with VDD, at -40 C and 3.6 V.
xkick PG kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PG low while the core is dead
xkick_off kick OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off while powered down, nothing to fight

* supply-level detector
* A PMOS with its gate on the core's output turns on only once VDD is a threshold and some overdrive
* above the bandgap voltage; on a falling supply it fires at 2.29 to 2.46 V over the corners and
* both temperature ends (block bench supply_detect). Below that, a copy of the detector current
* pulls nsupply down and nlow fires the timer. A core that survives a dip keeps this sink on, and a
* dead core leaves it off while the kick fires the timer instead.
xsupply_sense nsupply CORE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ needs about 0.2 V of overdrive to beat the sink
xsupply_sink nsupply ndet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 100 nA, a fifth of the diode
xsupply_invp nlow nsupply VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, for a small crowbar current on a slow supply
xsupply_invn nlow nsupply VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fire the bypass timer
* Each event that moves Vref empties the timer: a dead core, a supply below its range, a code load,
* VDDD still absent, and FIRE, which is high while powered down. The hold is counted once the last
* of them lets go, so it starts from the core's arrival in range. Long devices keep their leakage
* at fast_hot far below the charging current.
xtkick ntime kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 2.5 pF within 0.2 us
xtsupply ntime nlow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtload ntime LOAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtabsent ntime ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtfire ntime FIRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the output filter's bypass for about 110 us at tt
* A PG copy of about 28 nA charges 2.45 pF to the inverter's threshold, long enough for the core to
* settle to 0.01 % behind the bypass, so the slow filter has nothing left to settle.
xtcharge0 ncharge0 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series, 1/240 of a core unit
xtcharge1 ncharge1 PG ncharge0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtcharge2 ntime PG ncharge1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtcap ntime VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.45 pF, what the MIM budget leaves
* long devices keep the crowbar current below 1 uA while ntime passes the threshold slowly
xtinvp BYPASS ntime VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtinvn BYPASS ntime VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cwkick kick VSS 5f
cwtime ntime VSS 5f
cwdet ndet VSS 5f
cwsupply nsupply VSS 2f
cwlow nlow VSS 2f
.ends startup

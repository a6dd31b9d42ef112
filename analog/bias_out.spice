* Sapflat bias-output switches

* The bias outputs run only with EN high and VDDD present. Without VDDD the reference still runs on
* VDD alone, but a link that has dropped its 1.8 V domain must not be left with bias current
* flowing into its laser (review E5). Each output passes one series switch, a PMOS beside an NMOS;
* the copies and their cascodes stay on the reference's gate lines, so switching shares no charge
* with the core's cascode line PC, as switching the cascode gates would.
.subckt bias_out VDD VSS OFF ABSENT NBIAS IPTAT_IN ICONST_IN IPTAT ICONST
* run = NOR(OFF, ABSENT), on VDD
* ABSENT moves as slowly as VDDD ramps, so the NOR sits between its rails for a while: each device
* is 0.42/20, as in the shifters' hold stacks, which keeps its crowbar current near 1 uA. With
* 1/1 and 0.42/1 devices here the supply current peaked at 146 uA while VDDD ramped in over 500 us
* at fast_hot, and at 103 uA with these and the switches closed at once (supply_order).
xnor_off_p nor_middle OFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ see above
xnor_absent_p run ABSENT nor_middle VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xnor_off_n run OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xnor_absent_n run ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* stop, the switches' gate line: lifted at once while off, lowered slowly once run rises
* A 0.13 uA copy of NBIAS discharges about 1 pF, so the switches close 10 to 30 us after run rises,
* when the code shifters have finished flipping at VDDD's threshold. Closed at once, they dumped
* their nodes' charge into the loads in a 100 ns spike of the supply current, and the outputs
* came on while the shifters still drew about 3.5 uA more than at rest (supply_order, fast_hot).
xstop_p stop run VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts 1 pF within a few us
xstop_n stop run stop_sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the sink while run is high
xstop_sink stop_sink NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ (0.42/20)/(2/12) of the 1 uA NBIAS diode, about 0.13 uA; the kit has no model for L 24 at this width
xstop_cap VSS stop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=18 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gate capacitor, about 1 pF while stop is above a threshold

* go, the NMOS switches' gate line: stop inverted, so it rises once stop has fallen through its middle
* Two 0.42/20 devices in series each way keep the crowbar current under 1 uA while stop ramps.
xgo_p_top go_high stop VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ see above
xgo_p go stop go_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xgo_n go stop go_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xgo_n_bottom go_low stop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* series switches, a PMOS on with stop at VSS beside an NMOS on with go at VDD
* A PMOS alone, its n-well on VDD and its gate at VSS, passes the current only with its source a
* body-affected VTH above its gate, about 1.9 V at ff, 105 C: it worked as a follower, not a
* switch. As 2/2 it left the cascode out of saturation with the pin at VDD - 1 V, and IPTAT fell
* 0.3 to 2.5 % (bias_out, fast_hot); as 10/1 as well, the trim bench's operating points then needed
* true gmin stepping at nearly every sweep and its search ran past 20 minutes at tt. The NMOS
* carries the current with the pin low, the PMOS with the pin near VDD - 1 V.
* Off, each leaks picoamperes into or out of the user's load at ff, 105 C.
xiptat_switch IPTAT stop IPTAT_IN VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 20 mV at 7.2 uA with the pin at VDD - 1 V
xiptat_nswitch IPTAT go IPTAT_IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 20 mV with VGS of 1.5 V or more
xiconst_switch ICONST stop ICONST_IN VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as IPTAT's
xiconst_nswitch ICONST go ICONST_IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as IPTAT's

* estimated wire loads until the block is drawn
cwire_run run VSS 2f
cwire_stop stop VSS 3f
cwire_go go VSS 3f
.ends bias_out

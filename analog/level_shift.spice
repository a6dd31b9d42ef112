* Sapflat code level shifter

.subckt level_shift VDD VDDD VSS IN OUT OUTB ABSENT
* invert IN on the logic supply
* The PMOS has only about 0.4 V of overdrive at ss, 1.62 V, -40 C, but it drives one small gate.
xinvert_p in_bar IN VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.5 still charges in_bar within tens of ns at ss
xinvert_n in_bar IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts the off leakage at ff, 105 C

* pull down either side
* Use L 1, because at L 0.5 drain-induced barrier lowering leaks about 0.6 nA at ff, 3.6 V, 105 C.
xpull_set OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2, far stronger than the hold stack even at ss, 1.62 V gate, -40 C
xpull_reset OUT in_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xpull_set

* hold code 0 while VDDD is absent
xdefault OUT ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats the hold stack once ABSENT is a volt above VSS

* hold the state with a cross-coupled pair
* Each side is two 0.42/20 devices in series, so a pull-down that fights it at partial VDDD
* draws under 1 uA.
xhold_out_top hold_out OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.8 uA with the lower device at 3.3 V
xhold_out_bottom OUT OUTB hold_out VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xhold_out_top
xhold_outb_top hold_outb OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xhold_out_top
xhold_outb_bottom OUTB OUT hold_outb VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xhold_out_top

* estimated wire loads until the shifter is drawn
cwire_in_bar in_bar VSS 1f
cwire_out OUT VSS 2f
cwire_outb OUTB VSS 2f
.ends level_shift

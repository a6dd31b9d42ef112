* Sapflat error amplifier input stage

.subckt ea_input INP INM TAIL OUT1 OUT1B VSS
* input pair, n-wells on the tail
* Twelve w=20 l=10 units a side (2400 um2) give an offset sigma near 0.45 mV with the load below.
* They are drawn in two rows of twelve between dummies, ABBA in one and BAAB in the other, and a
* TAIL rail along the middle of each row takes every source and guard ring.
xp1a OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA a side at gm/ID near 16
xp1b OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1c OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1d OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1e OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1f OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1g OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1h OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1i OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1j OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1k OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1l OUT1B INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2a OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2b OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2c OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2d OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2e OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2f OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2g OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2h OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2i OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2j OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2k OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2l OUT1 INM TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load mirror
* Twelve w=2 l=15 units a side (360 um2) keep the W/L of the earlier eight w=2 l=10 units, so the
* load's VGS still matches the second-stage driver. The larger gate cuts the load's share of the
* offset by a third, and its 1/f noise power falls in proportion to the gate area. Sixteen w=2 l=20
* units a side lowered the pole at OUT1B, where the feed-forward capacitor already sits, and left
* the PG loop 57 deg of margin at fast_hot.
* They are drawn in two rows of twelve between dummies, ABBA in one and BAAB in the other, with
* the lower row flipped so that both rows take their sources and guard rings from one VSS rail
* between them.
xn1a OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.42 uA a unit at gm/ID near 7
xn1b OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1c OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1d OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1e OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1f OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1g OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1h OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1i OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1j OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1k OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1l OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2d OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2e OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2f OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2g OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2h OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2i OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2j OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2k OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2l OUT1 OUT1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ea_input

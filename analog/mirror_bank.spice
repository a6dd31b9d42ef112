* Sapflat PTAT mirror bank

.subckt mirror_bank VDD VSS PG A B IOUT ITAIL IOTA PCOLD PHOT NBIAS IPTAT IPP
* core branches
xma na PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA at gm/ID 5, 200 um2 for 0.9 % copy sigma
xmac A PC na VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, gm/ID near 10
xmb nb PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbc B PC nb VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output branch
xmo no PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit copy, its noise reaches VREF through R_out
xmoc IOUT PC no VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* error amplifier tail
xmt1 nt PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two units, 10 uA
xmt2 nt PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtc ITAIL PC nt VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* small copies
* IOTA and PCOLD have no cascode. IOTA sits at the OTA's tail, about 0.8 V below VDD at 3.0 V, where
* a cascode would leave neither device its margin. PCOLD feeds the cold segment's rectifying node,
* which sits one diode VSG below VDD, so the copy's VSD does not follow VDD and needs no cascode;
* with one, the stack left saturation in the last few kelvin above the breakpoint at ff.
xmota IOTA PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, a tenth of a unit
* Each segment feed is four strings of four units in series, the W/L of one unit at sixteen
* times its area, so that its share of the breakpoint spread falls fourfold.
xmcold0_0 cold_s0_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4 $ 1.91 puts the cold breakpoint at -4.75 C at tt (breakpoints bench)
xmcold0_1 cold_s0_2 PG cold_s0_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold0_2 cold_s0_3 PG cold_s0_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold0_3 PCOLD PG cold_s0_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold1_0 cold_s1_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold1_1 cold_s1_2 PG cold_s1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold1_2 cold_s1_3 PG cold_s1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold1_3 PCOLD PG cold_s1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold2_0 cold_s2_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold2_1 cold_s2_2 PG cold_s2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold2_2 cold_s2_3 PG cold_s2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold2_3 PCOLD PG cold_s2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold3_0 cold_s3_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold3_1 cold_s3_2 PG cold_s3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold3_2 cold_s3_3 PG cold_s3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmcold3_3 PCOLD PG cold_s3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.91 l=10 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
xmhot0_0 hot_s0_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014 $ 1.217 puts the hot breakpoint at 54.16 C at tt against the CTAT generator's 20 hot strings (breakpoints bench)
xmhot0_1 hot_s0_2 PG hot_s0_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot0_2 hot_s0_3 PG hot_s0_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot0_3 nhot PG hot_s0_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot1_0 hot_s1_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot1_1 hot_s1_2 PG hot_s1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot1_2 hot_s1_3 PG hot_s1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot1_3 nhot PG hot_s1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot2_0 hot_s2_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot2_1 hot_s2_2 PG hot_s2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot2_2 hot_s2_3 PG hot_s2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot2_3 nhot PG hot_s2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot3_0 hot_s3_1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot3_1 hot_s3_2 PG hot_s3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot3_2 hot_s3_3 PG hot_s3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhot3_3 nhot PG hot_s3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.217 l=10 ad=0.3529 as=0.3529 pd=3.014 ps=3.014
xmhotc PHOT PC nhot VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=4 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ four unit widths

* bias outputs
* IPTAT is one more unit copy. IPP is ICONST's PTAT share, a narrower copy whose width, with the
* CTAT generator's share, cancels the poly resistors' temperature coefficient (see ctat_gen).
* Their cascodes sit on PC like the others'; bias_out switches both outputs off.
xmi ni PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit copy, 5 uA at 27 C
xmic IPTAT PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the core's cascodes
xmk nk PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.46 l=10 ad=2.743 as=2.743 pd=19.5 ps=19.5 $ 2.4 uA; with 17 CTAT units the box TC over -40 to 105 C is least at tt (bias_tc)
xmkc IPP PC nk VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.46 l=4 ad=2.743 as=2.743 pd=19.5 ps=19.5 $ same current density as the other cascodes

* cascode bias
* PC sits one cascode VSG plus about 0.6 V below VDD, so every copy keeps at least 0.17 V over its Vdsat.
* The bias copy has no cascode of its own: one on PC would let PC and the copy hold each other off.
* NBIAS also sets the error amplifier's second-stage load.
xmbias NBIAS PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA copy
xnbd NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA diode at gm/ID near 5
xnbs PC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 1 uA from the PC diode
xpcd PC PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=12 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ weak diode, VSG a cascode's plus 0.6 V

* estimated wire loads
cwpg PG VSS 60f
cwpc PC VSS 30f
.ends mirror_bank

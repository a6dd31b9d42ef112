ea_input offset with the second stage's gates on OUT1

* supply and tail
vsupply vdd 0 {vdd}
itail vdd tail 10u

* input common mode near VBE
vcommon inm 0 0.65

* input pair and load mirror
xdut inp inm tail out1 out1b 0 ea_input

* second stage input as in error_amp
xstage_a vdd out1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5.8 l=4 ad=1.682 as=1.682 pd=12.18 ps=12.18
xstage_b vdd out1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5.8 l=4 ad=1.682 as=1.682 pd=12.18 ps=12.18

* servo INP until OUT1 equals OUT1B
* The gain of 1000 on top of the stage's own gain leaves a residue far below a microvolt.
eservo inp inm out1b out1 1000

.control
set num_threads=1
op
let vos_mv = 1000*(v(inp) - v(inm))
let out1_v = v(out1)
let out1b_v = v(out1b)
let tail_v = v(tail)
print vos_mv out1_v out1b_v tail_v
.endc
.end

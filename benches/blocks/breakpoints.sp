* Sapflat segment breakpoints from a temperature sweep

.include ../fixture.spice

vlogic vddd 0 {vddd}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save @m.xdut.xloops.xcold.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloops.xhot.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[id]
dc temp -40 105 0.5

* call a segment on once its sixteen diode units carry 1 nA
let cold_diode = 16*@m.xdut.xloops.xcold.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[id]
let hot_diode = 16*@m.xdut.xloops.xhot.xdiode_top0.msky130_fd_pr__pfet_g5v0d10v5[id]
let cold_break_c = 1000
let hot_break_c = 1000
meas dc cold_break_c when cold_diode=1n fall=1
meas dc hot_break_c when hot_diode=1n rise=1
echo "cold_break_c = $&cold_break_c"
echo "hot_break_c = $&hot_break_c"

* judge against the plan's -5 and 55 C, each held to 3 K
if abs(cold_break_c + 5) <= 3
  echo "PASS cold breakpoint within 3 K of -5 C"
else
  echo "FAIL cold breakpoint $&cold_break_c C, more than 3 K from -5 C"
end
if abs(hot_break_c - 55) <= 3
  echo "PASS hot breakpoint within 3 K of 55 C"
else
  echo "FAIL hot breakpoint $&hot_break_c C, more than 3 K from 55 C"
end
.endc
.end

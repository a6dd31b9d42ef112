* Sapflat resistor ratio as drawn

* force the circuit's currents from VDD and read the drops
vsupply vdd 0 {vdd}
iptat_r1 vdd b 5u
iptat_out vdd vref 5u
ictat vdd rc 2u

* hold the low ends near a VBE
vhold_qb qb 0 0.7
vhold_tap0 tap0 0 0.7

xdut b qb vref tap4 tap3 tap2 tap1 tap0 rc 0 r_ratio

.control
set num_threads=1
op

* R_out with every segment in over R1
let r1_kohm = (v(b) - v(qb))/5u/1k
let rout_kohm = (v(vref) - v(tap0))/5u/1k
let rc_kohm = v(rc)/2u/1k
let rout_over_r1 = rout_kohm/r1_kohm
let rc_over_r1 = rc_kohm/r1_kohm
echo "r1_kohm = $&r1_kohm"
echo "rout_kohm = $&rout_kohm"
echo "rc_kohm = $&rc_kohm"
echo "rc_over_r1 = $&rc_over_r1"
echo "rout_over_r1 = $&rout_over_r1"

* each trim segment against its binary weight of the mean LSB
let lsb = (v(tap4) - v(tap0))/15
let segment3_err_pct = 100*((v(tap4) - v(tap3))/(8*lsb) - 1)
let segment2_err_pct = 100*((v(tap3) - v(tap2))/(4*lsb) - 1)
let segment1_err_pct = 100*((v(tap2) - v(tap1))/(2*lsb) - 1)
let segment0_err_pct = 100*((v(tap1) - v(tap0))/lsb - 1)
let worst_segment_err_pct = max(abs(segment3_err_pct), abs(segment2_err_pct))
let worst_segment_err_pct = max(worst_segment_err_pct, abs(segment1_err_pct))
let worst_segment_err_pct = max(worst_segment_err_pct, abs(segment0_err_pct))
echo "segment3_err_pct = $&segment3_err_pct"
echo "segment2_err_pct = $&segment2_err_pct"
echo "segment1_err_pct = $&segment1_err_pct"
echo "segment0_err_pct = $&segment0_err_pct"
echo "worst_segment_err_pct = $&worst_segment_err_pct"
.endc
.end

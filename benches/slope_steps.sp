* Sapflat slope trim steps, R_out at every slope code

* hold TAP0 near the VBE of Q3 at the corner's temperature
btap0 tap0_hold 0 v = 0.70 - 1.7m*(temper - 27)
vtap0 tap0 tap0_hold 0

* push the PTAT current through R_out
iout 0 vref 5u

* gates at VDD levels, every switch on
vsupply vdd 0 {vdd}
vgate3 gate3 0 {vdd}
vgate2 gate2 0 {vdd}
vgate1 gate1 0 {vdd}
vgate0 gate0 0 {vdd}

* R1 and R_c idle, both ends at VSS
xratio 0 0 vref tap4 tap3 tap2 tap1 tap0 0 0 r_ratio
xslope tap4 tap3 tap2 tap1 tap0 gate3 gate2 gate1 gate0 0 slope_trim

.control
set num_threads=1
save vref tap4 tap0 vdd

* keep the loop's vectors in the constant plot, which every op can see
let current = 5u
let rout = vector(16)
let trim_shorted = 0
let tap0_v = 0
let supply = 0
let gate = 0
let code = 0
let next = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
op
let supply = v(vdd)

* step through the codes, a set bit opens its switch
while code < 16
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let gate = supply*(1 - bit3)
  alter vgate3 dc = $&gate
  let gate = supply*(1 - bit2)
  alter vgate2 dc = $&gate
  let gate = supply*(1 - bit1)
  alter vgate1 dc = $&gate
  let gate = supply*(1 - bit0)
  alter vgate0 dc = $&gate
  op
  let rout[$&code] = (v(vref) - v(tap0))/current
  if code = 0
    let trim_shorted = (v(tap4) - v(tap0))/current
    let tap0_v = v(tap0)
  end
  let code = code + 1
end

* judge each step against the mean step
let lsb_ohm = (rout[15] - rout[0])/15
let worst_step_err_pct = 0
let worst_step_code = 0
let code = 0
while code < 15
  let next = code + 1
  let error_pct = 100*abs((rout[$&next] - rout[$&code])/lsb_ohm - 1)
  if error_pct > worst_step_err_pct
    let worst_step_err_pct = error_pct
    let worst_step_code = code
  end
  let code = code + 1
end

* report the trim's scale
let rout_mid = (rout[7] + rout[8])/2
let lsb_pct = 100*lsb_ohm/rout_mid
let range_pct = 100*(rout[15] - rout[0])/(2*rout_mid)
let shorted_pct = 100*trim_shorted/rout[0]
let rout_code0_kohm = rout[0]/1k
let rout_code15_kohm = rout[15]/1k
echo "TAP0 held at $&tap0_v V"
echo "steps in ohm from code 0:"
let code = 0
while code < 15
  let next = code + 1
  let step_ohm = rout[$&next] - rout[$&code]
  echo "  code $&code to next: $&step_ohm"
  let code = code + 1
end
echo "rout_code0_kohm = $&rout_code0_kohm"
echo "rout_code15_kohm = $&rout_code15_kohm"
echo "lsb_ohm = $&lsb_ohm"
echo "lsb_pct = $&lsb_pct"
echo "range_pct = $&range_pct"
echo "shorted_pct = $&shorted_pct"
echo "worst_step_code = $&worst_step_code"
echo "worst_step_err_pct = $&worst_step_err_pct"
.endc
.end

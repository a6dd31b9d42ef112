* Sapflat slope bits, Vref tilt from -40 to 105 C with an ideal core

* force VT ln 8 across R1 and copy its current into R_out
bptat b_drive 0 v = 8.617333e-5*(temper + 273.15)*ln(8)
vsense b_drive b 0
fcopy 0 vref vsense 1

* hold TAP0 near the VBE of Q3
btap0 tap0 0 v = 0.70 - 1.7m*(temper - 27)

* gates at VDD levels, every switch on
vsupply vdd 0 {vdd}
vgate3 gate3 0 {vdd}
vgate2 gate2 0 {vdd}
vgate1 gate1 0 {vdd}
vgate0 gate0 0 {vdd}

xratio b 0 vref tap4 tap3 tap2 tap1 tap0 0 0 r_ratio
xslope tap4 tap3 tap2 tap1 tap0 gate3 gate2 gate1 gate0 0 slope_trim

.control
set num_threads=1
save vref tap0 vdd vsense#branch

* keep the loop's vectors in the constant plot, which every sweep can see
let tilt = vector(5)
let cold = vector(5)
let current = 0
let supply = 0
let code = 0
let index = 0
let bit = 0
let gate = 0
dc temp -40 105 145
let supply = v(vdd)[0]
let current = abs(i(vsense)[0])

* sweep code 0 and each single bit
while index < 5
  let code = 0
  if index > 0
    let code = 2^(index - 1)
  end
  let bit = floor(code/8) - 2*floor(code/16)
  let gate = supply*(1 - bit)
  alter vgate3 dc = $&gate
  let bit = floor(code/4) - 2*floor(code/8)
  let gate = supply*(1 - bit)
  alter vgate2 dc = $&gate
  let bit = floor(code/2) - 2*floor(code/4)
  let gate = supply*(1 - bit)
  alter vgate1 dc = $&gate
  let bit = code - 2*floor(code/2)
  let gate = supply*(1 - bit)
  alter vgate0 dc = $&gate
  dc temp -40 105 145
  let drop = v(vref) - v(tap0)
  let tilt[$&index] = drop[1] - drop[0]
  let cold[$&index] = drop[0]
  let index = index + 1
end

* compare each bit with its binary weight of the mean LSB
let lsb_tilt = 0
let index = 1
while index < 5
  let lsb_tilt = lsb_tilt + (tilt[$&index] - tilt[0])/15
  let index = index + 1
end
let worst_bit_err_pct = 0
let index = 1
while index < 5
  let bit = index - 1
  let tilt_uv = 1e6*(tilt[$&index] - tilt[0])
  let step_ohm = (cold[$&index] - cold[0])/current
  let error_pct = 100*((tilt[$&index] - tilt[0])/(2^bit*lsb_tilt) - 1)
  echo "bit $&bit: tilt $&tilt_uv uV, $&error_pct % from its weight; step at -40 C $&step_ohm ohm"
  if abs(error_pct) > worst_bit_err_pct
    let worst_bit_err_pct = abs(error_pct)
  end
  let index = index + 1
end
let lsb_tilt_uv = 1e6*lsb_tilt
echo "lsb_tilt_uv = $&lsb_tilt_uv"
echo "worst_bit_err_pct = $&worst_bit_err_pct"
if worst_bit_err_pct < 10
  echo "every bit's tilt within 10 % of its weight: pass"
else
  echo "every bit's tilt within 10 % of its weight: FAIL"
end
.endc
.end

* level_shift levels, toggling and power-up

.param supply={vdd}
.param logic={vddd}

* integrate with Gear
* Trapezoidal ringing after an edge leaves tens of nA in the supply currents for microseconds.
.option method=gear

* toggle IN through 1 kohm with 10 ns edges
vdd_toggle vdd_toggle 0 {supply}
vddd_toggle vddd_toggle 0 {logic}
vin_toggle in_drive 0 pwl(0 0 2u 0 2.01u {logic} 8u {logic} 8.01u 0)
rin_toggle in_drive in_toggle 1k
* The detector has a supply source of its own, so that its bleed stays out of the shifter's current.
vdetect_toggle vdd_detect_toggle 0 {supply}
xdetect_toggle vdd_detect_toggle vddd_toggle 0 absent_toggle 0 vddd_detect
xtoggle vdd_toggle vddd_toggle 0 in_toggle out_toggle outb_toggle absent_toggle level_shift

* ramp VDD from 0 in 10 us with IN held high
vdd_ramp_high vdd_ramp_high 0 pwl(0 0 10u {supply})
vddd_ramp_high vddd_ramp_high 0 {logic}
vdetect_ramp_high vdd_detect_ramp_high 0 pwl(0 0 10u {supply})
xdetect_ramp_high vdd_detect_ramp_high vddd_ramp_high 0 absent_ramp_high 0 vddd_detect
xramp_high vdd_ramp_high vddd_ramp_high 0 vddd_ramp_high out_ramp_high outb_ramp_high absent_ramp_high level_shift

* ramp VDD from 0 in 10 us with IN held low
vdd_ramp_low vdd_ramp_low 0 pwl(0 0 10u {supply})
vddd_ramp_low vddd_ramp_low 0 {logic}
vdetect_ramp_low vdd_detect_ramp_low 0 pwl(0 0 10u {supply})
xdetect_ramp_low vdd_detect_ramp_low vddd_ramp_low 0 absent_ramp_low 0 vddd_detect
xramp_low vdd_ramp_low vddd_ramp_low 0 0 out_ramp_low outb_ramp_low absent_ramp_low level_shift

* load each output with a trim switch gate
cload_out out_toggle 0 100f
cload_outb outb_toggle 0 100f
cload_ramp_high out_ramp_high 0 100f
cload_ramp_highb outb_ramp_high 0 100f
cload_ramp_low out_ramp_low 0 100f
cload_ramp_lowb outb_ramp_low 0 100f

.control
set num_threads=1
op
let vdd_now = v(vdd_toggle)
let vddd_now = v(vddd_toggle)
set vdd_now = "$&vdd_now"
set vddd_now = "$&vddd_now"
echo "corner VDD $vdd_now V, VDDD $vddd_now V"
tran 2n 20u 0 5n

* measure flips against 1 us
let half_supply = $vdd_now / 2
let half_logic = $vddd_now / 2
let rise_delay = 1
let fall_delay = 1
meas tran rise_delay trig v(in_toggle) val=$&half_logic rise=1 targ v(out_toggle) val=$&half_supply rise=1
meas tran fall_delay trig v(in_toggle) val=$&half_logic fall=1 targ v(out_toggle) val=$&half_supply fall=1
if rise_delay = 1 | fall_delay = 1
  echo "toggle: FAIL, an output did not cross mid-supply"
else
  if rise_delay < 1u & fall_delay < 1u
    echo "toggle: delay IN rise to OUT rise $&rise_delay s, fall $&fall_delay s, limit 1 us: pass"
  else
    echo "toggle: delay IN rise to OUT rise $&rise_delay s, fall $&fall_delay s, limit 1 us: FAIL"
  end
end

* check static levels and current at the end of each state
foreach when 7.9u 19.9u
  meas tran out_level find v(out_toggle) at=$when
  meas tran outb_level find v(outb_toggle) at=$when
  meas tran in_level find v(in_toggle) at=$when
  meas tran supply_current find i(vdd_toggle) at=$when
  meas tran logic_current find i(vddd_toggle) at=$when
  if in_level > half_logic
    let out_error = abs($vdd_now - out_level)
    let outb_error = abs(outb_level)
  else
    let out_error = abs(out_level)
    let outb_error = abs($vdd_now - outb_level)
  end
  if out_error < 50m & outb_error < 50m & abs(supply_current) < 1n & abs(logic_current) < 1n
    echo "static at $when: IN $&in_level V, OUT $&out_level V, OUTB $&outb_level V, VDD current $&supply_current A, VDDD current $&logic_current A: pass"
  else
    echo "static at $when: IN $&in_level V, OUT $&out_level V, OUTB $&outb_level V, VDD current $&supply_current A, VDDD current $&logic_current A: FAIL"
  end
end

* check the state after the VDD ramp
foreach when 11u 20u
  meas tran high_out find v(out_ramp_high) at=$when
  meas tran high_outb find v(outb_ramp_high) at=$when
  meas tran low_out find v(out_ramp_low) at=$when
  meas tran low_outb find v(outb_ramp_low) at=$when
  meas tran high_current find i(vdd_ramp_high) at=$when
  meas tran low_current find i(vdd_ramp_low) at=$when
  if abs($vdd_now - high_out) < 50m & abs(high_outb) < 50m & abs(low_out) < 50m & abs($vdd_now - low_outb) < 50m
    echo "ramp at $when: IN high gives OUT $&high_out V, OUTB $&high_outb V; IN low gives OUT $&low_out V, OUTB $&low_outb V; VDD currents $&high_current A, $&low_current A: pass"
  else
    echo "ramp at $when: IN high gives OUT $&high_out V, OUTB $&high_outb V; IN low gives OUT $&low_out V, OUTB $&low_outb V; VDD currents $&high_current A, $&low_current A: FAIL"
  end
end
.endc
.end

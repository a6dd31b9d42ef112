ctat_gen operating point and startup bench

.param supply={vdd}

.include rc_load.spice

* supply and bias
vsupply vdd 0 {supply}
vdd_meter vdd vdd_block 0
iota vdd iota dc 0.5u pulse(0 0.5u 5u 1u 1u 1 2)

* core Q1 at 5 uA
iq1 vdd a 5u
xq1 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40

* block with SENSE as a Kelvin sense of R_c's top
xdut vdd_block 0 a rc_port rc iota ccold_port chot_port vdd_block 0 ict ctat_gen
vrc_meter rc_port rc 0
xrc rc 0 rc_load

* ICONST's CTAT share into a held node where its next stage would sit
vict ict 0 1

* cold segment input
vcold_meter ccold_port ccold 0
xcold_load ccold ccold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hot segment rectifying node
* A PMOS diode from VDD cannot take a sourced current, so a sink of I(CHOT) + 20 nA
* stands in for the segment and leaves 20 nA in the diode, near VDD - VT.
vhot_meter chot_port chot 0
xhot_load chot chot vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
fhot_sink chot 0 vhot_meter 1
ihot_extra chot 0 20n

.control
set num_threads=1

* start from IOTA off and RC at 0 V, then turn IOTA on at 5 us
echo "running startup transient"
tran 0.2u 400u
let error_v = abs(v(a) - v(rc))
let rc_start_v = 1e3
let error_end_v = 1e3
let settled_s = 1
meas tran rc_start_v find v(rc) at=4u
meas tran error_end_v find error_v at=400u
meas tran settled_s when error_v=1m cross=last
let startup_us = 1e6*settled_s - 5
echo "rc_start_v = $&rc_start_v"
echo "startup_us = $&startup_us"
if (rc_start_v < 0.1 & error_end_v < 1m)
  echo "PASS startup from RC at 0 V"
else
  echo "FAIL startup from RC at 0 V"
end

* settle with IOTA on
echo "running operating point"
op
if (v(a) < 0.3)
  echo "FAIL operating point"
end

* report currents and node voltages
let va_minus_vrc_mv = 1000*(v(a) - v(rc))
let ictat_ua = 1e6*i(vrc_meter)
let icold_ua = 1e6*i(vcold_meter)
let ihot_ua = 1e6*i(vhot_meter)
* the block's own current, without what it sources into ICONST
let ict_ua = 1e6*i(vict)
let idd_block_ua = 1e6*i(vdd_meter) - ict_ua
let cold_ratio = icold_ua/ictat_ua
let hot_ratio = ihot_ua/ictat_ua
let iota_port_v = v(iota)
let chot_across_v = v(vdd) - v(chot)
echo "va_v = $&v(a)"
echo "va_minus_vrc_mv = $&va_minus_vrc_mv"
echo "ictat_ua = $&ictat_ua"
echo "ict_ua = $&ict_ua"
echo "icold_ua = $&icold_ua"
echo "ihot_ua = $&ihot_ua"
echo "cold_ratio = $&cold_ratio"
echo "hot_ratio = $&hot_ratio"
echo "idd_block_ua = $&idd_block_ua"
echo "iota_port_v = $&iota_port_v"
echo "chot_across_v = $&chot_across_v"

* find the least VDD - V(CHOT) that keeps 150 mV on the hot copy
let chot_needed_v = abs(@m.xdut.xhot01_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) + abs(@m.xdut.xhot01_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + 0.15
echo "chot_needed_v = $&chot_needed_v"

* report VDS - Vdsat of each saturated device
* Units of a group share all their nodes, so the first one stands for the group; xcold01_1 and
* xhot01_1, the top units of the first cold and hot strings, stand for the string tops.
let margin_min_mv = 1e6
foreach device xpass01 xpass_cascode xcold01_1 xcold_cascode xhot01_1 xdiode01 xdiode_cascode xinsense xinref
  let margin = 1000*(abs(@m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "margin_{$device}_mv = $&margin"
  if (margin < margin_min_mv)
    let margin_min_mv = margin
  end
end
foreach device xload xsink
  let margin = 1000*(abs(@m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "margin_{$device}_mv = $&margin"
  if (margin < margin_min_mv)
    let margin_min_mv = margin
  end
end
echo "margin_min_mv = $&margin_min_mv"

* judge against the limits
if (abs(va_minus_vrc_mv) < 1)
  echo "PASS va_minus_vrc_mv within 1 mV"
else
  echo "FAIL va_minus_vrc_mv within 1 mV"
end
if (margin_min_mv >= 150)
  echo "PASS margin_min_mv at least 150"
else
  echo "FAIL margin_min_mv at least 150"
end
if (chot_needed_v <= 0.8)
  echo "PASS chot_needed_v at most 0.8"
else
  echo "FAIL chot_needed_v at most 0.8"
end
if (idd_block_ua <= 6.5)
  echo "PASS idd_block_ua at most 6.5 (limit applies at tt)"
else
  echo "FAIL idd_block_ua at most 6.5 (limit applies at tt)"
end
.endc
.end

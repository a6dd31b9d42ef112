* Sapflat supply dips and returns

.include fixture.spice

* guide the DC point to the bandgap point
.include nodeset.spice

* VDD down to 1.3 V for 1 ms, and later to 1.7 V for 50 us, each edge 1 us
vlogic vddd 0 {vddd}
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 250u {vdd} 251u 1.3 1251u 1.3 1252u {vdd} 1650u {vdd} 1651u 1.7 1701u 1.7 1702u {vdd})

* tighten the Newton tolerance
* At the default reltol of 1e-3 the DC point may stop up to 1.2 mV off at VREF, which R_f leaves
* weakly tied; with the bypass on, one such point sat 0.67 mV below the core.
.option reltol=1e-4

.control
set num_threads=1
save v(vref)

* settled value at the corner's supply
op
let vref_dc_v = v(vref)
if vref_dc_v < 1.10 or vref_dc_v > 1.35
  echo "Error: operating point VREF = $&vref_dc_v V, outside 1.10 to 1.35 V"
  quit 1
end
set vref_dc = "$&vref_dc_v"

* both dips, each judged 100 us after VDD is back
tran 200n 1810u
let vref_dc_v = $vref_dc
meas tran vref_before_v find v(vref) at=250u
meas tran vref_deep_v find v(vref) at=1352u
meas tran vref_short_v find v(vref) at=1802u
let deep_err_pct = 100*abs(vref_deep_v - vref_dc_v)/vref_dc_v
let short_err_pct = 100*abs(vref_short_v - vref_dc_v)/vref_dc_v
let err_pct = deep_err_pct
if short_err_pct > deep_err_pct
  let err_pct = short_err_pct
end
print vref_dc_v vref_before_v vref_deep_v vref_short_v deep_err_pct short_err_pct err_pct
.endc
.end

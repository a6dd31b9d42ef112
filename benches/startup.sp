* Sapflat start-up from a 10 us supply ramp

.include fixture.spice

* supplies, VDDD first, then VDD from 0 V to vdd in 10 us
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save v(vref) v(vdd) i(vsupply) i(vlogic)
tran 100n 510u

* keep the transient for the datasheet
wrdata startup_wave.txt v(vref) v(vdd)
meas tran v_early find v(vref) at=110u
meas tran v_late find v(vref) at=500u
meas tran isupply avg i(vsupply) from=490u to=510u
meas tran ilogic avg i(vlogic) from=490u to=510u
let idd_ua = -1e6*(isupply + ilogic)
let err_pct = 100*abs(v_early - v_late)/v_late
* half the typical settled supply current, below which the core counts as dead
let idd_alive_ua = 22
* A dead core or a stuck start-up counts as a full-scale miss, not as a settled output.
if v_late < 1.10 or v_late > 1.35 or idd_ua < idd_alive_ua
  let err_pct = 100
end
let err_110us_pct = err_pct
print v_late idd_ua err_110us_pct
.endc
.end

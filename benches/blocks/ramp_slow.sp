* Sapflat output after a slow supply ramp

.include ../fixture.spice

* VDDD first, then VDD from 0 V to vdd over the ramp
.param ramp=10m
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* hand the times to the control block
.csparam stop={ramp + 1.1m}
.csparam early={ramp + 0.1m}

.control
set num_threads=1
save v(vdd) v(vref) v(xdut.xloops.core) v(xdut.xloops.bypass)
tran 1u $&stop

* where the bypass last let go, and what the filter still had to settle then
meas tran release_s when v(xdut.xloops.bypass)=1 fall=last
meas tran release_vdd find v(vdd) at=release_s
meas tran release_core find v(xdut.xloops.core) at=release_s
meas tran release_vref find v(vref) at=release_s
let release_gap_mv = 1e3*(release_core - release_vref)

* output 100 us after the ramp against 1 ms later
meas tran vref_100us find v(vref) at=$&early
meas tran vref_late find v(vref) at=$&stop
let err_100us_pct = 100*abs(vref_100us - vref_late)/vref_late
print release_vdd release_gap_mv vref_100us vref_late err_100us_pct
.endc
.end

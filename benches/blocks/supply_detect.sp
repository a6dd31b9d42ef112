* Sapflat supply detector threshold

.include ../fixture.spice
.include ../nodeset.spice

* VDD falls slowly from 3.6 V to 1.5 V
vlogic vddd 0 {vddd}
vsupply vdd 0 dc 3.6 pwl(0 3.6 200u 3.6 2.3m 1.5)

.control
set num_threads=1
save v(vdd) v(vref) v(xdut.xloops.xstart.nlow) v(xdut.xloops.core)
tran 1u 2.3m

* the supply where the detector fires, and the core's output there
let fired = v(xdut.xloops.xstart.nlow) - 0.5*v(vdd)
meas tran trip_vdd find v(vdd) when fired=0 cross=1
meas tran core_at_trip find v(xdut.xloops.core) when fired=0 cross=1
print trip_vdd core_at_trip
.endc
.end

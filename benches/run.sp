* Sapflat whole circuit, power-up and settled output

.include fixture_register.spice

* supplies, VDDD up before VDD
* The register is reset at 2 us, shifts the typical codes in from 4 us and loads them at 17 us.
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 5u 0 15u {vdd})

.control
set num_threads=1
save v(vref) v(vddd) i(vsupply) i(vlogic) i(viptat_meter) i(viconst_meter) v(slope3) v(slope2) v(slope1) v(slope0) v(cold3) v(cold2) v(cold1) v(cold0) v(hot3) v(hot2) v(hot1) v(hot0)
tran 100n 300u
meas tran vref_v avg v(vref) from=200u to=300u
meas tran isupply avg i(vsupply) from=200u to=300u
meas tran ilogic avg i(vlogic) from=200u to=300u
let idd_ua = -1e6*(isupply + ilogic)
print idd_ua
meas tran iptat_a avg i(viptat_meter) from=200u to=300u
meas tran iconst_a avg i(viconst_meter) from=200u to=300u
let iptat_ua = 1e6*iptat_a
let iconst_ua = 1e6*iconst_a
print iptat_ua iconst_ua

* inrush while VDD ramps and the core starts, VDD and VDDD together
let idd = -(i(vsupply) + i(vlogic))
meas tran inrush_a max idd from=0 to=100u
let inrush_peak_ua = 1e6*inrush_a
print inrush_peak_ua

* code word on the pins at the start of the window
meas tran vddd_v find v(vddd) at=200u
meas tran slope3_v find v(slope3) at=200u
meas tran slope2_v find v(slope2) at=200u
meas tran slope1_v find v(slope1) at=200u
meas tran slope0_v find v(slope0) at=200u
meas tran cold3_v find v(cold3) at=200u
meas tran cold2_v find v(cold2) at=200u
meas tran cold1_v find v(cold1) at=200u
meas tran cold0_v find v(cold0) at=200u
meas tran hot3_v find v(hot3) at=200u
meas tran hot2_v find v(hot2) at=200u
meas tran hot1_v find v(hot1) at=200u
meas tran hot0_v find v(hot0) at=200u
let pin_code = 2048*(slope3_v gt vddd_v/2) + 1024*(slope2_v gt vddd_v/2) + 512*(slope1_v gt vddd_v/2) + 256*(slope0_v gt vddd_v/2) + 128*(cold3_v gt vddd_v/2) + 64*(cold2_v gt vddd_v/2) + 32*(cold1_v gt vddd_v/2) + 16*(cold0_v gt vddd_v/2) + 8*(hot3_v gt vddd_v/2) + 4*(hot2_v gt vddd_v/2) + 2*(hot1_v gt vddd_v/2) + 1*(hot0_v gt vddd_v/2)
print pin_code
.endc
.end

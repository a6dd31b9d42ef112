* Sapflat start-up from a held-off core

.include ../analog/sapflat.spice
.include pins.spice

* supplies, VDDD first, then VDD from 0 V to vdd in 10 us
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 10u {vdd})

* the reference with its loops joined at the top, so that PG can be held
xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst pg pg rc rc sapflat_loops

* hold PG at VDD through 1 kohm until 20 us, then let go
* The held state is the core's zero-current equilibrium, which a fast ramp alone can skip.
vhold hold 0 pwl(0 1 20u 1 20.1u 0)
shold pg vdd hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
save v(vref) i(vsupply) i(vlogic)
tran 100n 520u
meas tran v_early find v(vref) at=120u
meas tran v_late find v(vref) at=500u
meas tran isupply avg i(vsupply) from=500u to=520u
meas tran ilogic avg i(vlogic) from=500u to=520u
let idd_ua = -1e6*(isupply + ilogic)
let err_pct = 100*abs(v_early - v_late)/v_late
* half the typical settled supply current, below which the core counts as dead
let idd_alive_ua = 22
if v_late < 1.10 or v_late > 1.35 or idd_ua < idd_alive_ua
  let err_pct = 100
end
let err_100us_pct = err_pct
print v_late idd_ua err_100us_pct
.endc
.end

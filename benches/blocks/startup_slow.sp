* Sapflat start-up kick during a slow supply ramp

.include ../fixture.spice

* VDDD first, then VDD from 0 V to vdd in 1 ms
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 1m {vdd})

.control
set num_threads=1
save v(vdd) v(vref) v(xdut.xloops.xstart.kick)
tran 200n 1.2m

* count the kick's rising edges through half the supply
let high = v(xdut.xloops.xstart.kick) gt 0.5*v(vdd)
let points = length(high)
let now = high[1,points-1]
let before = high[0,points-2]
let kicks = mean(now gt before)*(points-1)

* find the supply at the last kick
meas tran vref_v find v(vref) at=1.2m
let last_kick_vdd = 0
if kicks gt 0
  let lastrise = kicks
  meas tran last_kick_s when v(xdut.xloops.xstart.kick)=0.5 rise=$&lastrise
  meas tran last_kick_vdd find v(vdd) at=last_kick_s
end
print kicks last_kick_vdd vref_v
.endc
.end

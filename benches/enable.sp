* Sapflat power-up from EN and power-down

.include ../analog/sapflat.spice
.include codes.spice

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supplies, VDDD first, then VDD from 0 V to vdd in 10 us
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 10u {vdd})

* EN low through the supply ramp, high at 100 us and low again at 800 us, 100 ns edges
.param rise=100u fall=800u
venable enable_drive 0 pwl(0 0 {rise} 0 {rise+100n} {vddd} {fall} {vddd} {fall+100n} 0)
renable enable_drive en_pin 1k

* typical codes, held by the register through 1 kohm
vslope3 slope3_drive 0 {vddd*bit(slope_code, 3)}
vslope2 slope2_drive 0 {vddd*bit(slope_code, 2)}
vslope1 slope1_drive 0 {vddd*bit(slope_code, 1)}
vslope0 slope0_drive 0 {vddd*bit(slope_code, 0)}
vcold3 cold3_drive 0 {vddd*bit(cold_code, 3)}
vcold2 cold2_drive 0 {vddd*bit(cold_code, 2)}
vcold1 cold1_drive 0 {vddd*bit(cold_code, 1)}
vcold0 cold0_drive 0 {vddd*bit(cold_code, 0)}
vhot3 hot3_drive 0 {vddd*bit(hot_code, 3)}
vhot2 hot2_drive 0 {vddd*bit(hot_code, 2)}
vhot1 hot1_drive 0 {vddd*bit(hot_code, 1)}
vhot0 hot0_drive 0 {vddd*bit(hot_code, 0)}
rslope3 slope3_drive slope3 1k
rslope2 slope2_drive slope2 1k
rslope1 slope1_drive slope1 1k
rslope0 slope0_drive slope0 1k
rcold3 cold3_drive cold3 1k
rcold2 cold2_drive cold2 1k
rcold1 cold1_drive cold1 1k
rcold0 cold0_drive cold0 1k
rhot3 hot3_drive hot3 1k
rhot2 hot2_drive hot2 1k
rhot1 hot1_drive hot1 1k
rhot0 hot0_drive hot0 1k
vload load_drive 0 0
rload load_drive load_pin 1k

xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat
.include bias_loads.spice

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

.control
set num_threads=1
save v(vref) i(vsupply) i(vlogic) i(viptat_meter) i(viconst_meter)
tran 100n 1.3m

* settling after EN rises, against the value 600 us later
meas tran v_early find v(vref) at=200u
meas tran v_late avg v(vref) from=680u to=700u
meas tran isupply_on avg i(vsupply) from=680u to=700u
meas tran ilogic_on avg i(vlogic) from=680u to=700u
let idd_on_ua = -1e6*(isupply_on + ilogic_on)
let err_pct = 100*abs(v_early - v_late)/v_late
* half the typical settled supply current, below which the core counts as dead
let idd_alive_ua = 22
* A core that never started counts as a full-scale miss.
if v_late < 1.10 or v_late > 1.35 or idd_on_ua < idd_alive_ua
  let err_pct = 100
end
let settle_pct = err_pct

* supply current and Vref 500 us after EN falls
meas tran isupply_off avg i(vsupply) from=1.28m to=1.3m
meas tran ilogic_off avg i(vlogic) from=1.28m to=1.3m
meas tran vref_off find v(vref) at=1.3m
let idd_off_ua = -1e6*(isupply_off + ilogic_off)
let vref_off_mv = 1e3*vref_off

* bias outputs 500 us after EN falls
meas tran iptat_off_a avg i(viptat_meter) from=1.28m to=1.3m
meas tran iconst_off_a avg i(viconst_meter) from=1.28m to=1.3m
let iptat_off_na = 1e9*abs(iptat_off_a)
let iconst_off_na = 1e9*abs(iconst_off_a)
print v_late idd_on_ua settle_pct idd_off_ua vref_off_mv iptat_off_na iconst_off_na
.endc
.end

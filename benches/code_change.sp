* Sapflat code load with the reference settled

.include ../analog/sapflat.spice
.include codes.spice

* the new word: the slope code moves by ten steps, about 2 mV each
.param new_slope_code=15
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vlogic vddd 0 {vddd}
vsupply vdd 0 {vdd}

* code pins move from the reset word to the new word on the load strobe at 20 us
* Each pin comes from VDDD levels through the register's 1 kohm output resistance. The DC value
* is the new word, so the operating point gives the value that Vref must settle to.
vslope3 slope3_drive 0 dc {vddd*bit(new_slope_code, 3)} pwl(0 {vddd*bit(slope_code, 3)} 20u {vddd*bit(slope_code, 3)} 20.02u {vddd*bit(new_slope_code, 3)})
vslope2 slope2_drive 0 dc {vddd*bit(new_slope_code, 2)} pwl(0 {vddd*bit(slope_code, 2)} 20u {vddd*bit(slope_code, 2)} 20.02u {vddd*bit(new_slope_code, 2)})
vslope1 slope1_drive 0 dc {vddd*bit(new_slope_code, 1)} pwl(0 {vddd*bit(slope_code, 1)} 20u {vddd*bit(slope_code, 1)} 20.02u {vddd*bit(new_slope_code, 1)})
vslope0 slope0_drive 0 dc {vddd*bit(new_slope_code, 0)} pwl(0 {vddd*bit(slope_code, 0)} 20u {vddd*bit(slope_code, 0)} 20.02u {vddd*bit(new_slope_code, 0)})
rslope3 slope3_drive slope3 1k
rslope2 slope2_drive slope2 1k
rslope1 slope1_drive slope1 1k
rslope0 slope0_drive slope0 1k
vcold3 cold3 0 {vddd*bit(cold_code, 3)}
vcold2 cold2 0 {vddd*bit(cold_code, 2)}
vcold1 cold1 0 {vddd*bit(cold_code, 1)}
vcold0 cold0 0 {vddd*bit(cold_code, 0)}
vhot3 hot3 0 {vddd*bit(hot_code, 3)}
vhot2 hot2 0 {vddd*bit(hot_code, 2)}
vhot1 hot1 0 {vddd*bit(hot_code, 1)}
vhot0 hot0 0 {vddd*bit(hot_code, 0)}
vload load_drive 0 dc 0 pwl(0 0 20u 0 20.02u {vddd} 21u {vddd} 21.02u 0)
rload load_drive load_pin 1k
ren en_pin vddd 1k

xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat
.include bias_loads.spice

* guide the DC point to the bandgap point
.include nodeset.spice

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

.include reltol.spice

.control
set num_threads=1
save v(vref)

* settled value at the new word
op
let vref_new_v = v(vref)
if vref_new_v < 1.10 or vref_new_v > 1.35
  echo "Error: operating point VREF = $&vref_new_v V, outside 1.10 to 1.35 V"
  quit 1
end
set vref_new = "$&vref_new_v"

* settled at the reset word, then the load
tran 100n 125u
let vref_new_v = $vref_new
meas tran vref_old_v avg v(vref) from=10u to=20u
meas tran vref_100us_v find v(vref) at=120u
let step_mv = 1e3*(vref_new_v - vref_old_v)
let err_pct = 100*abs(vref_100us_v - vref_new_v)/vref_new_v
let band_v = 1e-3*vref_new_v
let error = abs(v(vref) - vref_new_v)
meas tran settled_s when error=band_v cross=last from=20u
let settle_us = 1e6*settled_s - 20
print vref_old_v vref_new_v vref_100us_v step_mv err_pct settle_us
.endc
.end

* Sapflat supply order: VDD without VDDD, VDDD ramped in and taken away

.include ../analog/sapflat.spice
.include codes.spice

* VDD first, VDDD later and slowly, then VDDD removed and brought back on a 10 us edge
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vlogic vddd 0 dc 0 pwl(0 0 300u 0 800u {vddd} 1000u {vddd} 1100u 0 1500u 0 1510u {vddd})

* code pins from the register's VDDD-powered outputs through 1 kohm
.param slope3_bit={floor(slope_code/8)-2*floor(slope_code/16)}
.param slope2_bit={floor(slope_code/4)-2*floor(slope_code/8)}
.param slope1_bit={floor(slope_code/2)-2*floor(slope_code/4)}
.param slope0_bit={floor(slope_code/1)-2*floor(slope_code/2)}
.param cold3_bit={floor(cold_code/8)-2*floor(cold_code/16)}
.param cold2_bit={floor(cold_code/4)-2*floor(cold_code/8)}
.param cold1_bit={floor(cold_code/2)-2*floor(cold_code/4)}
.param cold0_bit={floor(cold_code/1)-2*floor(cold_code/2)}
.param hot3_bit={floor(hot_code/8)-2*floor(hot_code/16)}
.param hot2_bit={floor(hot_code/4)-2*floor(hot_code/8)}
.param hot1_bit={floor(hot_code/2)-2*floor(hot_code/4)}
.param hot0_bit={floor(hot_code/1)-2*floor(hot_code/2)}
bslope3 slope3_drive 0 v = slope3_bit*v(vddd)
rslope3 slope3_drive slope3 1k
bslope2 slope2_drive 0 v = slope2_bit*v(vddd)
rslope2 slope2_drive slope2 1k
bslope1 slope1_drive 0 v = slope1_bit*v(vddd)
rslope1 slope1_drive slope1 1k
bslope0 slope0_drive 0 v = slope0_bit*v(vddd)
rslope0 slope0_drive slope0 1k
bcold3 cold3_drive 0 v = cold3_bit*v(vddd)
rcold3 cold3_drive cold3 1k
bcold2 cold2_drive 0 v = cold2_bit*v(vddd)
rcold2 cold2_drive cold2 1k
bcold1 cold1_drive 0 v = cold1_bit*v(vddd)
rcold1 cold1_drive cold1 1k
bcold0 cold0_drive 0 v = cold0_bit*v(vddd)
rcold0 cold0_drive cold0 1k
bhot3 hot3_drive 0 v = hot3_bit*v(vddd)
rhot3 hot3_drive hot3 1k
bhot2 hot2_drive 0 v = hot2_bit*v(vddd)
rhot2 hot2_drive hot2 1k
bhot1 hot1_drive 0 v = hot1_bit*v(vddd)
rhot1 hot1_drive hot1 1k
bhot0 hot0_drive 0 v = hot0_bit*v(vddd)
rhot0 hot0_drive hot0 1k

* code load strobe, held low by the host
vload load_drive 0 0
rload load_drive load_pin 1k

* enable held high by the host, from VDDD like the code pins
ren en_pin vddd 1k

xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat
.include bias_loads.spice

* guide the DC point to the bandgap point
* With VDDD at 0 the DC point could settle on the zero-current state, which the start-up circuit
* only leaves in time; this row compares the code switches' states.
.include nodeset.spice
* VDDD starts at 0, so the detector's output ABSENT sits at VDD. With the bias outputs' NOR on it,
* the point at fast_hot failed every stepping method without this guess and fell to the transient
* fallback, which left the core dead (Vref 2 mV).
.nodeset v(xdut.xloops.code_absent)={vdd}

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

.include reltol.spice

.control
set num_threads=1
save v(vref) i(vsupply) i(vlogic) i(viptat_meter) i(viconst_meter)

* settle with VDD up and VDDD at 0
op
let vref_dc_v = v(vref)
set vref_dc = "$&vref_dc_v"

* ramp VDD, bring VDDD in slowly, take it away, then bring it back fast
tran 100n 1700u
meas tran vref_no_vddd_v avg v(vref) from=250u to=300u
meas tran vref_with_vddd_v avg v(vref) from=950u to=1000u
meas tran vref_after_vddd_v avg v(vref) from=1350u to=1400u
let idd = -(i(vsupply) + i(vlogic))
meas tran peak_a max idd from=300u to=800u
meas tran fall_peak_a max idd from=1000u to=1100u
let peak_idd_ua = 1e6*peak_a
let fall_peak_idd_ua = 1e6*fall_peak_a
let vref_dc_v = $vref_dc
let dc_diff_mv = 1e3*abs(vref_no_vddd_v - vref_dc_v)
let history_diff_mv = 1e3*abs(vref_no_vddd_v - vref_after_vddd_v)

* bias outputs while VDDD is absent, after the ramp and after VDDD was removed
meas tran iptat_no_vddd_a avg i(viptat_meter) from=250u to=300u
meas tran iconst_no_vddd_a avg i(viconst_meter) from=250u to=300u
meas tran iptat_removed_a avg i(viptat_meter) from=1350u to=1400u
meas tran iconst_removed_a avg i(viconst_meter) from=1350u to=1400u
let iptat_no_vddd_na = 1e9*max(abs(iptat_no_vddd_a), abs(iptat_removed_a))
let iconst_no_vddd_na = 1e9*max(abs(iconst_no_vddd_a), abs(iconst_removed_a))

* inrush while VDD ramps without VDDD and the core starts
meas tran inrush_a max idd from=0 to=100u
let inrush_no_vddd_ua = 1e6*inrush_a

* dip below both settled values when VDDD arrives late on a fast edge, and its settling to 0.1 %
meas tran vref_late_v avg v(vref) from=1650u to=1700u
meas tran vref_late_min_v min v(vref) from=1500u to=1700u
let vddd_dip_mv = 1e3*(vref_after_vddd_v - vref_late_min_v)
if vref_late_v < vref_after_vddd_v
  let vddd_dip_mv = 1e3*(vref_late_v - vref_late_min_v)
end
let late_error = abs(v(vref) - vref_late_v)
let late_band_v = 1e-3*vref_late_v
meas tran late_settled_s when late_error=late_band_v cross=last from=1500u
let vddd_settle_us = 1e6*(late_settled_s - 1500u)
print vref_dc_v vref_no_vddd_v vref_with_vddd_v vref_after_vddd_v dc_diff_mv history_diff_mv peak_idd_ua fall_peak_idd_ua
print inrush_no_vddd_ua vref_late_v vddd_dip_mv vddd_settle_us iptat_no_vddd_na iconst_no_vddd_na
.endc
.end

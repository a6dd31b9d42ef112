* Sapflat loop gain, opened at PG and at the CTAT generator's sense input

.include ../analog/sapflat.spice
.include codes.spice

vlogic vddd 0 {vddd}
vsupply vdd 0 {vdd}

* the reference as in sapflat.spice, with two probes
* Middlebrook's double injection opens nothing at DC: each probe is a 0 V source in series and a current
* source into its driving side, both with zero AC unless a run turns one on.
xarray a qb tap0 0 q_array
xratio b qb vref tap4 tap3 tap2 tap1 tap0 rc 0 r_ratio
xamp vdd 0 a b pg_amp itail error_amp
vprobe_pg pg_load pg_amp dc 0 ac 0
iprobe_pg 0 pg_amp dc 0 ac 0
xbank vdd 0 pg_load a b vref itail iota pcold phot mirror_bank
xstart vdd 0 pg_load startup
xctat vdd 0 a rc sense iota ccold chot ctat_gen
vprobe_ctat sense rc dc 0 ac 0
iprobe_ctat 0 rc dc 0 ac 0
xcold vdd 0 ccold pcold vref cold3_n cold2_n cold1_n cold0_n pwl_segment
xhot vdd 0 phot chot vref hot3_n hot2_n hot1_n hot0_n pwl_segment
xslope tap4 tap3 tap2 tap1 tap0 slope3_n slope2_n slope1_n slope0_n 0 slope_trim

xdetect vdd vddd 0 code_absent vddd_detect
vslope3 slope3 0 {vddd*(floor(slope_code/8)-2*floor(slope_code/16))}
xshift_slope3 vdd vddd 0 slope3 slope3_p slope3_n code_absent level_shift
vslope2 slope2 0 {vddd*(floor(slope_code/4)-2*floor(slope_code/8))}
xshift_slope2 vdd vddd 0 slope2 slope2_p slope2_n code_absent level_shift
vslope1 slope1 0 {vddd*(floor(slope_code/2)-2*floor(slope_code/4))}
xshift_slope1 vdd vddd 0 slope1 slope1_p slope1_n code_absent level_shift
vslope0 slope0 0 {vddd*(floor(slope_code/1)-2*floor(slope_code/2))}
xshift_slope0 vdd vddd 0 slope0 slope0_p slope0_n code_absent level_shift
vcold3 cold3 0 {vddd*(floor(cold_code/8)-2*floor(cold_code/16))}
xshift_cold3 vdd vddd 0 cold3 cold3_p cold3_n code_absent level_shift
vcold2 cold2 0 {vddd*(floor(cold_code/4)-2*floor(cold_code/8))}
xshift_cold2 vdd vddd 0 cold2 cold2_p cold2_n code_absent level_shift
vcold1 cold1 0 {vddd*(floor(cold_code/2)-2*floor(cold_code/4))}
xshift_cold1 vdd vddd 0 cold1 cold1_p cold1_n code_absent level_shift
vcold0 cold0 0 {vddd*(floor(cold_code/1)-2*floor(cold_code/2))}
xshift_cold0 vdd vddd 0 cold0 cold0_p cold0_n code_absent level_shift
vhot3 hot3 0 {vddd*(floor(hot_code/8)-2*floor(hot_code/16))}
xshift_hot3 vdd vddd 0 hot3 hot3_p hot3_n code_absent level_shift
vhot2 hot2 0 {vddd*(floor(hot_code/4)-2*floor(hot_code/8))}
xshift_hot2 vdd vddd 0 hot2 hot2_p hot2_n code_absent level_shift
vhot1 hot1 0 {vddd*(floor(hot_code/2)-2*floor(hot_code/4))}
xshift_hot1 vdd vddd 0 hot1 hot1_p hot1_n code_absent level_shift
vhot0 hot0 0 {vddd*(floor(hot_code/1)-2*floor(hot_code/2))}
xshift_hot0 vdd vddd 0 hot0 hot0_p hot0_n code_absent level_shift

* output filter and next stage
xfilter0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfilter5 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload vref 0 2p

* wire loads of the top level
cwvref vref 0 50f
cwa a 0 20f
cwpg pg_load 0 40f

.control
set num_threads=1

* check the operating point first
op
let vref_op = v(vref)
if vref_op < 1.10 or vref_op > 1.35
  echo "Error: operating point VREF = $&vref_op V, outside 1.10 to 1.35 V"
  quit 1
end

* PG loop, voltage then current injection
alter vprobe_pg acmag = 1
ac dec 20 1 100meg
let tv = -v(pg_amp)/v(pg_load)
alter vprobe_pg acmag = 0
alter iprobe_pg acmag = 1
ac dec 20 1 100meg
let ti = (1 + i(vprobe_pg))/(-i(vprobe_pg))
let loop_pg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_pg = db(loop_pg)
let phase_pg = 180/pi*cph(loop_pg)
meas ac ugb_pg_hz when gain_pg=0
meas ac phase_at_ugb_pg find phase_pg at=ugb_pg_hz
meas ac t1k_db find gain_pg at=1k
meas ac t_dc_db find gain_pg at=1
let pm_pg_deg = 180 + phase_at_ugb_pg
* keep the figure in a variable, since the next analysis makes a new current plot
set pm_pg = "$&pm_pg_deg"
set t1k = "$&t1k_db"
alter iprobe_pg acmag = 0

* CTAT generator loop, voltage then current injection
alter vprobe_ctat acmag = 1
ac dec 20 1 100meg
let tv = -v(rc)/v(sense)
alter vprobe_ctat acmag = 0
alter iprobe_ctat acmag = 1
ac dec 20 1 100meg
let ti = (1 + i(vprobe_ctat))/(-i(vprobe_ctat))
let loop_ctat = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gain_ctat = db(loop_ctat)
let phase_ctat = 180/pi*cph(loop_ctat)
meas ac ugb_ctat_hz when gain_ctat=0
meas ac phase_at_ugb_ctat find phase_ctat at=ugb_ctat_hz
meas ac t_ctat_dc_db find gain_ctat at=1
let pm_ctat_deg = 180 + phase_at_ugb_ctat

* the smaller margin is the figure
let pm_pg_deg = $pm_pg
let t1k_db = $t1k
let pm_deg = pm_pg_deg
if pm_ctat_deg < pm_pg_deg
  let pm_deg = pm_ctat_deg
end
print pm_pg_deg t1k_db pm_ctat_deg pm_deg
.endc
.end

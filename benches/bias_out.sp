* Sapflat bias outputs: IPTAT's compliance, ICONST, and Vref under their load
* ICONST against temperature is the bias_tc command bench's, because a .dc temp sweep of a plain
* deck falls back to gmin stepping at every point in the HSPICE mode.

.include ../analog/sapflat.spice
.include codes.spice

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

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
ren en_pin vddd 1k

xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat

* IPTAT into a source that sets its pin voltage, ICONST into its next stage's diode
* Each passes a link of 1 ohm, which the bench opens to 1 Tohm to leave the output open.
riptat_link iptat iptat_hold 1
viptat iptat_hold 0 0
riconst_link iconst iconst_load 1
viconst_meter iconst_load iconst_diode 0
xiconst_load iconst_diode iconst_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* next stage on VREF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.include nodeset.spice
.include reltol.spice

* the top of IPTAT's compliance, for the control block
.csparam iptat_top={vdd - 1}

.control
set num_threads=1
save v(vref) i(viptat) i(viconst_meter)

* IPTAT with its pin at 0 V and at VDD - 1 V, at the corner's temperature
* Each is a fresh operating point. A DC sweep of the pin between them falls back to gmin stepping
* at every point in the HSPICE mode, over 40 s a point at fast_hot.
op
let iptat_ua = 1e6*i(viptat)
let iconst_ua = 1e6*i(viconst_meter)
* Vref is kept in mV above 1.2 V, because a string keeps six digits: 0.1 uV here, 10 uV as volts
let vref_loaded = 1e3*(v(vref) - 1.2)
set iptat_ua_s = "$&iptat_ua"
set iconst_ua_s = "$&iconst_ua"
set vref_loaded_s = "$&vref_loaded"
destroy all
let top_v = iptat_top
alter viptat dc = $&top_v
op
let iptat_top_ua = 1e6*i(viptat)
set iptat_top_ua_s = "$&iptat_top_ua"
destroy all

* Vref with both outputs open
alter viptat dc = 0
alter riptat_link 1e12
alter riconst_link 1e12
op
let vref_open = 1e3*(v(vref) - 1.2)
let iptat_open = i(viptat)
let iconst_open = i(viconst_meter)
set vref_open_s = "$&vref_open"
set iptat_open_s = "$&iptat_open"
set iconst_open_s = "$&iconst_open"
destroy all

let iptat_ua = $iptat_ua_s
let iptat_top_ua = $iptat_top_ua_s
let iconst_ua = $iconst_ua_s
let iptat_match_pct = 100*abs(iptat_top_ua/iptat_ua - 1)
let vref_shift_mv = abs($vref_loaded_s - $vref_open_s)
* what still flows through the opened links, to show that they were open
let open_na = 1e9*max(abs($iptat_open_s), abs($iconst_open_s))
print iptat_ua iptat_top_ua iptat_match_pct iconst_ua vref_shift_mv open_na
.endc
.end

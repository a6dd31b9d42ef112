ctat_gen loop gain bench

.param supply={vdd}

.include rc_load.spice

* supply and bias
vsupply vdd 0 {supply}
iota vdd iota 0.5u

* core Q1 at 5 uA
iq1 vdd a 5u
xq1 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40

* block with the loop broken at SENSE
* Tian's method: vbreak and ibreak inject in turn, both with their plus side on SENSE.
xdut vdd 0 a rc sense iota ccold chot vdd 0 ict ctat_gen
vict ict 0 1
xrc rc 0 rc_load
vbreak sense rc dc 0 ac 1
ibreak 0 sense dc 0 ac 0

* segment inputs as in the operating point bench
xcold_load ccold ccold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhot_meter chot chot_load 0
xhot_load chot_load chot_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
fhot_sink chot_load 0 vhot_meter 1
ihot_extra chot_load 0 20n

.control
set num_threads=1

* inject voltage, then current
echo "running voltage injection"
op
if (v(a) < 0.3)
  echo "FAIL operating point"
end
ac dec 40 10 100meg
echo "running current injection"
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 40 10 100meg

* combine the two runs into the loop gain
let v1 = ac1.v(sense)
let i1 = ac1.i(vbreak)
let v2 = ac2.v(sense)
let i2 = ac2.i(vbreak)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* find the crossover and the phase margin
let ugb_hz = -1
let loop_deg_at_ugb = 0
meas ac ugb_hz when loop_db=0 fall=1
meas ac loop_deg_at_ugb find loop_deg at=ugb_hz
let pm_deg = 180 + loop_deg_at_ugb
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_hz = $&ugb_hz"
echo "pm_deg = $&pm_deg"
if (ugb_hz > 0 & pm_deg >= 50)
  echo "PASS pm_deg at least 50"
else
  echo "FAIL pm_deg at least 50"
end
.endc
.end

* Sapflat loop gain, opened at PG and at the CTAT generator's sense input

.include ../analog/sapflat.spice
.include pins.spice

vlogic vddd 0 {vddd}
vsupply vdd 0 {vdd}

* the reference with both loops open at its ports, and a probe in each
* Middlebrook's double injection opens nothing at DC: each probe is a 0 V source in series and a current
* source into its driving side, both with zero AC unless a run turns one on.
xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst amp_out pg sense rc sapflat_loops
vprobe_pg pg amp_out dc 0 ac 0
iprobe_pg 0 amp_out dc 0 ac 0
vprobe_ctat sense rc dc 0 ac 0
iprobe_ctat 0 rc dc 0 ac 0

* guide the operating point to the bandgap point, as benches/nodeset.spice does one level up
* Without a guess the point at tt of a copy with the Miller capacitor on the wrong output settled
* at Vref = 0.895 V, though a capacitor leaves the DC circuit as it was.
* With the bias outputs in, the same copy's point at fast_hot failed every stepping method and the
* transient fallback settled at 0.627 V, until the power-down and bias-switch lines were guessed too.
.nodeset v(pg)={vdd-1.4} v(vref)=1.22 v(xdut.core)=1.22 v(xdut.xstart.ntime)={vdd} v(xdut.iota)=2.0
+ v(xdut.off)=0 v(xdut.on)={vdd} v(xdut.xbias.run)={vdd} v(xdut.xbias.stop)=0 v(xdut.xbias.go)={vdd}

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
let tv = -v(amp_out)/v(pg)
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
meas ac f180_pg_hz when phase_pg=-180
meas ac gain_at_f180_pg find gain_pg at=f180_pg_hz
let gm_pg_db = -gain_at_f180_pg
let pm_pg_deg = 180 + phase_at_ugb_pg
* fold the margin into -180 to 180 deg
* cph unwraps the phase from 1 Hz, so a loop whose phase rises on the way (a right-half-plane pole)
* can read above 180 deg, which is the same angle as a negative margin.
let pm_pg_deg = pm_pg_deg - 360*floor((pm_pg_deg + 180)/360)
* keep the figure in a variable, since the next analysis makes a new current plot
set pm_pg = "$&pm_pg_deg"
set t1k = "$&t1k_db"
set t_dc = "$&t_dc_db"
set gm_pg = "$&gm_pg_db"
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
meas ac f180_ctat_hz when phase_ctat=-180
meas ac gain_at_f180_ctat find gain_ctat at=f180_ctat_hz
let gm_ctat_db = -gain_at_f180_ctat
let pm_ctat_deg = 180 + phase_at_ugb_ctat
let pm_ctat_deg = pm_ctat_deg - 360*floor((pm_ctat_deg + 180)/360)

* the smaller margin is the figure
let pm_pg_deg = $pm_pg
let t1k_db = $t1k
let t_dc_db = $t_dc
let gm_pg_db = $gm_pg
let pm_deg = pm_pg_deg
if pm_ctat_deg < pm_pg_deg
  let pm_deg = pm_ctat_deg
end

* and the smaller gain margin
let gm_db = gm_pg_db
if gm_ctat_db < gm_pg_db
  let gm_db = gm_ctat_db
end
print pm_pg_deg t_dc_db t1k_db pm_ctat_deg pm_deg gm_pg_db gm_ctat_db gm_db
.endc
.end

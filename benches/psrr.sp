* Sapflat supply rejection

.include fixture.spice

* guide the operating point to the bandgap point with both of the trim deck's guesses
* Without a guess the first operating point at tt needed a transient run, which settled at
* 1.085 V. With the guess on PG and VREF alone the point at slow_cold and 105 C settled at
* 1.072 V, and with the guess on VREF alone the point at fast_hot at 1.195 V.
.include nodeset.spice
.include nodeset_core.spice

* give every node 100 Tohm to ground, as the trim deck's last version does
* With the output filter and the larger load mirror the point at tt failed every stepping method
* with both guesses, and the one at tt and 105 C with the short guess alone; with the shunt every
* case reached its point without a transient run, and PSRR moved by under 0.01 dB.
.option rshunt=1e14

vlogic vddd 0 {vddd}
vsupply vdd 0 dc {vdd} ac 1

.control
set num_threads=1
save v(vref)

* check the operating point first, since a dead core rejects its supply perfectly
* The window is the bandgap point's, 1.2227 to 1.2244 V over the corners and temperatures, with
* room for the codes; a transient operating point had settled on false states at 1.085 and 1.195 V.
op
let vref_op = v(vref)
if vref_op < 1.21 or vref_op > 1.24
  echo "Error: operating point VREF = $&vref_op V, outside 1.21 to 1.24 V"
  quit 1
end
set vref_typ = "$&vref_op"

* rejection at the typical codes
ac dec 10 10 1meg
meas ac gain_typ find vdb(vref) at=1k
let psrr_1k_typ_db = -gain_typ

* rejection above the filter's pole
meas ac gain_10k find vdb(vref) at=10k
meas ac gain_100k find vdb(vref) at=100k
meas ac gain_1meg find vdb(vref) at=1meg
let psrr_10k_db = -gain_10k
let psrr_100k_db = -gain_100k
let psrr_1meg_db = -gain_1meg
print psrr_10k_db psrr_100k_db psrr_1meg_db

* keep the curve for the datasheet
let psrr_db = -vdb(vref)
wrdata psrr_curve.txt psrr_db
* keep the figure in a variable, since the next analysis makes a new current plot
set psrr_typ = "$&psrr_1k_typ_db"

* rejection with both segments near full scale
alterparam cold_code=14
alterparam hot_code=14
reset
op
let vref_full = v(vref)
if vref_full < 1.21 or vref_full > 1.24
  echo "Error: operating point VREF = $&vref_full V at full segment codes, outside 1.21 to 1.24 V"
  quit 1
end
ac dec 10 10 1meg
meas ac gain_full find vdb(vref) at=1k
let psrr_1k_full_db = -gain_full
let psrr_1k_typ_db = $psrr_typ
let vref_op = $vref_typ

let psrr_1k_db = psrr_1k_typ_db
if psrr_1k_full_db < psrr_1k_typ_db
  let psrr_1k_db = psrr_1k_full_db
end
print vref_op psrr_1k_typ_db psrr_1k_full_db psrr_1k_db
.endc
.end

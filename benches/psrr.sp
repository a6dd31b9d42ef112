* Sapflat supply rejection

.include fixture.spice

* guide the operating point to the bandgap point, as the trim deck does
* Without it the first operating point at tt needed a transient run, which settled at 1.085 V.
.include nodeset.spice

vlogic vddd 0 {vddd}
vsupply vdd 0 dc {vdd} ac 1

.control
set num_threads=1
save v(vref)

* check the operating point first, since a dead core rejects its supply perfectly
op
let vref_op = v(vref)
if vref_op < 1.10 or vref_op > 1.35
  echo "Error: operating point VREF = $&vref_op V, outside 1.10 to 1.35 V"
  quit 1
end
set vref_typ = "$&vref_op"

* rejection at the typical codes
ac dec 10 10 1meg
meas ac gain_typ find vdb(vref) at=1k
let psrr_1k_typ_db = -gain_typ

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
if vref_full < 1.10 or vref_full > 1.35
  echo "Error: operating point VREF = $&vref_full V at full segment codes, outside 1.10 to 1.35 V"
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

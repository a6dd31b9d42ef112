* Sapflat supply dips and returns

.include fixture.spice

* VDD up in 10 us, then down to 1.3 V for 1 ms and later to 1.7 V for 50 us, each edge 1 us
vlogic vddd 0 pwl(0 0 1u {vddd})
vsupply vdd 0 pwl(0 0 10u {vdd} 400u {vdd} 401u 1.3 1401u 1.3 1402u {vdd} 1800u {vdd} 1801u 1.7 1851u 1.7 1852u {vdd})

.control
set num_threads=1
save v(vref) v(vdd)
tran 200n 1960u

* keep the transient for the datasheet
wrdata brownout_wave.txt v(vref) v(vdd)

* settled value before the first dip, and each dip judged 100 us after VDD is back
* The bench starts from 0 V rather than from an operating point, whose guess at tt and 105 C
* once ended in a transient run at 1.089 V.
meas tran vref_settled_v avg v(vref) from=350u to=400u
meas tran vref_deep_v find v(vref) at=1502u
meas tran vref_short_v find v(vref) at=1952u
let deep_err_pct = 100*abs(vref_deep_v - vref_settled_v)/vref_settled_v
let short_err_pct = 100*abs(vref_short_v - vref_settled_v)/vref_settled_v
let err_pct = deep_err_pct
if short_err_pct > deep_err_pct
  let err_pct = short_err_pct
end

* a dead core counts as a full-scale miss
if vref_settled_v < 1.10 or vref_settled_v > 1.35
  let err_pct = 100
end
print vref_settled_v vref_deep_v vref_short_v deep_err_pct short_err_pct err_pct
.endc
.end

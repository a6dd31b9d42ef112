* Sapflat output impedance and DC load on VREF

.include fixture.spice
.include nodeset.spice
.include reltol.spice

vlogic vddd 0 {vddd}
vsupply vdd 0 {vdd}

* load drawn from VREF
iload vref 0 dc 0 ac 1

.control
set num_threads=1
save v(vref) v(xdut.xloops.core)

* unloaded Vref, and what leaks out of VREF through R_f
op
let vref_v = v(vref)
let filter_drop_uv = 1e6*(v(xdut.xloops.core) - v(vref))
print vref_v filter_drop_uv

* impedance at DC and at 1 kHz
* A DC sweep of the load ran for minutes at slow_cold and fast_hot in true gmin stepping; an
* operating point and an AC run take seconds. R_f and the core's output are linear over the
* picoamps concerned, so the load for a 0.1 % drop is 0.1 % of Vref over the DC resistance.
ac dec 1 1m 1k
let last = length(v(vref)) - 1
let rout_dc_mohm = mag(v(vref)[0])/1e6
let zout_1k_mohm = mag(v(vref)[last])/1e6
let load_na_0p1pct = 1e9*1e-3*op1.vref_v/(1e6*rout_dc_mohm)
* An unloaded point off the bandgap voltage is a false operating point, not a figure.
if op1.vref_v lt 1.10 or op1.vref_v gt 1.35
  let rout_dc_mohm = 0
  let zout_1k_mohm = 0
  let load_na_0p1pct = 0
end
print rout_dc_mohm zout_1k_mohm load_na_0p1pct
.endc
.end

* Sapflat output noise

.include fixture.spice

* guide the operating point to the bandgap point, as the trim deck does
* Without a guess the first operating point at tt needed a transient run, which settled at
* 1.085 V. With a guess on VREF alone, the point at fast_hot did the same and settled at 1.195 V.
.include nodeset.spice

vlogic vddd 0 {vddd}
vsupply vdd 0 dc {vdd} ac 1

* a DC load on VREF, off until the output resistance is measured
iprobe vref 0 0

* KLU gives wrong noise, so the sparse solver is selected
.option sparse

.include reltol.spice

.control
set num_threads=1

* check the operating point first, since a dead core is quiet
* The window is the bandgap point's, 1.2227 to 1.2244 V over the corners and temperatures, with
* room for the codes; a transient operating point had settled on false states at 1.085 and 1.195 V.
op
let vref_op = v(vref)
if vref_op < 1.21 or vref_op > 1.24
  echo "Error: operating point VREF = $&vref_op V, outside 1.21 to 1.24 V"
  quit 1
end
print vref_op
set vref_open = "$&vref_op"

* drop across R_f from whatever leaks out of VREF
let filter_drop_mv = 1e3*abs(v(xdut.xloops.core) - v(vref))
print filter_drop_mv

* output spectrum from 0.1 Hz, for the low band and the wide band
set sqrnoise
noise v(vref) vsupply dec 20 0.1 100k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* integrate every contribution over 10 Hz to 100 kHz
* ngspice integrates each contribution over its whole analysis, so the shares of the wide band
* come from a second analysis that starts at 10 Hz.
noise v(vref) vsupply dec 20 10 100k 1
setplot noise4
set filetype=ascii
write noise_totals.raw

* DC output resistance, from the shift that a 1 nA load gives
alter iprobe dc=1n
op
let vref_open = $vref_open
let rout_mohm = 1e-6*(vref_open - v(vref))/1n
print rout_mohm
.endc
.end

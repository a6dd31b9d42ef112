q_array 1:8 ratio bench

* supply for the emitter currents
vsupply vdd 0 {vdd}

* 5 uA into Q1 and into the eight Q2 units together
iq1 vdd a 5u
iq2 vdd qb 5u

* array, Q3 off
xdut a qb 0 0 q_array

* corner temperature in C
b1 t 0 v = temper

.control
set num_threads=1
save v(a) v(qb) v(t)
echo "running operating point"
op
let vt = 1.380649e-23*(v(t) + 273.15)/1.602176634e-19
let dvbe_mv = 1e3*(v(a) - v(qb))
let ratio = (v(a) - v(qb))/(vt*ln(8))
print dvbe_mv ratio
.endc
.end

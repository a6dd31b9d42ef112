* Sapflat operating point guess

* guide a fresh DC point to the bandgap point
* Without a guess the high-gain loop needed gmin or source stepping and at some codes failed both
* or settled on the zero-current state. Guesses on the amplifier's first stage and the core nodes
* as well failed every stepping method at some mismatch samples, whose own values lie elsewhere.
.nodeset v(xdut.pg)={vdd-1.4} v(vref)=1.22

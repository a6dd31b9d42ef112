* Sapflat operating point guess

* guide a fresh DC point to the bandgap point
* Without a guess the high-gain loop needed gmin or source stepping and at some codes failed both
* or settled on the zero-current state. Guesses on the amplifier's first stage and the core nodes
* as well failed every stepping method at some mismatch samples, whose own values lie elsewhere.
* The core's output behind the output filter needs a guess of its own.
.nodeset v(xdut.pg)={vdd-1.4} v(vref)=1.22 v(xdut.xloops.core)=1.22

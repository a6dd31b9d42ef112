* Sapflat operating point guess

* guide a fresh DC point to the bandgap point
* Without a guess near it, the high-gain loop needed gmin or source stepping and at some codes
* failed both or settled on the zero-current state.
.nodeset v(xdut.pg)={vdd-1.4} v(xdut.xloops.xstart.kick)=0 v(xdut.xloops.xamp.out1)=1.06
+ v(xdut.xloops.a)=0.72 v(xdut.xloops.b)=0.72 v(vref)=1.22

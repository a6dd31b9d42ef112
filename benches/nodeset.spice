* Sapflat operating point guess

* guide a fresh DC point to the bandgap point
* Without a guess the high-gain loop needed gmin or source stepping and at some codes failed both
* or settled on the zero-current state. Guesses on the amplifier's first stage and the core nodes
* as well failed every stepping method at some mismatch samples, whose own values lie elsewhere.
* The core's output behind the output filter needs a guess of its own, and so does the start-up
* timer, which sits at VDD behind a copy in triode once the core runs. The CTAT amplifier's tail
* sits one pair VSG above A, near 2.0 V at 27 C at every corner; after the hot copy became strings
* an op at fast_hot needed gmin stepping without this guess. The trim sweeps' first points needed
* the guesses of benches/nodeset_start.spice as well. With the enable's power-down lines unguessed,
* the code-change bench's point at fast_hot failed every stepping method, and mismatch sample 20's
* trim needed true gmin stepping at most sweeps and ran past 20 minutes. With the bias outputs'
* enable unguessed, a temperature sweep's first point at tt failed every gmin stepping method.
.nodeset v(xdut.pg)={vdd-1.4} v(vref)=1.22 v(xdut.xloops.core)=1.22 v(xdut.xloops.xstart.ntime)={vdd}
+ v(xdut.xloops.iota)=2.0 v(xdut.xloops.off)=0 v(xdut.xloops.on)={vdd}
+ v(xdut.xloops.xbias.run)={vdd} v(xdut.xloops.xbias.stop)=0 v(xdut.xloops.xbias.go)={vdd}

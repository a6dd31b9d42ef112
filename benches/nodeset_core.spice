* Sapflat operating point guess on the core nodes

* the trim deck's second guess, tried where benches/nodeset.spice alone needs a transient point
* In a trim run with the shunt in every version, the nominal part at tt and mismatch sample 3 each
* reached their point with these guesses as well where the short guess had needed a transient run,
* while sample 12 failed every stepping method with them at 27 C and needs the short guess alone.
.nodeset v(xdut.xloops.xstart.kick)=0 v(xdut.xloops.xamp.out1)=1.06
+ v(xdut.xloops.a)=0.72 v(xdut.xloops.b)=0.72

* Sapflat operating point guess on the core nodes

* the trim deck's second guess, tried where benches/nodeset.spice alone needs a transient point
* With these guesses as well, mismatch sample 3 at slope 2 reached its DC point directly, while
* sample 12 failed every stepping method with them at 27 C and needs the shorter guess alone.
.nodeset v(xdut.xloops.xstart.kick)=0 v(xdut.xloops.xamp.out1)=1.06
+ v(xdut.xloops.a)=0.72 v(xdut.xloops.b)=0.72

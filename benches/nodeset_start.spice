* Sapflat operating point guess at 27 C

* guide the trim sweeps' first point, at 27 C, at every corner
* These nodes sit within 35 mV of the values below at 27 C at tt, slow_cold and fast_hot. Without
* them the first point at slow_cold and fast_hot needed true gmin stepping at every sweep, about
* 15 s each, after the output filter and the CTAT generator's hot strings came in. They are wrong at
* -40 and 105 C, so the AC benches, which start there, leave them out.
.nodeset v(xdut.xloops.itail)=1.84 v(xdut.xloops.a)=0.722 v(xdut.xloops.b)=0.722 v(xdut.xloops.qb)=0.667

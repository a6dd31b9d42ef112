Sapflat design notes
====================

These notes record how the first-cut circuit was sized and every design failure met on the way,
with its cause and fix. Every figure comes from the schematic with estimated wire loads and names
the run that made it. ``signoff sim`` runs are written as the bench and corner, for example
``run, tt``; block benches are the ``make blocks`` runs of ``benches/blocks/blocks.toml``.

Sizing from the kit
-------------------

The gm/ID tables in ``sizing/tables`` come from ``sizing/gmid.py`` (``make sizing``), which sweeps
``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` at lengths of 1 to 20 um. The pnp fit in
``sizing/pnp_fit.py`` sweeps the design's own ``q_array`` from -40 to 105 C in 1 C steps at tt with a
PTAT bias of 5 uA at 27 C. It printed:

=======================================  ==================
Quantity                                 Fitted value
=======================================  ==================
Vg0                                      1.1112 V
eta                                      5.528
residual of the fit (rms)                1.0 uV
dVBE3/dT at 27 C                         -1.6873 mV/K
d(dVBE)/dT at 27 C                       184.23 uV/K
R_out / R1 for zero slope at 27 C        9.159
first-order Vref at 27 C                 1.2219 V
first-order bow, box                     2.911 mV (16.45 ppm/C)
=======================================  ==================

The bow is low at both ends, which is the direction that both segments correct. R1 is two
``res_high_po`` units of w=1.41 l=22.02 and the fixed part of R_out is 18 units, with the binary trim
segments below it (``analog/r_ratio.py``).

Results of the block benches
----------------------------

============================================  =========================================  ==========================
Bench and corner                              Figure                                     Result
============================================  =========================================  ==========================
ctat_gen_dc, slow_cold                        V(A) - V(RC)                               -0.116 mV (limit 1 mV)
ctat_gen_dc, slow_cold                        least VDS - Vdsat in the block             367 mV
ctat_gen_loop, tt                             phase margin, crossover                    69.5 deg, 231 kHz
pwl_segment_core, tt, -40 C                   cold segment at code 15 against 15/16 of   74.27 nA against 73.89 nA
                                              its input difference
pwl_segment_core, tt, 105 C                   hot segment at code 15                     69.15 nA against 68.50 nA
pwl_segment_core, tt, -40, 27 and 105 C       segment beyond its breakpoint              below 0.006 nA
slope_trim_dc, tt                             four switches in series                    222 ohm (limit 300)
op_check, slow_cold                           least VDS - Vdsat of a current source      178 mV (xmhot)
op_check, fast_hot at 3.0 V and -5 C          least VDS - Vdsat of a current source      247 mV (xmhot)
op_check, fast_hot                            least VDS - Vdsat of a current source      164 mV (xrefc1)
op_check, slow_cold                           largest substrate current                  0.12 nA
op_check, fast_hot                            largest substrate current                  0.85 nA (xpass_cascode)
breakpoints, tt                               cold and hot breakpoints (1 nA in diode)   -5.7 C and 55.2 C
breakpoints, slow_cold                        cold and hot breakpoints                   -6.4 C and 57.3 C
breakpoints, fast_hot                         cold and hot breakpoints                   -4.6 C and 54.2 C
============================================  =========================================  ==========================

The bottom device of each self-cascode (the segments' input mirrors, diode units and DAC legs)
shares its gate with its top and sits in or near triode by design, at -32 to +74 mV of VDS - Vdsat.
``op_check`` prints these devices and leaves them out of the judged minimum. The composite is
judged by its top device.

Budgets
-------

================================  =====================  ================================================
Quantity                          Budget                 Reached (run, tt)
================================  =====================  ================================================
supply current                    51 uA (limit 80)       45.6 uA (run)
output noise at 100 kHz           245 nV/rtHz            140.8 nV/rtHz (noise)
integrated noise, 10 Hz-100 kHz   60 uVrms (stretch)     119 uVrms (noise), missed
error amplifier A0                70 dB or more          38.2 dB loop gain at DC (loop), missed
error amplifier phase margin      60 deg or more         74.4 deg at 437 kHz (loop)
segment full scale                about 75 nA            74.3 nA cold at -40 C, 69.1 nA hot at 105 C
breakpoints                       -5 and 55 C, +-3 K     -5.7 and 55.2 C, within 1.4 K over the corners
MIM area                          30,000 um2             20,000 um2 (C_f 15,000, two 5 pF of 2,500 each)
================================  =====================  ================================================

The loop gain stays near 38 dB because the error amplifier's second stage works into the PG
reference leg, a diode, so the amplifier's second stage has a current gain rather than a voltage
gain. The residual error is part of every simulated Vref and is trimmed with the slope code. The
integrated-noise stretch is set by the 1/f noise of the ``ea_input`` NMOS load mirror.

Departures from the plan
------------------------

* PG is the diode node of a reference leg in ``mirror_bank``. The second stage sinks that leg's
  current and its compensation capacitor sits on the first stage's output to VSS. PG therefore
  follows VDD above the amplifier's pole by topology, which meets the PSRR finding in another way
  than a capacitor referenced to VDD.
* ``startup`` has the ports VDD, VSS and PG. Its detector is a PG copy that must conduct before the
  kick releases, so it needs no connection to node A.
* ``ctat_gen`` has an extra port, SENSE, the OTA's feedback input. The top ties it to RC, and the
  loop bench opens it to measure the CTAT loop's margin.

Design failures
---------------

**Cascode bias latch.** The first PC bias copy had a cascode on PC itself. In the run transient the
copy and PC held each other off, PC stayed at VDD and the core never started (Vref 31.7 mV,
1.7 uA). The bias copy is now uncascoded, and the run bench settles at 1.2239 V and 45.5 uA.

**Impact ionisation at ff.** The output cascode was first drawn shorter than 4 um. At ff and 105 C
that ``pfet_g5v0d10v5`` drew 0.16 uA of substrate current, which took PSRR at 1 kHz to -35 dB.
Every cascode in ``mirror_bank`` is now 4 um long, and the largest substrate current left in
``op_check`` at fast_hot is 0.85 nA.

**Breakpoints far from their targets.** The first whole-circuit trim at tt chose cold code 15 and
reached only 19.4 ppm/C, against 21.7 ppm/C with both segments off. A sweep of the segments' input
copies showed the cold breakpoint at -33 C and the hot one at -5 C. The small PTAT copies (w=2 and
w=1 against the w=20 unit) carry 22 to 32 % more current than their W ratio because of the
narrow-width effect. The CTAT copies were changed to 11 and 9 of 48 units and the cold PTAT copy
to w=1.9, which puts the breakpoints near -6 and 57 C; the trim then reached 4.14 ppm/C.

**Slow and jumpy trim sweeps.** With ``ngbehavior=hsa`` every point of ``.dc temp`` fell back to
gmin stepping (160 s a sweep, about two hours for a search). At the default reltol the sweep
jumped between solutions about 0.1 mV apart, 5 % of the box being judged. A tighter reltol of 1e-5
or 1e-6 made some points fall back to a transient operating point, one of them 63 mV off. The trim
deck now sets reltol=1e-4 and leaves out the HSPICE compatibility mode. A sweep then takes about
2 s and agrees with the hsa sweep within 9 uV, and the search takes 46 sweeps in 88 to 152 s
(trim, tt, and the 20 mismatch samples of the first whole ``signoff run``). A fallback to a
transient operating point is treated as an error.

**Benches overrode the corner supply.** Each deck carried ``.param vdd=3.3 vddd=1.8`` for running
by hand. In ngspice the last definition wins, so the slow and fast corners ran at 3.3 V. The lines
are gone, and the typical codes live in ``benches/codes.spice`` for every bench.

**Segment PSRR read at the wrong temperature.** The psrr bench's full-scale case read the same as the
typical one at 27 C, because both segments are off between the breakpoints. The project's own row
``psrr_segments_full`` now runs it at -40 and 105 C (78.9 and 74.0 dB at tt).

**Margins of the small copies.** The first ``op_check`` failed at slow_cold: PC left the copies only
0.41 V of VSD, and the narrow copies, whose Vdsat is higher, kept 115 mV (xmhot), 146 mV (xmcold)
and 147 mV (xmota). At ff the cold segment's cascoded feed fell to 76 mV within 2 K of the
breakpoint, because the rectifying node sits only a diode VSG below VDD there. The PC diode is now
12 um long, which lowers PC by about 80 mV. IOTA has no cascode, since it sits at the OTA's tail.
PCOLD and CHOT have none either, since they feed a rectifying node that is referenced to VDD, so
their VSD does not follow the supply. The least margin is now 176 mV at slow_cold and 245 mV at
ff, 3.0 V and -5 C, and the cold feed keeps at least 543 mV from -20 to -8 C at ff. The trim at tt
reached 4.60 ppm/C afterwards with the same codes.

**CTAT amplifier's input pair at fast_hot.** A third ``op_check`` run, at fast_hot itself, found
ctat_gen's input device xinref at 102 mV. At ff and 105 C the uncascoded IOTA copy carries 0.76 uA
instead of 0.5 uA, and the w=0.5 l=20 load mirror then needed 1.34 V of VGS. The load mirror is now
w=1 l=20 and the sink w=4 l=10, which keeps the two at the same current per square. The least
margin at fast_hot is now 164 mV, V(A) - V(RC) stays within 0.23 mV at the three corners
(ctat_gen_dc), and the CTAT loop keeps 63.5 deg at slow_cold, 67.9 deg at tt and 71.5 deg at
fast_hot (loop).

**Breakpoints drifted after the copies lost their cascodes.** The ``breakpoints`` bench, which
sweeps the whole circuit and reads where each segment's diode passes 1 nA, then found -7.5 and
60.9 C at tt, with the hot one outside 55 C +- 3 K. The uncascoded copies see a larger VSD than the
mirror units and carry a little more current. The cold PTAT copy is now w=1.88 and the hot one
w=1.03, which gives -5.7 and 55.2 C at tt and keeps both within 1.4 K at slow_cold and fast_hot.
The trim at tt then chose codes 5, 5 and 7 and reached 3.31 ppm/C.

Trim timing and mismatch
------------------------

In the whole ``signoff run`` whose figures the README gives, every one of the 23 trim runs (three
corners and 20 mismatch samples) took 46 sweeps, in 98 to 134 s with the eight cores shared, so
the search stays within its 48-sweep limit. The samples reached 3.5 to 9.6 ppm/C. The worst,
sample 8, chose cold code 15, the end of the segment's range, and two samples chose hot code 11.
Before IOTA, PCOLD and CHOT lost their cascodes the same samples reached 3.3 to 6.0 ppm/C with the
breakpoints near -6 and 57 C. The segment range and its spread with mismatch are to be looked at
again when the corners and the mismatch run are closed. These samples carry the kit's MOS and
resistor mismatch only, because the pnp's own seeded draw is not built yet.

Layout
------

``layout/build.py`` (``make layout``) writes ``build/gds/q_array.gds``, ``build/gds/ea_input.gds`` and
``build/gds/r_ratio.gds``. It reads the kit's fixed pnp cell at build time and has Magic draw the MOS
units and the resistor rows in batch, so the script itself draws only the placement and the wiring.
No GDS is committed.

.. image:: q_array_layout.png
   :width: 320

``q_array`` holds 25 ``pnp_05v5_W3p40L3p40`` units at a 7.2 um pitch in a 5 x 5 array. Q1 sits at
the centre and the eight Q2 units around it, so both have their centroid at the middle. The outer
ring holds Q3 at the middle of the south side and 15 dummies whose emitters, bases and collectors
are all on VSS. A metal 1 sheet covers the array and ties every base and collector ring to VSS
through mcons, with a hole around each emitter that is used. The emitters are strapped on metal 2.
Each Q2 row has its own track, and a spine west of the array joins the three and leaves at the
north edge as QB. A leaves at the east edge and Q3E at the south edge.

``ea_input`` places the input pair as two rows of ``PAIR_UNITS`` units a side, in the patterns
ABBA and BAAB, with a dummy at each end of a row. The units' n-wells abut and their guard rings are
joined on TAIL. The load mirror is one row below the pair, with each device drawn as
``LOAD_SPLIT`` parallel units (n1 n2 n2 n1) between two dummies. LVS merges the parallel units
and drops the dummies, whose terminals are tied together. Gates and drains drop to metal 2 tracks
along each row, and the tracks reach metal 1 spines at the sides, where the ports are labelled.
The sizes are constants at the top of the script, and the placement follows them.

``r_ratio`` holds the 150 units of ``analog/r_ratio.spice`` in two rows of 75, each row one Magic
``res_high_po_1p41`` array of 77 stripes at a 1.89 um pitch inside its own guard ring. The stripe at
each end of a row is a dummy with both heads tied to the guard ring and to VSS, so LVS drops it.
The script reads the units and their nets from the netlist. R1's two units sit at the centres of
the two rows, and every other kind (the fixed part of R_out, each trim segment and R_c) is spread
evenly along both rows, so that each kind has its centroid within half a column of the array's
centre. Each unit is turned so that its nets stay in the channels that they already use. Every head
drops a metal 1 stub to a metal 2 track in the channel below, between or above the rows, and nets
that reach more than one channel are joined on metal 1 spines west of the rows. Every port runs out
on its track to the east edge, where it is labelled.

.. image:: r_ratio_layout.png
   :width: 480

====================================  ==================================================  ====
Figure                                Value                                               Run
====================================  ==================================================  ====
q_array dVBE over VT ln 8, extracted  1.0150 (tt), 1.0138 (slow_cold), 1.0170 (fast_hot)  dvbe
q_array area                          1369 um2                                            lvs
q_array wiring capacitance            A 6.0 fF, QB 23.0 fF, Q3E 1.9 fF                    pex
ea_input area                         4359 um2                                            lvs
ea_input wiring capacitance           OUT1 49 fF, OUT1B 76 fF, TAIL 258 fF                pex
r_ratio R_out over R1, extracted      9.5357 (tt, slow_cold, fast_hot)                    ratio
r_ratio area                          11453 um2 (155.1 um x 73.8 um)                      lvs
r_ratio wiring capacitance            B 15 fF, QB 9 fF, VREF 22 fF, RC 27 fF              pex
r_ratio wiring capacitance, taps      TAP4 to TAP0 46 to 84 fF                            pex
====================================  ==================================================  ====

The three cells pass DRC in the kit's KLayout deck and in Magic's full rules, and match their
schematics in LVS (``signoff run signoff/q_array.toml``, ``signoff/ea_input.toml`` and
``signoff/r_ratio.toml``). The
``ea_input`` offset bench is not written yet. The fault ``tests/faults/q2_strap.patch`` leaves the
emitter strap of the Q2 unit east of Q1 out, and the q_array LVS catches it.

With the three cells extracted and the other blocks still on their schematics, the whole circuit
at tt gives Vref = 1.2241 V and 45.7 uA (run, tt). The PG loop keeps 71.9 deg at 428 kHz and the
CTAT loop 65.9 deg at 182 kHz (loop, tt). With ``r_ratio`` on its schematic instead, the CTAT loop
keeps 68.4 deg, so the drawn resistors cost it 2.5 deg.

Simulator traps met here
------------------------

* In an ngspice control block, ``>`` inside ``let`` is read as output redirection, so the benches
  compare with ``gt`` and ``ne`` there.
* A control variable whose name begins with a ``foreach`` variable's name is mixed up with it, so
  no other variable in ``op_check`` starts with ``seg`` or ``leg``.
* ``if`` compares numbers only; a string test needs ``strcmp``.
* ``signoff sim`` keeps a deck's own ``.param`` lines after the corner's, and the last one wins.

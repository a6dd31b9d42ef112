Sapflat design notes
====================

These notes record how the circuit was sized and every design failure met on the way, with its
cause and fix. The sections up to "Trim timing and mismatch" describe the first whole circuit, whose
figures come from the schematic with estimated wire loads. "Repairs after the first whole circuit",
"Layout" and "Repairs after the review of the drawn core" describe the present design, in which ``q_array``, ``r_ratio`` and ``ea_input`` are
drawn and simulated from their extracted netlists, with wire resistance in their own configurations
and capacitance only in the whole circuit. Every figure names the run that made it. ``signoff sim`` runs are written as the bench and corner, for example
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

These are the first circuit's figures. The block benches were run again on the present design
where a repair touched them, and those figures are in the repairs section.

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
Quantity                          Budget                 Reached (clean-clone run of cc2640b, tt)
================================  =====================  ================================================
supply current                    51 uA (limit 80)       47.2 uA (run)
supply current, bias outputs      61 uA (limit 80)       57.3 uA (run, clean-clone run of edfa353)
loaded
output noise at 100 kHz           245 nV/rtHz            1.6 nV/rtHz (noise), behind the output filter
integrated noise, 10 Hz-100 kHz   60 uVrms (stretch)     51.1 uVrms (noise), met at every corner
error amplifier DC loop gain      70 dB or more          88.1 dB (loop)
PG loop phase margin              60 deg or more         70.9 deg (loop); 68.3 deg with the bias outputs
                                                         (loop, clean-clone run of edfa353)
loop gain at 1 kHz                PSRR row               57.6 dB (loop), PSRR 86.4 dB (psrr)
amplifier offset                  sigma 0.6 mV           3 sigma -1.21 to +1.79 mV (offset, extracted)
breakpoints                       -5 and 55 C            -4.77 and 54.16 C (trim, tt)
MIM area                          30,000 um2             29,775 um2 (C_f 20,000, CTAT loop 4,500, Miller
                                                         and feed-forward 4,050, timer 1,225)
================================  =====================  ================================================

Departures from the plan
------------------------

* The error amplifier's Miller capacitor and nulling resistor run from the first stage's output to
  PG, as the specification asks, rather than a capacitor referenced to VDD. PSRR at 1 kHz is met
  through the loop gain at 1 kHz. ``error_amp`` and ``mirror_bank`` have a port NBIAS more than
  the plan's, the bias diode that sets the second stage's load.
* ``level_shift`` has a port ABSENT more than the plan's, from the new leaf ``vddd_detect``, which
  holds every code switch at code 0 while VDDD is absent.
* ``sapflat`` is one instance of ``sapflat_loops``, which brings out the two loop-break points as
  port pairs for the loop bench.
* ``startup`` has the ports VDD, VSS, PG, CORE, BYPASS, LOAD, ABSENT, FIRE and OFF. Its detector
  is a PG copy that must conduct before the kick releases, so it needs no connection to node A.
  CORE is the supply detector's reference, LOAD, ABSENT and FIRE fire the bypass timer, and the
  top ties FIRE and OFF to the enable's power-down line.
* ``sapflat`` has a LOAD pin, the register's strobe at VDDD levels, which a thirteenth
  ``level_shift`` brings to VDD levels for the bypass timer.
* ``sapflat`` has an EN pin after LOAD, at VDDD levels, which a fourteenth ``level_shift`` brings
  to VDD levels as the power-down line ``off`` and its complement ``on``. ``error_amp`` and
  ``ctat_gen`` have the ports ON and OFF more, and ``vddd_detect`` the port OFF.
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

Repairs after the first whole circuit
-------------------------------------

The first whole circuit was run on a clean clone and its findings (C1 to C8 in
``doc/design_review.rst``) were repaired on the schematic before the core was drawn. Each
subsection gives the cause, the fix and the run that shows it.

**Trim windows at fixed breakpoints (C1).** The search judged the cold code up to 55 C and the hot
code from -5 C, but over the 20 mismatch samples the breakpoints spread from -27 to +7 C and from 44
to 71 C. Sample 8 then ended at 9.62 ppm/C with cold code 15. ``sapflat/search.py`` now measures
both breakpoints of the corner or sample being trimmed, from the difference between the sweeps with
both segment codes at 0 and at 15 at slope code 8. Each segment's straight rise, between 20 and 80 %
of its value at its end of the range, is extended to zero. The windows are placed at the measured
breakpoints, and the slope is revisited once at its two neighbouring codes with the segments in.
The search takes 49 sweeps at most. ``tests/test_search.py`` checks it on synthetic curves whose
breakpoints are moved early and late, against an exhaustive search of all 4096 codes of the same
curve, and the sequential result must lie within 0.5 ppm/C of the exhaustive one (it matched it in
every case run). With this search the 20 samples at tt reached 2.41 to 3.69 ppm/C (trim, tt, 20
samples, before the amplifier was replaced), against 3.5 to 9.62 ppm/C before. In the clean-clone
run of the final design, 19 samples reached 2.79 to 4.09 ppm/C, and sample 9 stopped in its
hot-code sweeps, where VREF reached 1.46 V at -40 C on both the rising and the falling sweep. That
second DC solution is not explained yet, and the row stands on the pending list.

**Slope bits not binary (C2).** With an ideal core (``slope_tilt``, tt) the Vref tilt from -40 to
105 C per bit was 677, 1519, 3345 and 7014 uV, and the code 7 to 8 step of R_out was 30.5 % above
the mean step at tt and 38.5 % at fast_hot (``slope_steps``). The four switches were equal, about
55 ohm each at tt. A closed switch removes about its own on-resistance from each segment whatever
the segment's weight, so the 7 to 8 step gained about two on-resistances. The short w=1 segments of
bits 0 and 1 were also about 40 % head, whose temperature coefficient (-430 ppm/K) differs from the
body's (+514 ppm/K). With the new resistors and the old switches the step error was still 30.3 %,
and with the old resistors and the new switches it was 0.38 %, so the switches were the main cause.
Every resistor is now one ``res_high_po`` unit of w=1.41 l=22.02, 5.35 kohm at tt, the former unit's
value. 1.41 um is the narrowest precision width at which the head stays below 5 % of the unit and
the body mismatch (0.64 %) is below the former unit's. The LSB is 1/14 of a unit, so the segments
are 14 units in parallel, 7 in parallel, and two and four groups of 7 in series, 150 units in all.
The switches are 400, 200, 100 and 50 um wide, so each on-resistance is the same fraction of its
segment, about 2 %.

========================================  ==========================================
Run                                       Result
========================================  ==========================================
slope_steps, tt, slow_cold, fast_hot      worst step 0.09, 0.15 and 0.05 % (limit 10 %)
slope_steps, tt, 20 mismatch samples      worst step 0.19 to 2.58 %
slope_steps, tt                           LSB 375 ohm, 0.378 % of R_out, range +-2.84 %
slope_tilt, tt                            901, 1802, 3604 and 7207 uV per bit
slope_trim_dc, tt                         four switches in series 104 ohm (limit 300)
========================================  ==========================================

The wider switches leak more when open. ``slope_trim_dc`` at fast_hot reads 1.02e-4 of 5 uA
(0.5 nA), just over that block bench's own bar of 1e-4, while ``slope_steps`` at fast_hot still
shows steps within 0.05 %. The bar is left as it is and the miss is recorded here.

**Breakpoint spread (C3).** Over 20 samples at tt the breakpoints had a standard deviation of 9.1 K
(cold) and 8.9 K (hot) (breakpoints, tt, 20 samples, first circuit). The gate area spent to reduce
it:

==========================================  ==========================  ==========================
Devices                                     Before                      After
==========================================  ==========================  ==========================
error amplifier pair, each side             300 um2                     2,400 um2
error amplifier load, each side             96 um2                      160 um2
cold and hot PTAT copies (xmcold, xmhot)    19 and 10 um2               184 and 104 um2 (3 x 3)
segment input mirror bottoms, each          20 um2                      320 um2 (4 x 4)
CTAT amplifier pair, each side              18 um2                      72 um2
CTAT pass and copy units                    w=1 l=10                    w=0.5 l=20, four times the
                                                                        current density
==========================================  ==========================  ==========================

The composite copies are strings of series units in parallel, so each keeps the W/L of its unit.
Their lower output conductance moved the breakpoints to +8.2 and +73.7 C, and the copies were
widened to w=2.02 and w=1.15 to bring them back to -4.7 and 54.7 C. With these changes and the new
amplifier the spread was 3.51 K (cold) and 4.25 K (hot) (breakpoints, tt, 20 samples). As a second
attempt the hot copy became four strings of four units of w=1.165 (186 um2, breakpoint 54.9 C),
after which the breakpoints bench gave 4.22 K (cold) and 3.20 K (hot) (breakpoints, tt, 20 samples,
with each sweep's operating point guided as in the trim bench). The two cold figures differ by more
than the cold side's change explains, so part of the difference is the estimate's own spread over 20
samples (about 16 %). The cold row stays on the pending list at 4.22 K after these two recorded
attempts. Because the search follows each sample's breakpoints, the spread costs little TC, and
the worst sample is reported in the README.

As a third attempt each device's share of the cold spread was measured by moving its threshold by
one sigma of its area in the breakpoints deck at tt: the error amplifier's offset moved the cold
breakpoint by 1.90 K a sigma, the CTAT generator's cold copy by 1.50 K, the bank's B copy
(``xmb``) by 1.33 K and the cold PTAT copy (``xmcold``) by 0.98 K, with every other device below
that. The cold copies took the area: ``xmcold`` became four strings of four w=1.91 l=10 units
(306 um2) and the CTAT generator's cold copy 22 strings of two w=0.5 l=20 units (440 um2), with
the copies' wire loads on pct and the cascode line raised to 28 fF. The breakpoints bench then
gave 3.93 K (cold) and 3.31 K (hot) over the 20 samples at tt, with the breakpoints at -4.75 and
54.12 C at tt, and both rows are met (breakpoints, tt, 20 samples, run in the work folder of this
change before it was merged; the clean-clone figures are in the README).

**Breakpoint spread over 100 samples.** A sigma from 20 samples can read 21 % low or 41 % high, so
the spread is now judged over 100 fixed-seed samples at tt. ``make spread`` runs the breakpoints
bench over them into ``build/spread`` and prints the mean and sigma of each breakpoint. A sample
that printed no breakpoint fails the target. Each sample is two temperature sweeps, and the run
takes 10 to 11 minutes with ``JOBS=3``. On the circuit of commit bf267e4 it gave a sigma of 3.43 K
(cold) and 3.25 K (hot), with means of -5.08 and 53.80 C (make spread, before this change).

To see where gate area pays, the threshold of each device group was moved by one sigma of its gate
area, one group at a time, in the breakpoints deck at tt on the schematics of commit bf267e4. The
sigma is 12 mV um over the square root of the area for the PMOS and 8.2 mV um for the NMOS, the
kit's own mismatch constants, and a composite moves as a whole. The breakpoints moved by:

====================================  =========  ==============  ==============
Devices                               Gate area  Cold            Hot
====================================  =========  ==============  ==============
error amplifier load, each side       160 um2    1.30 K          1.00 K
bank B copy (``xmb``)                 200 um2    1.31 K          1.09 K
error amplifier pair, each side       2,400 um2  0.95 K          0.79 K
CTAT generator hot copy (nine units)  90 um2     0.00 K          1.68 K
CTAT generator cold copy              440 um2    0.75 K          0.00 K
CTAT generator pass units             480 um2    0.72 K          0.70 K
cold PTAT copy (``xmcold``)           306 um2    0.75 K          0.00 K
hot PTAT copy (``xmhot``)             186 um2    0.00 K          0.80 K
CTAT amplifier pair, each side        72 um2     0.39 to 0.40 K  0.46 to 0.47 K
CTAT amplifier load, each side        20 um2     0.38 to 0.39 K  0.43 K
segment input mirror bottoms, each    320 um2    0.37 K          0.40 K
bank A copy (``xma``)                 200 um2    0.40 K          0.33 K
====================================  =========  ==============  ==============

Every other MOS group moved each breakpoint by less than 0.15 K. In quadrature the table gives about
3.1 K for each breakpoint. The resistors and the pnp units were not moved, and they account for the
rest of the 100-sample figures. The hot copy in the CTAT generator, which the third attempt did not
list, held the largest share of the hot spread, and the amplifier's load held more than its pair.

Two blocks were changed, adding 718 um2 of gate:

1. The load mirror of ``ea_input`` went from eight w=2 l=10 units a side to twelve w=2 l=15 units
   a side (400 um2 more). The W/L is kept, so the load's VGS still matches the driver of the second
   stage. Sixteen w=2 l=20 units a side were tried first and left the PG loop 57.2 deg at fast_hot
   (loop, schematic), because the larger gate lowers the pole at OUT1B, where the feed-forward
   capacitor already sits. The layout now draws the load in three rows of eight, ABBA in each row
   and mirrored from row to row, and the cell is 11,905 um2 (12,827 um2 before).
2. The hot copy in ``ctat_gen`` went from nine single units to 20 strings of two units (310 um2
   more). The strings carry 0.194 to 0.199 of I_CTAT over the corners (``ctat_gen_dc``), so they
   put the hot breakpoint at 61.6 C with the old hot PTAT copy, and 18 strings put it at 38.5 C.
   The hot PTAT copy units went from w=1.165 to w=1.217 (8 um2 more), which brings it back to
   54.16 C.

========================================  ======================  =====================  ===========
Figure                                    Before                  After                  Run
========================================  ======================  =====================  ===========
breakpoint sigma, 100 samples, cold, hot  3.43, 3.25 K            2.93, 2.53 K           make spread
breakpoint mean, 100 samples, cold, hot   -5.08, 53.80 C          -4.51, 54.13 C         make spread
breakpoints at tt, cold, hot              -4.75, 54.12 C          -4.77, 54.16 C         breakpoints
breakpoints at slow_cold                  -4.49, 56.05 C          -4.50, 56.14 C         breakpoints
breakpoints at fast_hot                   -4.71, 52.40 C          -4.74, 52.54 C         breakpoints
hot segment full scale, 105 C, tt         7.815 mV                8.428 mV               breakpoints
``ea_input`` offset sigma, 100 samples    0.619 mV                0.445 mV               offset, tt
PG loop margin, tt, slow_cold, fast_hot   78.1, 82.8, 73.3 deg    70.9, 76.1, 65.4 deg   loop
CTAT loop margin, same corners            67.7, 63.6, 71.4 deg    65.2, 61.0, 69.4 deg   loop
TC after trim, same corners (ppm/C)       2.94, 3.68, 3.68        2.90, 3.69, 3.11       trim
noise, 10 Hz to 100 kHz, same corners     113.3, 104.9, 121.4 uV  108.1, 99.8, 116.1 uV  noise
amplifier's share of that noise at tt     38.5 %                  32.4 %                 noise
supply current at tt                      47.03 uA                47.05 uA               run, tt
========================================  ======================  =====================  ===========

The offset row comes from ``signoff sim signoff/ea_input.toml offset --samples 100`` on the
extracted cell. Before the change the offset sigma was above its budget of 0.6 mV, which the
20-sample row's window of -1.48 to +1.36 mV (about 0.47 mV) did not show. The Before column is the
circuit of commit bf267e4 in each run. After the change ``signoff run signoff/ea_input.toml`` ends
SIGNOFF PASS, with the offset's mean plus and minus three sigma at -1.215 and +1.793 mV over its 20
samples. ``op_check`` passes at slow_cold, at fast_hot and at fast_hot with 3.0 V and -5 C, where
the least margin of the devices it judges is 219.9, 201.5 and 274.4 mV. The psrr, supply_order,
slope_steps, startup and startup_held rows are met at all three corners (``signoff sim`` of each
bench). This was one recorded attempt, and since both sigmas ended below 3.0 K no more area was
spent. The bank's B copy is the next share in line. Its gate would sit on PG, whose pole bears on
the PG loop's margin, and it was not tried. Keep in mind that the CTAT loop is left with 61.0 deg at
slow_cold, so more gate on pct needs that loop checked again.

The output filter and the start-up changes below came after this and drew every sample afresh.
On the circuit of commit 9d3da37 ``make spread`` gave 2.96 K (cold) and 2.75 K (hot) over the 100
samples, with means of -4.50 and 54.39 C (make spread on that commit), and the 20-sample rows of
its clean-clone run read 2.06 and 2.07 K. The untrimmed Vref over the 20 samples at the reset codes
has a sigma of 5.7 mV in that run, against 7.9 mV in the run of commit 1d2b2df.

The trim rows are the search without mismatch. It now picks hot code 6 at tt where it picked 7,
because the hot segment's full scale rose by 8 %, and the register's reset codes are left at slope
5, cold 5 and hot 7. At slow_cold the trim deck's first operating point at 27 C now fails source
stepping, and the search sweeps from 0 C instead, which takes it from 195 s to 826 s. An ``op`` of
that deck at the reset codes, run in ngspice outside ``signoff``, converges directly with the old
load and needs true gmin stepping with the new one. At tt the breakpoints bench needed that retry on
4 of the 100 samples, against 3 before. In ``pwl_segment_core`` the operating point at 105 C failed
every stepping method after the change and the transient point stopped at Vref = 1.158 V, so that
bench now includes the core guess (``benches/nodeset_core.spice``) as well and passes at -40, 27 and
105 C.

**CTAT generator headroom.** The larger cold copy raised the drop across the CTAT generator's
pass devices, and a fifth ``res_high_po`` bias unit of w=1 l=210 was added to its cascode bias
string for headroom at the crossings. With it ``ctat_gen_dc`` keeps at least 193 mV of margin on
every device at the four crossings (``make crossings``, run in the work folder of this change).
Its supply current there is 6.59 uA against that block bench's own bar of 6.5 uA at slow_cold
with the passives low; the bar is left as it is and the miss is recorded here.
``pwl_segment_dc`` passes at all four crossings.

**Operating-point benches.** ``op_check`` and ``pwl_segment_core`` include the trim deck's
operating-point guess (``benches/nodeset.spice``), as the trim and supply-order benches do. With it
``op_check`` reads Vref = 1.228 V at fast_hot with the passives high and
``pwl_segment_core`` 1.2237 V at tt (``signoff sim benches/blocks/blocks.toml``, this change).

**Code pins without VDDD (C4).** With VDD up and VDDD at 0 the level shifters' latches kept
whatever state the power-up left, Vref read 1.5 % high after a transient ramp and 1.2152 V at a DC
operating point, and at partial VDDD the shifters drew up to 32 uA more. A new leaf,
``vddd_detect``, pulls its output ABSENT up from VDD through four 0.42/20 PMOS in series (about
0.4 uA) and down through an NMOS whose gate is VDDD. Every ``level_shift`` has an NMOS on OUT gated
by ABSENT, so without VDDD every shifter holds code 0 (OUTB high, every slope switch closed, every
segment leg off), and that state does not depend on the history. The hold PMOS of each shifter are
now two 0.42/20 devices in series, so a pull-down that fights them at partial VDDD draws under
1 uA.

=====================================================  =========  =========  =========
supply_order                                           tt         slow_cold  fast_hot
=====================================================  =========  =========  =========
Vref with VDDD at 0 after the VDD ramp                 1.2149 V   1.2152 V   1.2085 V
difference from the DC point with VDDD at 0            0.000 mV   0.002 mV   0.004 mV
difference after VDDD came up and was removed          0 mV       0 mV       0 mV
peak supply current while VDDD ramps in over 500 us    59.9 uA    47.1 uA    65.8 uA
=====================================================  =========  =========  =========

These figures are from the supply_order bench before the amplifier was replaced; the whole run's
figures are in the README. A bench's B source with a brace expression and a node voltage, such as
``v = {expr}*v(vddd)``, gave 5 V in place of the code bit, so the bench computes each bit in a
``.param`` first.

**Error amplifier (C5).** The first amplifier's second stage sank a diode reference leg on PG, so
it had current gain only and the loop gain was 38 dB. PG is now driven by a voltage-gain NMOS stage
(2 x w=5.8 l=4, 10 uA) with a current-source load of 20 PMOS units, a 4 pF Miller capacitor and a
37 kohm nulling resistor of seven ``r_ratio`` units. The load is mirrored from ``mirror_bank``'s
bias diode (a new port NBIAS) through a PMOS diode, so the driver stays at the load mirror's
current density at every temperature, and OUT1 rests within 8 mV of OUT1B. PG is no longer a diode
node, so above the dominant pole it follows the first stage's VSS-referred output, and PSRR at
1 kHz now rests on the loop gain at 1 kHz (56 to 59 dB). These attempts were recorded on the way
(loop, tt unless stated):

1. The old load mirror (8 x w=8 l=20 a side), load on the cascode line PC, 2 pF and 16 kohm: DC
   gain 94.5 dB, margin -1 deg at 1.4 MHz. With 4 pF, 42 deg at 858 kHz. The load mirror's
   1,280 um2 a side put a pole at OUT1B near the crossover.
2. A load of 8 x w=2 l=20 a side (offset sigma 0.39 mV) with a driver at its density: 36 to
   41 deg, because at gm/ID 5 the driver's gm halves.
3. A load of 8 x w=2 l=10 a side, driver w=6 l=4, 4 pF and 37 kohm, load on PC: 70.9, 80.0 and
   62.1 deg and 91.3, 93.6 and 78.0 dB at tt, slow_cold and fast_hot, but ``op_check`` failed at
   fast_hot, where PC sits 2.3 V below VDD and left the load 106 mV over its Vdsat.
4. A load biased from a copy of OUT1B: 58.3 deg at fast_hot. That path carries the differential
   signal past the Miller capacitor.
5. The final design, with the load on NBIAS through a PMOS diode: DC loop gain 87.6, 89.7 and
   83.7 dB and PG loop margin 68.8, 65.7 and 70.7 deg at tt, slow_cold and fast_hot.

The loop bench did not fold its phase into +-180 deg, so a planted fault first read 285.6 deg,
which is -74.4 deg. Both margins are now folded.

**Loop bench a copy of the top (C6).** ``analog/sapflat.spice`` now defines ``sapflat_loops``, which
holds every block and brings out the amplifier's output and PG, and ctat_gen's SENSE and RC, as
port pairs. ``sapflat`` is one instance of it with each pair on one net. The loop bench
instantiates ``sapflat_loops`` with its probes between the pairs, and the start-up bench that holds
PG uses it too. The code pins and the next stage are in ``benches/pins.spice``, which the fixture
and the loop bench share. Inner probes are ``xdut.xloops...`` in the benches that use ``sapflat``.

**Start-up (C7).** With the new amplifier, a 10 us or even a 1 ms VDD ramp starts the core with the
start-up circuit removed, because the Miller capacitor holds PG near VSS while VDD rises. The
zero-current state is still stable: with PG held at VDD until 20 us and then let go, a core without
start-up stays at 0.04 V. A new bench, ``startup_held``, starts the whole circuit that way at 3.0 V,
both temperature ends, and its own row holds the error 100 us after the release to 1 %. Its first
run found a false operating point with the start-up in place: at -40 C the core settled at
Vref = 0.98 V and 20 uA with the kick half on, because the two-device pull-up held the detector off
at a copy current of about 0.2 uA. The pull-up is now three 0.5/20 PMOS in series, and the held
start settles within 0.0003 % at every corner and both ends. During a 1 ms ramp at slow_cold
(``startup_slow``) the kick still fires 50 times, the last at VDD = 1.80 V, against 69 times up to
1.97 V before. Nothing happens inside the 3.0 to 3.6 V range, so the behaviour below 2 V is recorded
here rather than changed.

**Integrated noise (C8).** The noise bench now prints each block's share of the output noise power
from 10 Hz to 100 kHz and the noise of the pnp array alone. At tt with the drawn core (noise, tt,
first amplifier) the error amplifier took 45 % (its NMOS load 30 %), the pnp array 44 % (Q1 28 %,
the eight Q2 units 16 %), ``r_ratio`` 7 % (R1 6 %) and the mirrors 4 %. The array alone gives
79 uVrms, above the 60 uVrms stretch. Its 1/f noise comes from the base currents of Q1 and the Q2
units at 5 uA. The next subsection gives the reason for the miss and the attempts to close it.

**Integrated-noise stretch.** Before the output filter below, the stretch row read 113.3 uVrms at tt against 60 uVrms. The
specification fixes the 1:8 pair and its array of ``pnp_05v5_W3p40L3p40`` units, but not their
current, so the miss comes from the 5 uA core that was chosen. With the kit's AF of 1.30 the pnp's
1/f voltage noise scales as I^-0.35. The amplifier's input noise reaches Vref through the same gain
as the pnp pair's dVBE noise, so more core current lowers the array's part only. The noise bench's share
figures at tt give the pnp array 48.8 % of the power from 10 Hz to 100 kHz, the error amplifier
38.5 %, ``r_ratio`` 7.7 % and ``mirror_bank`` 5.0 % (``signoff sim signoff/sapflat.toml noise
--corner tt``, drawn leaves). The integrated contributions of the same bench on the schematic split
this further into Q1 30.7 %, the eight Q2 units 17.8 %, the amplifier's NMOS load mirror 28.4 % (its
1/f noise 15.6 % and its channel noise 12.8 %), the amplifier's PMOS pair 10.1 % and R1 7.0 %
(``signoff sim signoff/sapflat.toml noise --corner tt --schematic``). About 43 % of the power lies
above 10 kHz, where the 30 pF on VREF and R_out put a pole near 50 kHz.

The bench also prints the noise from 0.1 to 10 Hz, the band that you read first on a reference,
as rms and as 6.6 times rms for peak-to-peak. It is 61.5 uVrms (406 uVpp) at tt, 60.2 uVrms
(397 uVpp) at slow_cold and 61.9 uVrms (409 uVpp) at fast_hot (``signoff sim signoff/sapflat.toml
noise --corner tt,slow_cold,fast_hot``). An output filter does not reach this band, and only the
core current and the amplifier's 1/f noise move it.

Three changes were tried, alone and together. Each was run with the noise, run, startup, psrr and
loop benches at tt on the schematic, as was the baseline, so that the drawn leaves do not stand in
the way of the comparison (``signoff sim signoff/sapflat.toml noise run startup psrr loop --corner
tt --schematic``, once for each attempt). Attempt (c) is in the design, for the reasons given
after the tables; (a) and (b) are not.

* Attempt (a) runs Q1 and Q2 at 10 uA. R1 is one unit instead of two, and each core branch of
  ``mirror_bank`` has a second unit. The output copy stays at 5 uA, so R_out, Q3 and the output
  pole do not move and the supply current grows by 10 uA rather than by 20 uA. The higher V(A)
  moved both breakpoints up by 4 to 6 K. R_c is therefore 68 units and the hot copy units w=1.18,
  which puts the breakpoints at -4.25 and 53.92 C (breakpoints, tt, schematic). The trim then
  reached 2.85 ppm/C at slope code 1 instead of 5 (trim, tt, schematic), so the fixed part of R_out
  would need about 0.3 of a unit less to bring the code back to the middle of its range.
* Attempt (b) makes the amplifier's load mirror quieter. Eight units of w=4 l=20 a side keep the
  W/L and so the balance with the second stage's driver on four times the gate area, which cuts
  the load's 1/f power fourfold but leaves its channel noise. Degenerating the w=2 l=10 load with
  eight ``r_ratio`` units a side (43 kohm, 0.21 V), with four units under the driver to keep OUT1
  at OUT1B, removes more of both. Without the driver's resistors Vref rose by 10 mV and the start-up
  at 105 C settled at 2.68 V and 307 uA.
* Attempt (c) places 1 Mohm of ``res_high_po`` (20 units of w=0.35 l=50) between the core's output
  and VREF, into the 30 pF, for a pole near 4.9 kHz. An NMOS across the resistor shorts it while
  the core starts. The start-up circuit holds that switch on through an inverter for 20 to 40 us
  after its detector releases the kick, while a PG copy of 1/160 of a core unit charges 0.8 pF of
  MIM. The kick empties the timer whenever the core is dead, and a pull-down on the timer from an
  enable pin would fire the bypass again. Alone it leaves the trim as it was, 2.94 ppm/C at the
  typical codes in 80 s (trim, tt, schematic, with the core's guess described below).

==================================  ==========  =========  ============  ======  ============  =======  ==========
Attempt (tt, schematic)             uVrms,      nV/rtHz    0.1-10 Hz     uA      start-up      PSRR     margins,
                                    10 Hz to    at         uVrms         (run)   error %,      1 kHz,   PG and
                                    100 kHz     100 kHz    (uVpp)                -40, 105 C    dB       CTAT, deg
==================================  ==========  =========  ============  ======  ============  =======  ==========
baseline                            113.3       136.8      61.5 (406)    47.0    0.0013,       73.5     78.8, 69.7
                                                                                 0.0002
(a) core at 10 uA                   98.9        124.5      50.6 (334)    57.6    0.0003,       73.4     75.5, 69.2
                                                                                 0.0001
(b) load w=4 l=20                   107.0       137.9      58.2 (384)    47.0    0.0001,       73.8     65.1, 69.7
                                                                                 0.0002
(b) load degenerated                101.1       139.6      57.6 (380)    47.0    0.0001,       68.0     76.3, 69.7
                                                                                 0.0001
(c) filter at 4.9 kHz               79.7        15.2       61.5 (406)    47.0    0.020,        73.7     78.6, 69.7
                                                                                 0.032
(a) and (c)                         68.0        14.0       50.6 (334)    57.6    0.034,        73.7     75.3, 69.2
                                                                                 0.035
(a), (b) w=4 l=20 and (c)           60.5        14.1       46.4 (306)    57.5    0.035,        73.9     61.7, 69.2
                                                                                 0.033
(a), (b) degenerated and (c)        57.8        14.0       45.7 (301)    57.5    0.035,        68.2     70.7, 69.2
                                                                                 0.033
(a) at 12.5 uA, (b) w=4 l=20, (c)   57.2        13.8       43.3 (286)    62.8    0.034,        73.8     60.4, 69.0
                                                                                 0.035
the same with 40 pF on VREF         54.8        10.6       43.3 (286)    62.8    0.13, 0.26    73.9     60.4, 69.0
==================================  ==========  =========  ============  ======  ============  =======  ==========

With the degenerated load the PSRR bench's operating point at 105 C settled at Vref = 2.43 V, alone
and in combination, so its 105 C case gave no figure. In combination the point at 27 C needed the
guess on the amplifier's first stage moved from 1.06 to 1.38 V, where that node now rests, and the
68.2 dB is from that guess. With the core at 12.5 uA and the filter, the first operating point
failed every stepping method until the core's output, which sits behind the filter, had a guess
of its own in ``benches/nodeset.spice`` and the loop bench.

Only the combinations reach 60 uVrms at tt. With the core at 12.5 uA (R1 of 0.8 unit, R_c of 68.5
units, breakpoints at -4.54 and 54.04 C) the stretch reads 53.3 uVrms at slow_cold and 61.1 uVrms at
fast_hot, the PG loop keeps 53.5 deg at fast_hot, and the held start-up settles within 0.036 %
(noise, startup and loop at each corner and startup_held at tt, on the schematic). Its trim at tt reached
2.64 ppm/C at slope code 0, the end of the range, and took 898 s, because every sweep needed true
gmin stepping. With 40 pF on VREF (28,950 um2 of MIM in all) the stretch reads 54.8, 51.2 and
58.4 uVrms at tt, slow_cold and fast_hot, and the start-up error grows to 0.33 % at slow_cold and
105 C, which the 42 us of the filter leaves after the bypass opens. Every one of these combinations
needs the load mirror of attempt (b), and the fixed part of R_out re-centred for the trim.

=============================  =========  ========  ==========
Attempt                        gate um2   resistor  MIM um2
                                          um2
=============================  =========  ========  ==========
(a) core at 10 uA              +562       0         0
(a) core at 12.5 uA            +842       +186      0
(b) load w=4 l=20              +960       0         0
(b) load degenerated           0          +621      0
(c) filter and bypass          +33        +350      +400
40 pF on VREF                  0          0         +5,000
=============================  =========  ========  ==========

Gate and resistor areas are the drawn W times L of the devices added, and MIM is the capacitor's
own area against the 30,000 um2 budget, of which 23,550 um2 was used before the filter.

The design keeps attempt (c) alone. It holds every row at every corner, costs no supply current
and 400 um2 of MIM (23,950 um2 in all), and leaves the trim where it was. Attempt (a) would add
10 uA and moves the slope code to 1, near the end of its range, and every combination that reaches
60 uVrms also needs a load mirror that costs the PG loop its margin at fast_hot, so none of them
was taken. With the filter, the load mirror of the breakpoint-spread change above and the weaker
start-up kick below, the stretch reads 74.9, 71.1 and 78.5 uVrms at tt, slow_cold and fast_hot,
and the noise from 0.1 to 10 Hz 59.0, 57.8 and 59.3 uVrms (389, 381 and 391 uVpp) (``signoff sim
signoff/sapflat.toml noise --corner tt,slow_cold,fast_hot``, on the merged circuit). The pnp array
now takes 76 % of the power at tt, about 65 uVrms on its own. The conclusion drawn from this at
the time, that only more core current could close the stretch, was wrong, and the row is met by
the fourth attempt described under the review of the supply-rejection and noise landing below.
Every attempt here kept the filter's pole at 4.9 kHz or above, and 65 uVrms for the array alone
holds only at that pole.

The filter of attempt (c) raised VREF's output resistance from R_out, about 100 kohm, to about
1.2 Mohm. The fourth attempt raises it to about 16 Mohm.

**pnp mismatch (R9).** The plan expected the kit's pnp mismatch to be zero in ngspice. The models
that ``signoff`` loads (``libs.tech/combined``) do draw it: each ``pnp_05v5_W3p40L3p40`` instance
takes its own ``AGAUSS`` sample of IS with a sigma of 0.13 x 1.662 % (0.216 %), and XTI is scaled
by the same sample, so it moves by 0.011 a sigma. A probe of two units at 5 uA gave a VBE
difference of sigma 108 uV over 20 samples at tt, against 79 uV from 0.216 % a unit (a 20-sample
sigma is good to about 16 %). The trim bench therefore adds no draw of its own, since that would
count the pnp mismatch twice. XTI is set by the bandgap of silicon and the temperature dependence
of the base's diffusivity, which neighbouring units of one array share, so no separate per-unit
XTI draw is made and the kit's coupling of XTI to the IS sample is kept as it is.

**Generated CTAT generator.** ``analog/ctat_gen.spice`` is now written by ``analog/ctat_gen.py``.
Its diode leg is 12 units of w=1 l=10, which have the W/L of the 48 pass units on a quarter of
their gate, and its compensation capacitor is 7 pF, which keeps the crossover well below the pole
that the larger input pair's gate makes with R_c at SENSE. The CTAT loop keeps 65.4, 69.0 and
72.3 deg at slow_cold, tt and fast_hot (loop), against 54.8 deg at slow_cold with 5 pF. After the
cold copy grew for the breakpoint spread (above), the CTAT loop's margin at slow_cold fell to
57.1 deg, under the aim of 60 deg; the capacitor is now 50 x 90 um, 9 pF, and the
margin there is 63.6 deg (``signoff sim signoff/sapflat.toml loop --corner slow_cold``, before and
after).

Crossings
---------

``make crossings`` runs each block's shortest bench outside sign-off at slow_cold, at fast_hot
with VDD at 3.0 V, and at two corners of ``benches/blocks/blocks.toml`` whose passives sit at the
opposite extreme from the transistors (ss, 3.0 V, -40 C with low resistors and capacitors; ff,
3.0 V, 105 C with high ones). It keeps every run in ``build/crossings.txt``. The run of this
change gave:

=========================  ===========================================================================
Bench                      Result at the four crossings
=========================  ===========================================================================
run                        Vref 1.2231 to 1.2248 V, 35.3 to 62.5 uA
startup                    error below 0.0002 % at -40 C at every crossing
supply_order               Vref without VDDD 1.2078 to 1.2146 V, no history difference above 0.001 mV,
                           peak current while VDDD ramps 40.7 to 65.7 uA (three crossings run)
dvbe, ratio                1.0132 to 1.0173, and 9.5357 at every crossing (schematic)
level_shift_dc             every check passes
ctat_gen_dc                V(A) - V(RC) within 0.51 mV, but the pass and cold copy units keep only
                           137 and 142 mV of VDS - Vdsat at ff, 105 C, 3.0 V (bench bar 150 mV)
slope_trim_dc              off-switch leakage 1.02e-4 of 5 uA at ff, 105 C (bench bar 1e-4)
pwl_segment_dc             not run: the bench still probed the single bottom devices, which are now
                           composites; its probes were mended after the run and it was not run again
=========================  ===========================================================================

The two ``ctat_gen_dc`` margins are misses of this change, because the pass and copy units went
to w=0.5 l=20 for matching and now run at four times the current density. ``op_check`` at fast_hot
itself (3.6 V) finds the cold copy unit at 129 mV too. They are listed on the pending list as
``crossing_ctat_margin``; a larger drop on the cascode bias resistors is the intended mend. The circuit still works there: V(A) - V(RC) stays within
its 1 mV bar and the whole circuit's run and start-up pass at the same crossing.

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
The outer Q2 rows have 2.6 um tracks, and a 6 um spine over the west column of dummies joins the
three rows and leaves at the north edge as QB. A leaves at the east edge on a 5.9 um route that
fills the space between the QB tracks, and Q3E at the south edge.

.. image:: ea_input_layout.png
   :width: 480

``ea_input`` places the input pair in two rows of twelve units between dummies, ABBA in one row and
BAAB in the other, so both sides have their centroid at the array's centre. A 2.8 um metal 2 TAIL
rail runs along the middle of each pair row, and every unit's guard ring, joined to its source on
metal 1, widens into a foot with its own via array under the rail. The load mirror sits below the
pair in the same pattern, two rows of twelve between dummies, with the lower row flipped so that
both rows face one 3.19 um VSS rail between them. TAIL is labelled on the guard strap at the centre
of the pair rows, which also joins their two rails, and VSS at the centre of the load rail. Gates
and drains drop to metal 2 tracks along each row, OUT1B leaves on a spine west of the array and
OUT1 on its mirror image east of it, and in the load rows the track nearest the rail is OUT1B in one
row and OUT1 in the other. LVS drops the dummies, whose terminals are tied together.

``r_ratio`` holds the 150 units of ``analog/r_ratio.spice`` in two rows, each one Magic
``res_high_po_1p41`` array of 80 stripes at a 1.89 um pitch inside its own guard ring, placed a
letter a column from ``RATIO_PLACEMENT``. The trim groups sit side by side as a serpentine, segment 3
in the upper row and segments 2 to 0 below it, so that neighbouring groups share one head strap of
metal 1 under metal 2; the two halves meet on a metal 1 bar across the middle channel at TAP3, and
each tap is labelled on its strap where its groups meet. R1's two units sit in opposite rows 27.5
columns either side of the centre, joined by a metal 3 bridge, with B and QB labelled on their own
heads. The fixed part of R_out and R_c are series strings of neighbouring units strapped head to head,
in runs spread over both rows and joined by 0.8 um metal 2 tracks in the channels; the one link of
R_out that changes channel climbs a spine west of the rows. The stripes at the row ends are dummies
with both heads on the guard ring and VSS, so LVS drops them.

.. image:: r_ratio_layout.png
   :width: 480

Each leaf's own configuration extracts wire resistance (``parasitics = "rc"``), because its benches
are short and the straps set the ratios; the whole-circuit configuration extracts capacitance only.
Each also runs the centroid bench, ``python3 -m sapflat.centroid``, which reads the leaf's GDS,
traces its nets from the port labels through the contacts and vias, finds every gate, resistor body
and pnp emitter, and prints the distance between the centroids of the two sides of each matched
group: Q1 against Q2, the pair's INP and INM sides, the load's OUT1B and OUT1 sides (gate or emitter
area as weight), and R1 against R_out and against R_c. A resistor unit is weighted by its share of
its group's resistance, found by solving the group's network between its two ends, so a unit of a
group of seven parallel units counts 1/49 of a series unit. The bench fails when the device count
of any kind or of any group side differs from the extracted netlist's, and its own row holds the
largest distance to 1 um. ``tests/test_centroid.py`` checks known answers on small drawn cells,
both orders, and a missing, garbled or wrongly labelled GDS.

======================================  ==================================================  ==========
Figure                                  Value                                               Run
======================================  ==================================================  ==========
q_array dVBE over VT ln 8, extracted    1.0171 (tt), 1.0164 (slow_cold), 1.0186 (fast_hot)  dvbe
q_array A and QB routes, extracted      24.9 ohm and 3.5 ohm                                pex
q_array centroid, Q1 against Q2         0.000 um                                            centroid
q_array area                            1369 um2                                            lvs
ea_input offset, 3 sigma of 20 samples  -1.67 to +1.78 mV (tt)                              offset
ea_input centroids, pair and load       0.000 and 0.000 um                                  centroid
ea_input source drops, extracted        TAIL 0.084 to 0.090 mV, VSS 0.038 to 0.050 mV       pex
ea_input area                           15156 um2                                           lvs
r_ratio R_out over R1, extracted        9.5433 (tt), 9.5427 (slow_cold), 9.5442 (fast_hot)  ratio
r_ratio R1, extracted                   10.735 kohm, 10.698 in the schematic (tt)           ratio
r_ratio worst trim segment error        0.066, 0.060 and 0.073 % (tt, slow_cold, fast_hot)  ratio
r_ratio centroids, R1 against R_out     0.060 um, and 0.234 um against R_c                  centroid
r_ratio area                            9564 um2 (153.7 um x 62.2 um)                       lvs
======================================  ==================================================  ==========

The runs are ``signoff run signoff/q_array.toml``, ``signoff/ea_input.toml`` and
``signoff/r_ratio.toml`` of the clean-clone run that the README names, each extracted with wire
resistance. The source drops and route resistances come from a node analysis of the extracted
netlists with the bench currents (0.417 uA into each input-stage unit, 5 uA into A and into QB),
run once while the cells were redrawn and not committed. The three cells pass DRC in the kit's
KLayout deck and in Magic's full rules and match their schematics in LVS. The fault
``tests/faults/q2_strap.patch`` leaves the emitter strap of the Q2 unit east of Q1 out, and the
q_array LVS catches it. The fault ``tests/faults/pair_side_by_side.patch`` draws the input pair as
six INP units and then six INM units in both rows, which DRC, LVS and the offset row all pass, and
the centroid row reads 75.48 um (faults of ``signoff run signoff/ea_input.toml``).

``make wires`` runs the whole circuit with the three cells extracted with wire resistance, which
takes about 4 minutes for the run bench against 25 s with capacitance only. On 896de9b the slope
steps then read 0.199, 0.248 and 0.169 % against 0.090, 0.149 and 0.048 % with capacitance only
(slope_steps of ``benches/wires.toml`` and of ``signoff/sapflat.toml``, every corner), and R_out at
slope code 15 extracts at 102.45 kohm against 102.02 kohm at tt (+0.42 %, almost all of it the 18
to 19 ohm that each unit's own heads add). Vref at tt reads 1.22521 V against 1.22368 V with
capacitance only (run of both configurations, tt), so the wire resistance moves it up by 1.53 mV.
About 1.0 mV of that is the emitter contacts inside the kit's pnp cells: Q1's 24.9 ohm against
3.5 ohm for the eight Q2 units in parallel, 21 ohm at 5 uA, adds 0.1 mV to dVBE, which R_out/R1
multiplies. The rest is R_out/R1 as extracted (+0.08 %). Both raise the PTAT part of Vref by about
0.3 %, whose temperature slope the slope code takes up; the shift itself lies far inside Vref's
window.

Trim register
-------------

``rtl/sapflat_trim.sv`` runs on VDDD with sky130hd cells. A 12-bit shift register takes ``sdi`` MSB
first on each rising edge of ``clk``, and a shadow register copies it onto ``code[11:0]`` =
{SLOPE[3:0], COLD[3:0], HOT[3:0]} on the rising edge of ``load``. ``rst_n`` low resets both
asynchronously to the typical codes of ``benches/codes.spice``, 0x557 when this section was
written and 0x556 since the review of the supply-rejection and noise landing. The code pins therefore
move only at a strobe, and a host that never writes the register gets the typical codes.

========  =========  ============================================================
Port      Direction  Description
========  =========  ============================================================
clk       input      serial clock, 10 MHz or slower
rst_n     input      asynchronous reset, active low, to the typical codes
sdi       input      serial data, sampled on the rising edge of clk
load      input      strobe; its rising edge copies the shift register to code
code      output     12-bit code, driving the level shifters
========  =========  ============================================================

The register is checked by three command benches of ``signoff/sapflat.toml``, none of which
depends on an analog corner.

* ``logic_reset`` runs ``benches/logic/reset_tb.sv`` in Icarus. It holds ``rst_n`` low while
  ``clk``, ``sdi`` and ``load`` are unknown, toggling and floating, releases it, and counts the
  output bits that were ever x or z from the assertion of reset until before the first shift.
* ``logic_tb`` (``sapflat/logic_tb.py``) runs the register in ngspice through ``d_cosim`` with the
  Verilog-A model on its code pins, through 20 ns input edges, 10 ns output edges, 1 kohm and
  100 fF a pin. It shifts slope 3, cold 12, hot 9 and then slope 12, cold 3, hot 14, and reads
  Vref after reset, after each shift with ``load`` still low, while ``load`` is high and after it
  falls, at 27, -40 and 105 C. Each reading must lie within 50 uV of the model's own Vref at the
  expected code, from a DC run with the pins tied to VDDD or VSS. Every code that a fault would
  show instead (the previous code, a pair of fields exchanged, a field or the whole word in the
  reverse order) must sit at least 200 uV away at one of the temperatures, or the bench counts a
  failure, so the check holds for any model parameters. Its model card comes from
  ``model_card_file``, which the fit is to supply.
* ``flow`` (``sapflat/flow.py``) runs the stock OpenROAD-flow-scripts with ``flow/config.mk`` and
  ``flow/constraint.sdc`` in ``build/flow``, then times the final netlist and SPEF in OpenSTA with
  one corner's Liberty loaded at a time (``flow/sta.tcl``), because the flow's own reports mix the
  corners. The derate is read as the ratio of one cell arc's delay with the flow's written SDC and
  with the derate removed.

The SDC puts ``load`` half a period after ``clk``, which times the crossing from the shift
register into the shadow register with 50 ns of setup and hold margin. The host must keep that
spacing. The flow repairs hold at both corners with a 0.1 ns margin after the clock tree is built,
against the SDC read again on the propagated tree.

The whole-circuit run bench now loads the typical codes through the register
(``benches/fixture_register.spice``). VDDD rises by 1 us, ``rst_n`` is pulsed at 2 us, the codes
are shifted in from 4 us at 1 MHz and strobed at 17 us, and the dac bridges drive the code pins
through 1 kohm. ``benches/shift_load.spice`` is written by ``sapflat/register_stimulus.py`` from
the codes in ``benches/codes.spice``. The other benches keep the fixed sources of
``benches/pins.spice``. The figures below are those of the register's first landing, at the
reset word 0x557 of that time.

==================================  ==============================================  =================
Bench                               Figure                                          Result
==================================  ==============================================  =================
logic_reset                         output bits unknown after reset                 0
flow                                routing and antenna violations                  0
flow                                worst slack at the slow corner (hold)           0.5044 ns
flow                                worst slack at the fast corner (hold)           0.1649 ns
flow                                derate applied                                  5.00 %
run, tt                             Vref and supply current, code on the pins       1.2237 V, 47.09 uA, 0x557
run, slow_cold                      Vref and supply current, code on the pins       1.2245 V, 35.57 uA, 0x557
run, fast_hot                       Vref and supply current, code on the pins       1.2234 V, 63.04 uA, 0x557
logic_tb, model fitted at tt        failures                                        0
==================================  ==============================================  =================

The setup slacks are 28.34 ns (slow) and 29.23 ns (fast) against the 100 ns period. The flow took
62 to 67 s on two cores from RTL to the final GDS. The slow corner is
``sky130_fd_sc_hd__ss_100C_1v60`` and the fast one ``sky130_fd_sc_hd__ff_n40C_1v95``, both timed
with the one SPEF that the platform's extraction rules give. Before the model landed,
``logic_tb`` was run with ``--model`` pointing at a stand-in of the model's interface and at a
draft of ``model/sapflat.va`` with its default parameters. Both read 0 failures on the register as
it is, 6 on a copy whose shadow register loads on the falling edge of ``load``, 10 on a copy with
COLD and HOT exchanged and 15 on a copy that shifts LSB first. The bench now fits the model from
the model bench's block simulations at tt in its own run folder (``signoff sim
signoff/sapflat.toml logic_tb``, about 40 s), and reads 0 failures, and 6 on the ``latch_edge``
fault's patched copy.

Behavioural model
-----------------

``model/sapflat.va`` (module ``sapflat_model``) is a continuous-time Verilog-A model of the whole
reference for OpenVAF, with the pins of ``sapflat`` in the same order. It computes Vref from the
circuit's own equations:

* I_PTAT is dVBE over R1, with dVBE the fitted ratio times VT ln 8 plus a term that grows with the
  emitter current, less the error amplifier's offset.
* I_CTAT is V(A) over R_c, with V(A) the VBE of Q1 at its branch current plus the CTAT amplifier's
  offset.
* The output branch and every segment input are copies of these two currents, each with its own
  fitted ratio. Each segment injects its code's share of the rectified difference of its inputs.
* Vref = VBE3(I) + I R_out(code), with I the sum of the output copy and both segment currents, and
  R_out the fixed part plus each binary segment, or that segment in parallel with its switch.

Each pnp follows VBE = Vg0 - (Vg0 - VBE_r) T/T_r - eta VT ln(T/T_r) + n VT ln(I/I_r). Every
resistance, ratio and gain carries first and second temperature coefficients about 27 C, and both
offsets carry drifts in V/K and V/K^2. A code pin reads as a logic level against half of V(VDDD),
through a tanh 20 mV wide, and all codes read 0 while VDDD is below 0.9 V. EN, the last pin, reads
the same way: low with VDDD present sets Vref to 0 V, and with VDDD absent the model runs whatever
EN is, as the circuit does. The model bench sweeps the fitted model once more with EN low and
prints its largest Vref as ``disabled_vref_mv`` (own row ``model_disabled``, 0.1 mV). VREF is
driven through 1 ohm, so a load can hang on it.

The parameters come from ``sapflat/fit.py``, which works on arrays only. ``sapflat/model.py`` (the
``model`` bench) simulates the blocks at the corner from -40 to 105 C in 1 C steps and fits them:

=================================================  ==================================================
Block simulation                                   Parameters
=================================================  ==================================================
``q_array``, ``r_ratio`` and ``slope_trim``, 5 uA   Vg0, eta, VBE_r of Q3 and Q1, the dVBE ratio, R1,
into each emitter through R1 and R_out, slope       R_c, the fixed part of R_out, each slope segment
codes 0 and 15, R_c held at V(A)                    and each switch's on-resistance
the same at 6 uA                                    the emission coefficient n and the growth of dVBE
                                                    with current
the core (``q_array``, ``r_ratio``,                 both amplifier offsets and every copy ratio
``error_amp``, ``mirror_bank``, ``startup``,
``ctat_gen``) with both segments at code 0 as
the copies' loads and their outputs held at
1.224 V
``pwl_segment`` from ideal input currents, two      each segment's gain, input mirror ratio and code
input differences at code 15 and each bit alone     weights
=================================================  ==================================================

The fit never reads Vref of the whole circuit. The bench then compiles the model with OpenVAF,
sweeps it at slope codes 0, 7, 8 and 15 with both segments at 0, and at the typical slope code
with each segment at 0 and 15, and compares each sweep with the whole circuit's.

The IMINUS copy of a segment clips to its IPLUS copy beyond the breakpoint, so both inputs of a
segment are fitted only where the segment conducts (input difference above 2 nA). The fit fails if
the fitted model would then conduct where the circuit's copies clip. The core's sweep runs from
27 C down and from 27 C up, because at slow_cold its first point at -40 C failed every stepping
method and needed a transient operating point.

==============================================================  ==========
Attempt (model, tt)                                             err_mv
==============================================================  ==========
first cut: VT ln(I/I_r) for both pnp, a constant dVBE ratio     1.359
with a linear TC, copies loaded by fixed voltages
add the emission coefficient and the growth of dVBE with        0.248
current, from a second sweep of the array at 6 uA
tighten the array and resistor sweeps to reltol=1e-7, load the  0.137
copies with the segments, fit the offsets' drift and a
quadratic dVBE ratio
fit both inputs of each segment over its conducting range       0.068
==============================================================  ==========

At reltol=1e-4 two sweeps of the array differed by up to 15 uV from point to point, which
scattered the fitted growth of dVBE by 15 ohm. The segment deck stalls in every stepping method
below reltol=1e-4 and the core's below 1e-5, so those two keep 1e-4 and 1e-5. The whole circuit is
swept at the trim deck's reltol=1e-4, which limits the comparison to about 10 uV.

The largest gap of each code set, model minus transistors over -40 to 105 C, is below (mV, model
bench at each corner by ``signoff sim signoff/sapflat.toml model --corner C`` on this change, with
the three core cells extracted). err_mv is 0.0737 mV at tt, 0.0873 mV at slow_cold and 0.0898 mV
at fast_hot, against the specification's 0.5 mV and the aim of 0.2 mV. The attempts above were
made before the CTAT generator's and the cold copy's last change and read 0.068 mV there.

=========================  =======  =========  ========
Codes                      tt       slow_cold  fast_hot
=========================  =======  =========  ========
slope 0, segments 0        -0.0497  -0.0823    -0.0366
slope 7, segments 0        -0.0517  -0.0862    -0.0372
slope 8, segments 0        -0.0509  -0.0850    -0.0350
slope 15, segments 0       -0.0520  -0.0873    -0.0333
slope 5, cold 0, hot 0     -0.0512  -0.0852    -0.0371
slope 5, cold 0, hot 15    -0.0737  -0.0851    -0.0898
slope 5, cold 15, hot 0    -0.0363  -0.0549    -0.0371
slope 5, cold 15, hot 15   -0.0737  -0.0787    -0.0898
=========================  =======  =========  ========

With the segments off, the gap stays between -46 and +5 uV from -20 to 105 C at every corner. Its
largest value is at -40 C at tt and slow_cold (-52 and -87 uV), and at 105 C at fast_hot
(-37 uV). With the hot segment at 15 the largest gap sits at 52 to 56 C, at and just above its
breakpoint, where the circuit's rectifier turns on more softly than the model's.

The fault ``tests/faults/hot_inputs_exchanged.patch`` exchanges the hot segment's PTAT and CTAT
inputs in ``analog/sapflat.spice``. The blocks and so the model are unchanged, while the circuit's
hot segment now injects at the cold end, and the bench reads 15.15 mV at tt (``signoff sim`` of
the model bench on a patched copy).

``python3 -m sapflat.model codes FOLDER`` sweeps the compiled model of a model bench run in FOLDER
over all 4096 codes in one ngspice session, in about 6 s. It writes ``code_space.txt`` there, one
row a code (code, slope, cold and hot code, box TC over -40 to 105 C in ppm/C, Vref at 27 C), and
prints the best TC and its code. ``make model`` runs the bench at tt and then this sweep. At tt
the best code is 1367 (slope 5, cold 5, hot 7, the reset value of that time) at 3.03 ppm/C (``python3 -m
sapflat.model codes`` on the tt model run above).

Repairs after the review of the drawn core
------------------------------------------

**Supply rejection (D1).** Above the error amplifier's first pole the Miller capacitor ties PG to
OUT1, and the load mirror held OUT1 to VSS, so supply ripple reached every mirror's VSG and only the
loop gain removed it. PSRR at 1 kHz read 49.09 dB at tt, which is the loop gain at 1 kHz, 57.55 dB, less the
8.5 dB gain from a mirror's VSG to Vref (psrr and loop, tt, before the change). A 4 pF MIM
capacitor, the Miller capacitor's size, now runs from VDD to OUT1B. The load mirror copies its
ripple current into OUT1, where it charges the Miller capacitor by the same amount, so PG follows
VDD. PSRR at 1 kHz then reads 73.5 dB at tt and 73.0 and 73.9 dB at slow_cold and fast_hot, and
with both segments at code 14 at -40 and 105 C at least 69.4 dB (psrr, every corner, before the
filter and the spread change). The feed-forward capacitor also moved the PG loop's crossover from
1.94 MHz to 0.60 to 0.72 MHz, with its margin 78.1, 82.8 and 73.3 deg. The own rows
``psrr_rejection`` and ``psrr_segments_full`` hold both cases to 60 dB at every corner. The fault
``forward_wrong_node`` ties the capacitor to OUT1, where its current has the wrong sign, and reads
43.2 dB at tt (psrr, tt, on the patched copy).

**Gain margin (D2).** The loop bench now finds where each loop's phase reaches -180 deg and prints
the gain there as ``gm_pg_db`` and ``gm_ctat_db``, and the smaller as ``gm_db``. With the
feed-forward capacitor the PG loop keeps 14.6, 13.6 and 15.1 dB and the CTAT loop 16.8, 14.9 and
18.8 dB at tt, slow_cold and fast_hot (loop, every corner, before the spread change). The own row
``loop_gain_margin`` holds it to 10 dB.

**Start-up with the feed-forward capacitor.** The run bench at slow_cold then read Vref = 0.93 V
and 16 uA. Through the capacitor PG follows VDD up the ramp, so the core no longer starts by itself
and the kick alone starts it. The kick of w=1 l=2 pulled PG so far that the core overshot when the
detector let it go, the loop turned the core off again, and the kick kept firing about every
0.5 us to 1.5 ms with Vref near 0.925 V (run bench lengthened to 1.5 ms, slow_cold). The startup
bench, whose ramp starts at 0 s, had passed. A kick four times as long (w=1 l=8) pulls PG
gently enough, and the run bench settles at every corner, as does the startup bench and the held
start-up (run, startup, startup_held, every corner). A stronger kick (w=4 l=2) or a detector that
lets go later (copy w=1) failed at tt as well. At the crossings of the ranges the run, startup and
supply-order benches pass with this kick: Vref 1.2235 to 1.2247 V, start-up error at most 0.074 %
(fast_hot with the passives high, 105 C) and the supply-order differences at most 0.07 mV
(``signoff sim benches/blocks/blocks.toml run startup supply_order`` at slow_cold, at both passive
crossings and at fast_hot with 3.0 V, all blocks on their schematics). The other benches of ``make
crossings`` were not run again for this change; the first of them, ``ctat_gen_dc``, again read
6.58 uA against its own 6.5 uA bar at slow_cold with the passives low, as recorded above.

**Operating points.** The filter and the load mirror of this change left several benches without
a direct operating point. The trim sweeps' first point at 27 C needed true gmin stepping at
slow_cold and fast_hot at every sweep, about 15 s each, which took the fast_hot trim past 20
minutes. Moving one node guess at a time showed that a guess on the CTAT amplifier's tail, IOTA,
was enough at fast_hot for an ``op`` but not for a sweep's first point. The nodes that matter sit
within 35 mV of one value at 27 C at every corner (A and B 0.722 V, QB 0.667 V, the amplifier's
tail 1.80 to 1.87 V, IOTA 1.98 to 2.03 V), so ``benches/nodeset.spice`` now guesses IOTA, the
core's output behind the filter and the start-up timer, and ``benches/nodeset_start.spice`` adds
the 27 C guesses to the trim deck's first version. The trims at the three corners then took 48
sweeps each without a retry, in 95 to 163 s (trim, every corner, three in parallel). The AC
benches start at -40 and 105 C as well, where those guesses are wrong. The PSRR bench's point at
tt failed every method with both guess files and at tt and 105 C with the short one alone; it now
gives every node 100 Tohm to ground, as the trim deck's last version does, and every case at the
three corners and both temperature ends reaches its point directly, with PSRR moved by under
0.01 dB.

**Transient operating points (D12).** When Newton, gmin and source stepping all fail, ngspice takes
a 10 us pseudo-transient as the operating point and does not check that it settled, and such a
point could land inside the AC benches' window. ``sapflat/op_log.py`` reads a bench's log and
fails on ngspice's note that the transient was started. It runs after the psrr, loop and
supply_order decks as their ``post``, and the noise bench's own post calls it first;
``tests/test_op_log.py`` and ``tests/test_noise_bench.py`` hold a log with that note, which must
fail.

**Trim sweeps (D8).** The search took 49 sweeps, because it revisited the slope code on both sides
with the segments in. It now tries one neighbour, below the chosen code where the trimmed curve
still rises with temperature and above it where it falls, so it keeps to 48. On the synthetic
curves of ``tests/test_search.py`` it still matches the exhaustive search, and at tt it chose the
same codes (trim, tt). The trim bench sweeps once more at the reset codes for the untrimmed
figures, outside the search's count.

**Model at a mismatch seed (D9).** The model's block decks draw other mismatch than the whole
circuit at the same seed, so a model fitted at a seed does not describe that sample. The fit now
refuses a seed with a message that says so, before any simulation (``tests/test_model.py``).

**Inrush and late VDDD (D10).** The run bench prints the peak supply current during its VDD ramp
(``inrush_peak_ua``, VDDD up first), and the supply-order bench the peak during a ramp with VDDD
absent (``inrush_no_vddd_ua``). The supply-order bench now brings VDDD back on a 10 us edge after
taking it away, and prints how far Vref dips below both settled values (``vddd_dip_mv``) and when
it settles within 0.1 % (``vddd_settle_us``, from the start of the edge). The datasheet gives the
figures of the clean-clone run. With the filter of attempt (c) the settling was set by its
32 us time constant, because the bypass then fired only at start-up; VDDD's arrival now fires it
(below).

**First command on a fresh clone (D5).** ``make sim`` stopped for want of the drawn cells and the
register's compiled model, which only ``make test`` built. ``make sim`` and ``make model`` now
build both first, and ``.ci/run`` runs ``make sim`` and then ``make test`` on the clean checkout.

**Comments (D11).** The error amplifier's comments now give the crossover of 0.60 to 0.72 MHz and
OUT1 within 5.5 mV of OUT1B with A within 20 uV of B at every corner (loop, and an operating point
printed at each corner). The layout table above gives ``ea_input`` as drawn now.

**Resistor wiring (D3).** With wire resistance extracted, the old ``r_ratio`` put each trim
segment's parallel units along the whole row and joined them on shared 0.32 um metal 2 tracks that
left at the row's end. The ratio bench read segment errors of -7.56 % (segment 1) and +6.97 %
(segment 0) against their binary weights, and the slope steps 35.2 % at code 13 against 10 %
(ratio with wire resistance, and slope_steps of ``benches/wires.toml``, tt, on the old drawing). The
redraw puts each segment's groups side by side in a serpentine whose neighbours share one head
strap of metal 1 under metal 2, with vias on every head and each tap labelled on its strap. The
segments now read within 0.073 % of binary at every corner (own row ``segment_weights`` at 1 %), and
the slope steps with wire resistance 0.25 % at worst. B and QB are labelled on R1's own heads, so
no narrow track carrying the PTAT current lies between a port and R1; R1 extracts 0.35 % above its
schematic value, most of it in the units' own heads, which every unit shares, so R_out/R1 moves
from 9.5357 to 9.5433 and R_c/R1 by 0.01 %. In ``q_array`` the QB spine and the outer tracks were
widened (QB 3.5 ohm, was 10.1) and A given a 5.9 um route, but A still reads 24.9 ohm (was 27.7),
because about 24 ohm of it lies inside the kit's pnp cell between the emitter's metal and the
emitter; a metal 2 plate over Q1's whole emitter with a metal 3 route still gave 24.4 ohm. The
difference against QB, 21 ohm at 5 uA, adds about 0.1 mV to dVBE (0.2 %), which the dvbe row and
the slope trim absorb.

**Input-stage placement (D4).** The old ``ea_input`` fed TAIL and VSS to its units through the
device cells' local-interconnect guard bars, so the load's sources sat 2.3 to 8.9 mV above VSS and
the pair's 1.2 to 7.1 mV below TAIL at the bench currents (node analysis of the extracted netlist,
as above); its comments claimed arrays that were not drawn; and no check told a common centroid
from a side-by-side placement. Every unit now takes its source and guard from a metal 2 rail along
its row, with the ports at the row centres, and the load sits in two mirrored rows of twelve. The
drops are now 0.084 to 0.090 mV on TAIL and 0.038 to 0.050 mV on VSS, of which the rails carry at
most 13 uV; the rest is the source resistance that the extraction places inside each device, about
190 ohm for a pair unit and 93 ohm for a load unit, alike in every unit. The centroid bench and its
row cover all three cells, and the planted side-by-side pair reads 75.48 um. The offset over the
20 fixed samples reads -1.67 to +1.78 mV at tt against -1.22 to +1.79 mV before: the extracted
netlist lists its devices in another order, so each sample's draws land on other units.

**R1 placement (D7).** Both R1 units sat at the centre column, so a bowl-shaped gradient along the
rows would move R1 less than R_out and R_c, which are spread over the rows. R1's units now sit in
opposite rows 27.5 columns either side of the centre, near the rms distance of the other units
from it: the rms x distances about the centroid are 51.98 um for R1, 51.82 um for R_out and
51.33 um for R_c (printed by ``make layout``). The centroid bench reads R1 0.060 um from R_out and
0.234 um from R_c; the remaining offset in y comes from R_c's odd count of 67 units.

Repairs after the review of the supply-rejection and noise landing
------------------------------------------------------------------

**Bypass on every event (F1).** The filter's bypass had one trigger, the kick, and its timer
counted from the kick's release. A core that survives a supply dip never fires the kick, so the
timer ran out during the dip, and on the return VREF climbed back through R_f and C_f. The
brownout bench (below) on the landed circuit read 2.25 %, 3.91 % and 0.97 % at tt, slow_cold and
fast_hot at 105 C, 100 us after VDD came back from 1.3 V held for 1 ms, and 1.30, 1.35 and
0.50 % after 1.7 V held for 50 us (``signoff sim`` of the brownout bench at 105 C on a worktree of
4fd61ef with the bench copied in). The timer now has one pull-down for each event that moves
Vref, and the hold is counted once the last of them lets go:

======================  ========================================================================
Event                   What fires the timer
======================  ========================================================================
dead core               the kick, as before
VDD below its range     a supply detector in ``startup``: a PMOS with its gate on the core's
                        output and a copy of the detector current as its load turns on about
                        0.2 V of overdrive above a threshold over the bandgap voltage, about
                        2.1 to 2.6 V over the corners; an inverter of long devices turns its
                        output into the pull-down's gate
code load               LOAD, brought to VDD levels by a thirteenth level shifter, holds the
                        timer empty while it is high
VDDD absent             ``vddd_detect``'s ABSENT holds the timer empty, so the bypass stays on
                        while the codes are held at 0 and the hold counts from VDDD's arrival
free                    FIRE, tied to VSS, for an enable
======================  ========================================================================

The supply detector's threshold lies below 3.0 V at slow_cold and above the 1.7 V dip at
fast_hot, and a core that died in a dip leaves the detector's load off, where the kick fires the
timer instead. A PG copy of 1/240 of a core unit, three 0.5/20 PMOS in series, charges 2.45 pF of
MIM (35 x 35 um, what the budget leaves) to the inverter's threshold, a hold of about 110 us at
tt and 27 C from the core's arrival (a probe of the bypass gate and the timer node in the run
bench at tt). The five pull-downs are 0.42/2, whose leakage at fast_hot
stays far below the 28 nA of the charge. The supply current grew by 0.18 uA, to 47.23 uA at tt
(run, tt).

The detector fires at 2.29 to 2.46 V on a supply that falls at 1 V/ms, with the core still at its
full value, at the three corners and both temperature ends (``signoff sim
benches/blocks/blocks.toml supply_detect --at temp=-40,105 --schematic``): 0.54 V below the
supply's lower end and 0.59 V above the 1.7 V dip.

A 1 ms ramp at slow_cold now lets the bypass go at VDD = 2.92 V with the core 0.02 mV from VREF,
against 2.09 V and 18 % before, and the output is within 0.0015 % 100 us after the ramp; the
10 ms ramp at fast_hot and 105 C, which had stalled in the review, ran to its end in 95 s, let
the bypass go at 2.31 V with 0.077 mV left, and is within 0.0028 % 100 us after the ramp
(``signoff sim benches/blocks/blocks.toml ramp_slow --corner slow_cold --at ramp=1m
--schematic`` and ``--corner fast_hot --schematic``). The planted fault ``supply_reset_removed``
leaves out the supply detector's pull-down and reads 14.0 % at tt and 3.6 % at fast_hot, both at
105 C, on the brownout row (``signoff sim`` of the patched copy at 105 C).

**Start-up at 3.6 V.** With the change above, the start-up bench's ramp to 3.6 V, which no row
covered, left the core in the kick's relaxation at -40 C at tt and fast_hot: A and B swung between
0 and 0.8 V, the kick fired again each time the loop turned the core off, and Vref sat near
0.93 V with 19 uA for the whole 500 us (``signoff sim`` of the startup bench with ``--at vdd=3.6``
at every corner and both ends). The landed circuit started there at steps of 50, 100 and 200 ns.
Putting back, one at a time, the old timer, the old filter, the old kick pull-down, or leaving out
the supply detector's sense, its load, the LOAD shifter or the LOAD strobe of the bench, failed
each time, so no single part of the change tipped the loop; the kick was on the edge of this
mode already. The kick's gate is pulled up to VDD, so the kick is strongest at 3.6 V, and at
l=16 instead of 8 every corner, both supply ends and both temperature ends start within 0.008 %,
at steps of 50, 100 and 200 ns, as does the held start-up at 3.6 V; the run, supply-order,
brownout and code-change benches and both slow ramps read as before. The fault ``startup_stuck``
still reads 100 % at -40 C at every corner. The own row ``startup_high_supply`` holds the start-up
at 3.6 V and both ends to 1 %.

**Crossings.** At the four crossings of the ranges (slow_cold, fast_hot at 3.0 V, and each with
the passives at the other extreme) the run, startup, supply-order and brownout benches pass on
cc2640b's circuit: Vref 1.2229 to 1.2247 V, start-up error at most 0.0061 %, the supply-order
differences at most 0.004 mV, VDDD's late arrival settled within 20.7 us, and the brownout error
at the corner's own temperature at most 0.0062 % (``signoff sim benches/blocks/blocks.toml run
startup supply_order brownout`` at each crossing, two cores). The brownout bench is now one of
``make crossings``' benches. The block benches of ``make crossings`` were not run again.

**The fourth noise attempt (F2).** The noise bench's spectrum at tt is 1/f from 1 to 100 Hz, so
the power that passes a first-order pole at f_p grows as f·S times ln(f_p / 10 Hz), plus about
half of f·S from the slope above the pole. With f·S near 770 uV^2, a pole at 4.9 kHz leaves about
68 uVrms of the 1/f part alone, and only a pole of a few hundred hertz brings the total under
60 uVrms. No current flows in R_f, so its value does not disturb the operating point. Three
values of R_f were run into 40 pF, the most that the MIM budget allows, with the filter's old
bypass (noise, every corner):

===================  =========  ==========  ===========  ==========
R_f into 40 pF       pole       tt          slow_cold    fast_hot
                                uVrms       uVrms        uVrms
===================  =========  ==========  ===========  ==========
8 Mohm, l=400        500 Hz     56.5        53.7         58.9
12 Mohm, l=600       330 Hz     53.4        50.6         55.8
16 Mohm, l=800       250 Hz     51.1        48.3         53.5
===================  =========  ==========  ===========  ==========

The design takes 16 Mohm, twenty ``res_high_po`` units of w=0.35 l=800 (5,600 um2 of resistor
body), the only value that meets the aim of 55 uVrms at every corner. Its costs are VREF's DC
output resistance of about 16 Mohm, so 1 nA of load moves Vref by about 16 mV, and a filter time
constant of about 640 us, which the bypass of F1 keeps out of every settling. The MIM now totals
29,775 um2 against 30,000: C_f 20,000, the CTAT loop's capacitor 4,500, the Miller and
feed-forward capacitors 4,050 and the timer 1,225. R_f's thermal noise is among the noise
bench's contributions (``share_filter_pct``). The bench also prints V(core) − V(VREF) at its
operating point, which holds what leaks out of VREF (the bypass switch's junction, and the
simulator's gmin of 1 pS on each junction) times 16 Mohm; the own row ``filter_leakage`` holds it
to 0.1 mV.

**Supply rejection above 1 kHz (F3).** The psrr bench prints PSRR at 10 kHz, 100 kHz and 1 MHz at
the typical codes, and the datasheet's curve marks them. With the lower pole the core node's
ripple above 100 kHz no longer reaches VREF.

**Reset word (F4).** The trim search at tt chose slope 5, cold 5, hot 6 in the landed run and
again after this change, and fifteen of the twenty mismatch samples of the landed run chose hot
code 6. The register now resets to 0x556, and ``benches/codes.spice`` holds the same codes. The
logic bench reads the reset word from that file, so the register's RTL and the analog benches
cannot drift apart without it failing.

**Bench traps.** The analog LOAD pin was first connected to a net named ``load``, which in the run
bench is also the register's digital input node behind its ``adc_bridge``. ngspice joined them
without a message, LOAD reached 3.27 V, and the supply current showed a 217 uA spike at the
strobe. The benches now name the pin's net ``load_pin``. With 16 Mohm between the core and VREF
the default reltol of 1e-3 let an operating point stop 0.67 mV off at VREF: the supply-order
bench's DC point with VDDD absent, where the bypass is on, sat 0.67 mV below the core while the
transient agreed with it to 1 uV, and its own row ``vref_without_vddd_dc`` failed at tt. The
benches that read a settled value or a drop across R_f from an operating point (supply_order,
code_change and noise) now set reltol to 1e-4, and the same point then agrees with the core to
0.2 uV. The brownout bench's operating point at tt and 105 C then ended in a transient run at
Vref = 1.089 V in the first clean-clone run of this change, so that bench now powers up from 0 V
and takes the settled value just before the first dip. In the same run the loop bench's operating
point at tt on the copy with the fault ``miller_wrong_output`` settled at 0.895 V, though the
fault moves only a capacitor, and signoff counted the fault as not caught because that run gave
no value. The loop bench now guesses the operating point as ``benches/nodeset.spice`` does one
level up, and the patched copy reads -106, -104 and -110 deg at tt, slow_cold and fast_hot.

**Trim sweeps with true gmin stepping.** In that run mismatch sample 19 needed true gmin stepping
for the first point of every half sweep with the trim deck's first version, about 15 s each, and
passed the bench's 20 minutes after 82 of its 96 half sweeps, so ``tc_mismatch`` had no value. The
deck's other two versions reached the same point directly. The search now keeps a sweep that
needed true gmin stepping and loads the next version for the sweeps after it, each version once
(``tests/test_trim.py``). Sample 19 then took one such move and reached 2.83 ppm/C in 48 sweeps
and 206 s (``python3 -m sapflat.trim`` on that sample's header and netlist from the run). The
other 19 samples had needed no stepping at all.

Enable input
------------

EN is a pin at VDDD levels after LOAD. An inverter on VDDD and a fourteenth ``level_shift`` turn
it into the VDD-level line ``off`` and its complement ``on``. The inverter comes first because
``vddd_detect`` forces each shifter's OUT to VSS while VDDD is absent: OUT is then ``off``, and the
reference runs on VDD alone, as with EN high. Powered down, every bias line is cut at its source
and every node that could leave a sink half on is held:

=====================  ======================  ===================  ==============================
Block                  Node                    Switch               Why
=====================  ======================  ===================  ==============================
``error_amp``          PG to VDD               PMOS 2/1, gate on    turns off every mirror copy
``error_amp``          OUT1 and OUT1B to VSS   NMOS 0.42/1 each,    driver and input load off
                                               gate off
``ctat_gen``           pct to VDD              PMOS 1/1, gate on    turns off every CTAT copy
``ctat_gen``           first to VSS            NMOS 0.42/1, gate    the sink off, not floating
                                               off
``startup``            pull-up string          gates of xpull0..2   cut, not held against a
                                               moved to off         pull-down
``startup``            kick to VSS             NMOS 0.42/1, gate    the kick stays off while cut
                                               off
``startup``            FIRE                    off                  timer empty, bypass on; held
                                                                    for about 110 us after EN rises
``vddd_detect``        bleed                   PMOS 1/1 in series,  the bleed's 0.4 uA cut
                                               gate off
``sapflat``            core to VSS             NMOS 0.42/4, gate    empties VREF through the
                                               off                  bypass; not on VREF (below)
=====================  ======================  ===================  ==============================

The bleed's cut latches: ``off`` stays high through the shifter's hold stack, and only ABSENT
rising clears it, which needs the bleed. A path of four 0.42/20 PMOS in series with their gates on
VDDD therefore stays beside the cut. With VDDD up it passes a trickle; once VDDD is lost it passes
the whole bleed, ABSENT rises, ``off`` falls and the reference restarts on VDD alone. With one
0.42/20 device there the powered-down current was 188 to 200 nA at fast_hot, most of it that
path; with four it is 45 to 49 nA. With VDDD lost while EN is low, Vref passes 1.1 V 25 to 45 us
after VDDD falls, and the powered-down current before the loss is 10, 27 and 49 nA at slow_cold,
tt and fast_hot (block bench ``enable_vddd_lost``, codes at 0).

The enable bench brings VDD up with EN low, raises EN at 100 us on a 100 ns edge and lowers it at
800 us (``signoff sim signoff/sapflat.toml enable`` at each corner, schematic):

===============================  ==========  ==========  ==========
Figure                           slow_cold   tt          fast_hot
===============================  ==========  ==========  ==========
error 100 us after EN rises      0.0040 %    0.0053 %    0.0041 %
the same at -40 C                0.0040 %    0.0053 %    0.0052 %
the same at 105 C                0.0054 %    0.0065 %    0.0041 %
current 500 us after EN falls    0.011 uA    0.027 uA    0.049 uA
Vref 500 us after EN falls       0.009 mV    0.011 mV    0.016 mV
===============================  ==========  ==========  ==========

Every switch sits beside the signal path, never in it. With EN high the run, startup,
startup_held, loop and supply_order benches read as before at the three corners and both
temperature ends (``signoff sim`` of each, schematic, against the same runs on the parent commit):
Vref the same to 0.1 mV, supply current 47.231 against 47.233 uA at tt, the start-up errors 0.0007
to 0.0089 % against 0.0020 to 0.0079 %, the loop's margins within 0.01 dB and 0.01 deg, and the
supply-order figures within 0.2 uA and 0.02 us. The run bench's peak inrush at fast_hot, which no
row holds, rose from 79.46 to 80.01 uA. These runs were made with the VREF discharge switch on
VREF, before its move to core (below); the clean-clone run named in the README then ran every row
on the final circuit.

The first clean-clone run with EN (commit a1b86fa) failed two rows. The code-change bench's
operating point at fast_hot failed dynamic and true gmin stepping and source stepping, and the
transient point that followed left its settling measure without a value. Mismatch sample 20's trim
needed true gmin stepping at most sweeps, loaded the deck's core and shunt versions in turn and was
stopped at its 20-minute time-out. Both decks share ``benches/nodeset.spice``, which had no guess
for the new power-down lines, so a fresh point could start from a half-enabled state. With
``off`` at 0 and ``on`` at VDD guessed as well, the code-change point at fast_hot is found through
true gmin stepping and reads 0.0071 % as before EN. Sample 20's trim, rerun on the run's own
header and netlist, needed true gmin stepping at its first sweep only in the 37 sweeps that ran
before it was stopped to free the machine; in the clean-clone run of b6bda2c it needed it once
after loading the core version and finished at 3.08 ppm/C in 793 s with the cores shared. A guess
on ABSENT as well made the code-change point fail again, so it is not given.

VREF's DC output resistance is R_f plus the core's, 17.17, 16.04 and 14.81 Mohm at slow_cold, tt
and fast_hot, so 0.1 % of Vref takes only 71 to 83 pA of DC load; at 1 kHz the filter capacitor
brings it down to 3.30 to 4.04 Mohm (``signoff sim`` of ``vref_load`` at each corner). A DC sweep
of the load at tt gave the same 16.04 Mohm and 76.3 pA. VREF needs a buffer for any DC load.

The VREF discharge switch was first drawn on VREF itself. Its drain junction (the simulator's 1 pS
of gmin and the kit's leakage) then doubled the drop across R_f at the operating point, from 19.5
to 39.0 uV at tt and from 48.4 to 81.9 uV at fast_hot (``filter_drop_uv`` of ``vref_load`` on the
parent commit and on this one), close to the 0.1 mV of ``filter_leakage``. It now sits on core,
which R_out holds, and VREF follows core down through the bypass, which FIRE keeps on while
powered down.

The planted fault ``enable_pull_up_cut`` ties the start-up's pull-up string to VDD, so the kick
never fires after EN rises: the core stays at 0.2 to 0.7 uA with Vref near 1 mV, and
``enable_settle`` reads 100 % at every corner and both temperature ends (``signoff sim`` of the
enable bench on a patched copy).

Bias-current outputs
--------------------

IPTAT and ICONST are cascoded PMOS copies on the reference's own gate lines. IPTAT is one more
unit of the mirror bank (20/10 with a 20/4 cascode on PC), so it carries I_PTAT, 5 uA at 27 C.
ICONST sums a PTAT share from the mirror bank (9.46/10, about 2.4 uA) and a CTAT share from the
CTAT generator (17 of its diode leg's units, about 2.6 uA). I_PTAT is VT ln 8 / R1 and I_CTAT is
VBE / R_c, both through ``res_high_po``, so the resistors' own TC leaves IPTAT at about 86 % of a
current proportional to absolute temperature and tilts both shares alike; the ratio that cancels
the rest sets ICONST's TC. Each output passes a series switch in ``bias_out``, a PMOS beside an NMOS, closed only
while EN is high and VDDD is present, so that a link that drops its 1.8 V domain is not left with
current flowing into its laser (review E5) while VREF runs on VDD alone. Every whole-circuit
bench loads both outputs with their next stages, a diode-connected ``nfet_g5v0d10v5`` of 4/4
through a 0 V meter (``benches/bias_loads.spice``).

The failures met on the way, each with its cause and fix:

* The first ratio came from scratch temperature sweeps of the schematic without the HSPICE
  compatibility mode. It was set again at tt with the ``bias_tc`` bench itself, which sweeps
  without that mode too (next point); the datasheet's Bias-current outputs says how ICONST differs
  in the plain benches' mode. 17 CTAT units against a PTAT copy of w=9.46 give the least box TC
  there. What is left is the curvature of VBE / R_c, which a linear sum cannot cancel: 78.3 ppm/C
  at tt, 89.5 at slow_cold and 73.5 at fast_hot against the 200 of ``bias_iconst_tc`` (``signoff
  sim`` of ``bias_tc`` at each corner, schematic). The aim of 50 ppm/C is not reached.
* A plain deck that swept temperature with ``.dc temp`` fell back to gmin stepping at every point
  in the HSPICE mode, about a minute a point, so 146 points would take over two hours a corner.
  ``bias_tc`` is a command bench that sweeps through the trim search's session, without that mode,
  and reads the outputs' meters beside Vref.
* The outputs were first switched at their cascodes' gates, lifted to VDD to turn the copies off.
  That shares the switches' charge with PC, which every copy's cascode holds: with 1/1 and 0.42/1
  devices in the switch logic, the supply current while VDDD ramped in over 500 us peaked at
  100.17 uA at fast_hot (supply_order, limit 80). Series switches in the outputs, with the copies
  left on their lines, share no charge with PC, but with the same logic the peak was 146.2 uA:
  the NOR of the power-down line and ABSENT, whose input moves as slowly as VDDD, sat between
  its rails with both halves on. With 0.42/20 devices in the NOR, as in the shifters' hold
  stacks, the crowbar stays near 1 uA, but switches that closed at once dumped their nodes'
  charge into the loads in a 100 ns spike of 102.9 uA, and came on while the code shifters still
  drew about 3.5 uA more than at rest (79.6 uA). The switches' gate line now falls slowly: a
  0.13 uA copy of NBIAS discharges a 1 pF MOS capacitor, so the switches close 10 to 30 us after
  the NOR's output rises (after EN rises at tt, IPTAT reaches half its current 22 us later and
  ICONST 28 us later, in a scratch run of the enable bench's deck from the clean-clone run of
  b28207d with two more measures), and the peak was 77.2 uA at fast_hot with PMOS switches alone; with the
  NMOS switches and their gate line described below it is 78.1 uA (supply_order at
  fast_hot, schematic).
* The sink of that line wanted L 24 to reach 0.1 uA from the 1 uA NBIAS diode, but the kit has no
  model for L 24 at W 0.42; it is 0.42/20, about 0.13 uA.
* With no operating-point guesses for the NOR's output and the switches' gate line, the first
  point of the trim sweep at tt failed gmin stepping; ``benches/nodeset.spice`` now guesses both
  at their enabled values.
* The bias_out bench's operating points at fast_hot, at reltol 1e-5, failed every stepping method
  and fell to ngspice's transient fallback, which gave ICONST 3.38 uA and moved Vref by 89 mV
  between two points. The bench now includes ``benches/reltol.spice`` (1e-4), as the other decks
  that read VREF from an operating point do.
* The series switches were first PMOS alone, 2/2, with their gates at VSS and their n-well on
  VDD. Such a switch passes the current only with its source a body-affected VTH above its gate,
  so with the pin low it worked as a follower: at ff, 3.6 V and 105 C the cascode's drain sat
  1.9 V above the pin, and with the pin at VDD - 1 V the switch took 0.18 V, the cascode left
  saturation and IPTAT fell by 0.3 % (a DC sweep of the pin) to 2.5 % (a fresh operating point
  there, which fell to the transient fallback). As 10/1 it took 18 mV at the top and IPTAT fell
  0.097 % (``signoff sim`` of ``bias_out`` at fast_hot), but the first clean-clone run of the
  outputs (commit 3e3e569) then stopped in ``make sim``: the trim search at tt needed true gmin
  stepping at nearly every sweep, loaded its other deck versions in turn, and ran past its 20
  minutes. Scratch runs of its deck over the same four code sets found the series PMOS to blame:
  with the switches replaced by 1 ohm, or with an NMOS beside each, every sweep converged
  directly; stronger NOR devices, a stronger stop line or guesses on the copies' drains did not
  help. Each switch is now a PMOS beside an NMOS 4/1 whose gate line ``go`` is ``stop`` inverted,
  so it closes once ``stop`` has fallen through its middle and the PMOS has begun to conduct.
  With it the trim search at tt and at fast_hot ran its 48 sweeps without gmin stepping, and
  IPTAT falls 0.102 % at the top at fast_hot (``signoff sim`` of ``trim`` and ``bias_out``).
  While the PMOS stood alone the bench swept the pin from 0 V to VDD - 1 V in ten steps, so that
  each point started from the last; in the HSPICE mode every point of that sweep needed true gmin
  stepping, over 40 s a point at fast_hot (the clean-clone run of b28207d). With the NMOS beside
  it a fresh point at the top converges again, so the bench finds two points, as first written:
  193 s at fast_hot and 24 s at tt, with the same figures.
* The second clean-clone run (b28207d) met every whole-circuit row but one: mismatch sample 15's
  trim search passed the bench's 20 minutes after 86 of its half sweeps, none of them with gmin
  stepping. Alone at tt a search takes about 430 s; with eight sharing the eight cores each sweep
  ran about three times slower, and the searches took 650 to 1160 s. The search is bounded by its
  count of sweeps, and the time-out, which only stops a hung run, is now 30 minutes.
* In the same run the planted fault ``miller_wrong_output`` was not caught: on its patched copy
  the loop bench's point at fast_hot failed every stepping method, and the transient fallback
  settled at Vref = 0.627 V, which the bench's window turns into an error rather than a figure,
  so ``loop_pm`` read no value there instead of failing (it read -105 and -103 deg at tt and
  slow_cold). The capacitor leaves the DC circuit as it was; the loop bench's guesses, written
  one level down from ``benches/nodeset.spice``, lacked the power-down and bias-switch lines.
  With them the copy's point at fast_hot is found through true gmin stepping at Vref = 1.2232 V
  (a scratch run of the copy's own deck in the HSPICE mode).
* With VDDD at 0 the detector's output ABSENT sits at VDD behind its bleed, and the NOR now
  hangs on it. The supply-order bench's first point at fast_hot, with VDDD at 0, then failed every
  stepping method, with the switches at 2/2 and at 10/1 alike, and the transient fallback left the
  core dead (Vref 2 mV). A guess of ABSENT at VDD in that bench alone finds the point through true
  gmin stepping (scratch runs of the bench's own deck in the HSPICE mode).
* The bias_out bench first kept Vref as a string in volts, which ngspice writes with six digits,
  so a shift under 10 uV read 0. It now keeps Vref in mV above 1.2 V, 0.1 uV a digit, and the
  shift still reads 0 at tt.
* The new devices change the netlist, so every mismatch sample draws anew and the breakpoint
  spread over 20 samples moves; the rows of 4 K are read again in the run that the README names.

With both outputs loaded the supply current at tt, 27 C and 3.3 V is 57.30 uA (run bench at tt,
schematic), 10.1 uA more than the 47.2 uA before them: the two outputs' 10.07 uA and nothing else.
IPTAT is 5.10 uA and ICONST 4.97 uA there. Loading both outputs from open moves Vref by less than
the 0.1 uV that the bench resolves (``bias_vref_load``), because both copies hang on the gate
lines and draw nothing from the core.

Simulator traps met here
------------------------

* In an ngspice control block, ``>`` inside ``let`` is read as output redirection, so the benches
  compare with ``gt`` and ``ne`` there.
* A control variable whose name begins with a ``foreach`` variable's name is mixed up with it, so
  no other variable in ``op_check`` starts with ``seg`` or ``leg``.
* ``if`` compares numbers only; a string test needs ``strcmp``.
* ``signoff sim`` keeps a deck's own ``.param`` lines after the corner's, and the last one wins.
* Under ``ngbehavior=hsa`` a ``.dc temp`` sweep of the high-gain loop wandered by up to 17 mV from
  one point to the next, with single points 40 to 200 mV off, because each point ended on loose
  convergence after gmin stepping. The trim and breakpoints benches sweep without hsa at
  reltol=1e-4, and the block bench that swept under hsa was retired.
* A DC sweep begins with a fresh operating point. For the high-gain loop that point failed direct
  Newton at every sweep and, at some codes and samples, every stepping method as well. The trim
  deck gives ``.nodeset`` guesses at the bandgap point, and ``signoff/sapflat.toml`` raises the DC
  iteration limits to 2000.
* The guesses hold at 27 C only. Node A sits at 0.83 V at -40 C against the guess of 0.72 V, so a
  sweep that started at -40 C failed every stepping method at some codes and fell back to a
  transient operating point. That point leaves the nodes between off devices (the level shifters'
  hold stacks, the segments' leg sources) charged above VDD, and each later sweep of the session
  starts from them. Mismatch sample 9 then read 1.2145 V at -40 C instead of 1.2296 V at slope 6,
  cold 5, hot 1 (a transient operating point against a direct one in two ``op`` runs of the same
  deck), and 1.46 V at the same code on a falling sweep that reported no failure. Each trim sweep
  now runs out from 27 C to -40 C and from 27 C to 105 C, where the guesses hold. Sample 9 then
  needed no stepping at all and reached 3.18 ppm/C in 49 sweeps and 130 s (``python3 -m
  sapflat.trim`` on that sample's header, seed 9), and the nominal trim at tt chose slope 5, cold 5,
  hot 7 again at 2.93 ppm/C (trim, tt).
* The guesses on the amplifier's first stage and on nodes A and B do not hold for every sample.
  After the CTAT generator's last change, mismatch sample 12 failed every stepping method at 27 C
  with them (Vref 0.766 V after a transient point at slope 5, codes 0 and 0), while with the guesses
  on PG and VREF alone it and samples 1, 5 and 9 reached their points directly at five code sets.
  ``benches/nodeset.spice`` keeps those two, and ``benches/nodeset_core.spice`` holds the others.
  With the short guess sample 3 failed every method at slope 2 in turn, with and without the core
  guesses. With every node given 100 Tohm to ground (``.option rshunt=1e14``, about 0.01 pA at
  1 V), since the nodes between off devices have no other DC path, sample 3 reached its point
  directly at slope 2, and at slope 8 Vref moved by at most 1 uV against the deck without the
  shunt. With the shunt in every sweep, though, the nominal part at tt needed one retry and
  sample 9 took 19 s a sweep in true gmin stepping against 3 s without it. The trim bench
  therefore writes three versions of its deck: the short guess, the short and core guesses, and
  the short guess with the shunt.
* The patched copy of the fault ``hot_inputs_exchanged`` at slow_cold failed all three versions at
  slope 7 with both segments at 0, from 27 C, in the clean-clone run, so the model row had no
  value there and the fault did not count as caught. Swept from 0, 60 or -20 C instead, the same
  code reached its point directly, and the sweeps from 0, 60 and -20 C agreed within 1 uV at -40,
  27 and 105 C at four code sets. A sweep that needs a transient operating point or leaves the
  bandgap point is now run again on the same version loaded afresh from 0 C and then from 60 C,
  then on each other version from its first start, and last on the same version again; the
  version and start that worked stay for the next sweeps, and the search stops only when every
  attempt has failed at that code. The patched copy then read 14.78 mV at slow_cold (``signoff
  sim`` of the model bench, 209 s), and mismatch sample 3 reached 2.72 ppm/C in 165 s with one
  retry, from 0 C at slope 2 (``python3 -m sapflat.trim`` on that sample's header).
* The noise and PSRR benches had no operating-point guess. After the CTAT generator's last change
  their first operating point at tt needed a transient run and settled at Vref = 1.085 V (clean-clone
  run). With the trim deck's guess on PG and VREF, the noise bench reached its point directly at
  every corner, but the PSRR bench's point at slow_cold and 105 C settled at 1.072 V (the next
  clean-clone run); with a guess on VREF alone the point at fast_hot settled at 1.195 V, inside
  the bench's 1.10 to 1.35 V window. The noise bench now includes ``benches/nodeset.spice`` and
  the PSRR bench both guess files; with them every PSRR case reached its point without a
  transient run, at Vref 1.2227 to 1.2244 V, and PSRR at 1 kHz reads 49.09, 47.35 and 50.63 dB,
  and with the segments at 14 down to 48.59, 46.80 and 50.63 dB, at tt, slow_cold and fast_hot
  (``signoff sim`` of the psrr bench at each corner). Since a transient operating point can land
  on a false state inside the old window, both benches now stop outside 1.21 to 1.24 V.
* With the raised iteration limit, the supply-order bench's DC point with VDDD at 0 settled on the
  zero-current state at tt and fast_hot in the clean-clone run (a 1205.6 mV difference from the
  transient). The bench now gives the same ``.nodeset`` guesses as the trim deck, and the three
  corners give 0.005, 0.001 and 0.002 mV (supply_order).
* In a B source, ``v = {expr}*v(vddd)`` with a brace expression gave 5 V instead of the code bit.
  The supply-order bench computes each bit in a ``.param`` first.
* ``d_cosim`` with Icarus sees no edge on an input that is already low at time 0, so a reset held
  from power-up never reaches an asynchronous reset. The benches pulse ``rst_n`` once VDDD is up.
* An ``adc_bridge`` with an unknown band between ``in_low`` and ``in_high`` turns each edge into
  two (0 to x and x to 1), and Icarus counts both as rising. The register's bridges use one
  threshold at half of VDDD.
* ``openvaf`` compiles for the host's own CPU unless ``--target_cpu generic`` is given, so
  ``sapflat.model.compile_model``, which the model and logic benches share, passes it.
* A second libngspice session in the same process no longer knew the OSDI model that the first had
  loaded ("Unknown model type sapflat_model"), so ``doc/error_budget.py`` sweeps each of its cards
  in a process of its own (``python3 -m sapflat.model codes FOLDER CARD NAME``).
* A Verilog-A model whose Vref steps at a code pin's threshold stopped a transient with "Timestep
  too small" when a 2 pF load hung on Vref. The logic bench leaves Vref unloaded.

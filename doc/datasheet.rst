Sapflat datasheet
=================

Sapflat is a curvature-compensated bandgap reference for SKY130. It gives about 1.224 V from a 3.0
to 3.6 V supply over -40 to 105 °C, for the laser-bias and receiver-bias circuits of an optical-link
transceiver, and two bias currents of about 5 µA: IPTAT, proportional to absolute temperature, and
ICONST, nearly constant over temperature. You trim it with three 4-bit codes, which a serial
register on the 1.8 V logic supply holds. Every analog device is a 5 V part of the kit (``nfet_g5v0d10v5``, ``pfet_g5v0d10v5``,
``pnp_05v5_W3p40L3p40``, ``res_high_po`` and ``cap_mim_m3_1``).

How it works
------------

A 1:8 pair of pnp units and a resistor R1 make a PTAT current, I = VT ln 8 / R1, about 5 µA at
27 °C. A two-stage Miller error amplifier holds the emitter of Q1 and the top of R1 at the same
voltage and drives the gate line of cascoded PMOS mirrors. One copy of the current flows through
the output resistor R_out into a third pnp, Q3, so that

    Vref = VBE3 + I · R_out.

The slope code sets R_out in binary steps and so the balance between the falling VBE3 and the
rising I · R_out. What is left is a bow, low at both ends of the range. Two rectifying segments
compare a PTAT copy with a CTAT current, VBE / R_c, and add a current into R_out below a cold
breakpoint (about -5 °C) and above a hot one (about 55 °C). Each grows linearly away from its
breakpoint, and its code sets its strength.

A capacitor from VDD into the error amplifier's load mirror, of the Miller capacitor's size, makes
the gate line follow VDD above the amplifier's pole, so supply ripple does not reach the mirrors.
Two more cascoded copies feed the bias outputs: IPTAT is one more unit of I_PTAT, and ICONST sums a
narrower PTAT copy with a copy of the CTAT current in the ratio that cancels their slopes (see
Bias-current outputs).
The top of R_out reaches VREF through a 16 MΩ resistor into the 40 pF on VREF, a pole near
250 Hz. The core's noise is 1/f up to about 100 kHz, so the power that passes the pole grows
with the logarithm of its frequency, and a low pole removes most of it. A switch across the
resistor lets VREF follow the core after every event that moves Vref, so that the slow filter
never has to settle (see Output filter and its bypass).

::

                         VDD (3.0 to 3.6 V)
      +------------+-------------+-------------+--------------+
      |            |             |             |              |
   startup    mirror_bank   error_amp       ctat_gen     pwl_segment x2
   and timer  PTAT copies   (ea_input)      I_CTAT =     cold and hot
      +--PG-->   | A  | B  | OUT   ^  ^     VBE/R_c      |
      |          v    v    v       |  |       |           | injected
      |      q_array  r_ratio  <---+--+       +---------->+ current
      |      Q1, Q2   R1, R_out, R_c                      v
      |               slope_trim switches              OUT (top of R_out)
      |                        |                          |
      |                        Q3                 R_f 16 Mohm, shorted by
      +------------ BYPASS -------------------->  a switch after each event
      ^                                                   |
      |                  VSS                            VREF --- C_f 40 pF
   timer fired by: dead core, VDD below 2.3 to 2.5 V, LOAD high, VDDD absent, EN low
   VDDD (1.8 V) --> sapflat_trim --> level_shift x12 --> slope, cold and hot switches
                    LOAD ---------> level_shift ------> bypass timer
                    EN -> inverter -> level_shift ----> power-down switches
                    vddd_detect: code 0 while VDDD is absent
   mirror_bank PTAT copy ------------------> bias_out --> IPTAT  (switches closed only
   mirror_bank PTAT share + ctat_gen CTAT --> bias_out --> ICONST  with EN high and VDDD up)

The figures in this guide come from the clean-clone ``.ci/run`` of commit edfa353 on 2026-12-26
(``make sim``, then ``signoff run`` of every configuration), on the schematic with the three core
leaves extracted, unless a line names a model figure. Vref is 1.2231 to 1.2243 V over the corners
(run bench), the breakpoints at tt are -4.77 and 54.16 °C (trim bench), and Vref without VDDD is
9.5 mV below its value at the typical codes at tt (supply-order and run benches). In the register
map, the slope step of 0.375 % of R_out is the fitted model's at tt, and the segment steps of
0.49 mV at -40 °C and 0.56 mV at 105 °C are the whole circuit's at tt, from the model bench's
sweeps at codes 0 and 15.

Pins
----

==========  =========  ===========================================================================
Pin         Direction  Description
==========  =========  ===========================================================================
VDD         supply     3.0 to 3.6 V
VDDD        supply     1.8 V logic supply of the trim register and the code pins
VSS         supply     ground
VREF        output     the reference, with 40 pF of MIM on chip behind a 16 MΩ filter resistor
CLK         input      serial clock of the trim register, 10 MHz or slower
RST_N       input      asynchronous reset of the trim register to the typical codes, active low
SDI         input      serial data, sampled on the rising edge of CLK
LOAD        input      strobe, whose rising edge copies the shift register onto the code pins;
                       hold it high for at least 1 µs so that the filter's bypass fires (see
                       Trim register)
EN          input      enable at VDDD levels: high runs the reference, low powers it down with
                       VREF pulled to VSS; without VDDD the reference runs whatever EN is
IPTAT       output     PTAT current, about 5 µA at 27 °C, sourced into the next stage; compliance
                       0 to VDD − 1 V; off while EN is low or VDDD is absent
ICONST      output     temperature-stable current, about 5 µA, sourced into the next stage;
                       compliance 0 to VDD − 1 V; off while EN is low or VDDD is absent
==========  =========  ===========================================================================

VREF must drive a high-impedance input, such as a gate or a buffer. Its DC output resistance is
the filter resistor plus R_out, 16.0 MΩ at tt, 17.2 MΩ at slow_cold and 14.8 MΩ at fast_hot
(noise bench, ``rout_mohm``), so a DC load of 1 nA moves Vref by 15 to 17 mV, about 1.3 %, and
0.1 % takes only 71 to 83 pA (bench ``vref_load``, ``load_na_0p1pct``).
Every testbench loads it with the gate of a ``nfet_g5v0d10v5`` of W/L 20/1 and 2 pF. VDDD must be up before VDD reaches 3.0 V. While VDDD is
absent, ``vddd_detect`` holds every code switch at code 0, and Vref sits about 9 mV below its
value at the typical codes (own row ``vref_without_vddd``). The supply current counts VDD and VDDD
together.

Output filter and its bypass
----------------------------

R_f and C_f have a time constant of about 640 µs. An NMOS switch across R_f lets VREF follow the
core after every event that moves Vref, and a timer in the start-up block holds it on for about
110 µs at tt and 27 °C after the last event lets go (a probe of the switch's gate in the run
bench at tt, outside sign-off). Each event holds the timer empty while it
lasts, so the hold is counted from the moment the core is running in range with its codes
settled. The switch is off in normal operation, and the filter then removes the core's noise
above about 250 Hz.

===================  ==============================  =============================================
Event                What fires the timer            Settling (worst over the corners and, where
                                                     stepped, both temperature ends)
===================  ==============================  =============================================
power-up             the kick, while the core is     0.0058 % off 100 µs after a 10 µs ramp to
                     dead                            3.0 V, 0.0079 % to 3.6 V (startup)
supply dip           VDD below its range; the        0.0068 % off 100 µs after VDD returns from
                     detector fires at 2.29 to       1.3 V held 1 ms or 1.7 V held 50 µs, on a
                     2.46 V                          1 µs edge (brownout)
code load            LOAD high                       for a 1 µs LOAD strobe: 0.0071 % off 100 µs
                                                     after LOAD moves the slope code by ten steps
                                                     (14.9 to 24.3 mV), within 0.1 % after 11.7
                                                     to 15.2 µs (code_change)
VDDD's arrival       VDDD absent                     within 0.1 % 14.1 to 19.1 µs after VDDD
                                                     arrives late on a 10 µs edge (supply_order)
EN's rise            EN low                          0.0065 % off 100 µs after EN rises on a
                                                     100 ns edge, at -40 and 105 °C (enable)
===================  ==============================  =============================================

While VDDD is absent the switch stays on, so the filter does not act in that mode. A DC load on
VREF sees R_f as well, so the output resistance above holds whatever the switch does between
events. The detector's threshold is from the block bench ``supply_detect`` on a supply that falls
at 1 V/ms; the other figures are from the run named above.

Power-down
----------

====================  ====  ======  ==============================  ====================  ==========================
Mode                  EN    VDDD    What runs                       Supply current        VREF
====================  ====  ======  ==============================  ====================  ==========================
enabled               high  1.8 V   everything, at the pins' codes  57.3 µA at tt (run)   Vref at the codes
disabled              low   1.8 V   nothing                         0.011 to 0.049 µA     0.009 to 0.016 mV
                                                                    (enable)              (enable)
VDDD absent           any   0 V     the reference on VDD alone,     49.9 µA peak on a     1.2076 to 1.2146 V
                                    at code 0                       VDD ramp at tt        (supply_order)
                                                                    (supply_order)
====================  ====  ======  ==============================  ====================  ==========================

EN low turns every bias line off at its source, empties the bypass timer so that the bypass is
on, and pulls VREF to VSS through the bypass and an NMOS switch on the core's output. The supply
current of VDD and VDDD together 500 µs after EN falls is 0.011, 0.027 and 0.049 µA at slow_cold,
tt and fast_hot, and Vref is then 0.009 to 0.016 mV (enable bench). When EN rises, the start-up
restarts the core and the bypass is held on for about 110 µs, so Vref is within 0.0065 % of its
final value 100 µs after a 100 ns edge at -40 and 105 °C at every corner (enable bench). If VDDD
is lost while EN is low, the reference restarts on VDD alone within 50 µs, as it runs whenever
VDDD is absent (block bench ``enable_vddd_lost``, outside sign-off).

VREF's output impedance is 16.0, 17.2 and 14.8 MΩ at DC and 3.6, 3.3 and 4.0 MΩ at 1 kHz at tt,
slow_cold and fast_hot, so 0.1 % of Vref takes a DC load of only 76, 71 and 83 pA (vref_load
bench). Buffer VREF for any DC load.

Bias-current outputs
--------------------

IPTAT and ICONST each source a current from VDD into the next stage through a cascoded PMOS copy
and a series switch, a PMOS beside an NMOS. IPTAT is a copy of the core's I_PTAT, VT ln 8 / R1.
ICONST sums a narrower PTAT copy, about 2.4 µA, with a copy of the CTAT generator's VBE / R_c, about 2.6 µA, in
the ratio that gives the least box TC at tt. Both currents pass ``res_high_po``, so the
resistors' own TC leaves IPTAT somewhat below a current proportional to absolute temperature and
moves both with the resistor corner. What ICONST keeps is the curvature of VBE, which a linear sum
cannot cancel. The switches close only while EN is high and VDDD is present, so a link that
drops its 1.8 V domain is not left with current flowing into its laser while VREF runs on VDD
alone.

=============================================  ===========  ===========  ===========  ============
Figure                                         slow_cold    tt           fast_hot     Bench
=============================================  ===========  ===========  ===========  ============
IPTAT at 27 °C                                 4.518 µA     5.102 µA     5.936 µA     bias_tc
ICONST at 27 °C                                4.408 µA     4.967 µA     5.773 µA     bias_tc
ICONST box TC, -40 to 105 °C                   89.46        78.25        73.48        bias_tc
                                               ppm/°C       ppm/°C       ppm/°C
IPTAT's exponent against absolute              86.35 %      86.49 %      86.66 %      bias_tc
temperature, -40 to 105 °C
IPTAT, pin at 0 V, at the corner's             3.600 µA     5.102 µA     7.186 µA     bias_out
temperature (-40, 27 and 105 °C)
IPTAT at VDD - 1 V against 0 V                 0.013 %      0.012 %      0.102 %      bias_out
Vref's change, both outputs open to loaded     < 0.1 µV     < 0.1 µV     < 0.1 µV     bias_out
IPTAT and ICONST, VDDD absent, larger          0.0032 nA    0.0037 nA    0.0149 nA    supply_order
IPTAT and ICONST, EN low, larger               0.0025 nA    0.0030 nA    0.0091 nA    enable
Model's ICONST against the transistors,        0.023 %      0.017 %      0.012 %      model
largest gap
=============================================  ===========  ===========  ===========  ============

The ``bias_tc`` figures above and the curve below come from temperature sweeps without the kit's
HSPICE compatibility mode (``ngbehavior=hsa``): the bench sweeps through the trim search's
session, which leaves that mode out, while the kit's own ngspice set-up asserts it and the plain
benches run in it. The CTAT generator's diode and copy units are ``pfet_g5v0d10v5`` of W = 1 µm,
the edge between two of the kit's model bins, and in that mode they fall in the other bin, so
ICONST in the kit's own mode differs, and its box TC reads higher at slow_cold and fast_hot. IPTAT
is the same in both modes.

The compliance runs from 0 to VDD - 1 V: at the top the cascode of each copy is still saturated,
and IPTAT is within 0.102 % of its value at 0 V at ff, 3.6 V and 105 °C. Each next stage in the
benches is a diode-connected ``nfet_g5v0d10v5`` of 4/4 (about 0.9 V), and the supply current
above counts both outputs. An unused output may be left open, or tied to VSS, where it still draws
its current. The switches close slowly, so that the code switches have settled first and the
supply current stays under its limit while VDDD ramps in: after EN rises at tt, IPTAT reaches half
its current 22 µs later and ICONST 28 µs later (a scratch run of the enable bench's deck from the
run named above, with two more measures, outside sign-off). ICONST's spread over the corners,
4.41 to 5.77 µA, follows the resistor corner and is not trimmed; a next stage that needs an
absolute current must trim it itself.

.. image:: bias_outputs.png
   :alt: IPTAT and ICONST against temperature at the three corners

IPTAT (solid) and ICONST (dashed) against temperature at the reset codes, each output into its
next stage (bias_tc bench).

Trim register
-------------

The register ``sapflat_trim`` holds one 12-bit word. You shift it in on SDI, MSB first, one bit on
each rising edge of CLK, and then pulse LOAD. The rising edge of LOAD copies the word onto the code
pins, and the pins do not move at any other time. RST_N low sets both the shift register and the
code pins to the typical codes, 0x556.

=======  ==========  ==========================================================  =======
Bits     Field       Effect                                                      Reset
=======  ==========  ==========================================================  =======
11:8     SLOPE[3:0]  output resistor; a higher code tilts Vref up with              5
                     temperature, by about 0.375 % of I · R_out a step
7:4      COLD[3:0]   cold segment strength, about 0.5 mV a step at -40 °C           5
3:0      HOT[3:0]    hot segment strength, about 0.56 mV a step at 105 °C           6
=======  ==========  ==========================================================  =======

To load a word:

#. Hold LOAD low, and take RST_N high once VDDD is up.
#. Put bit 11 (SLOPE[3]) on SDI and give CLK a rising edge. Repeat for bits 10 down to 0, twelve
   edges in all.
#. Raise LOAD, at least half a CLK period after the last rising edge of CLK and at least half a
   period before the next one, hold it high for at least 1 µs (the strobe of the ``code_change``
   bench), then lower it. Only the rising edge copies the word, so CLK may run on while LOAD is
   high. LOAD reaches the filter's bypass timer only as a level, and nothing stretches a short
   strobe: a shorter one, such as half a period of a 10 MHz CLK, loads the word but leaves the
   bypass off, so Vref then settles through the filter's 640 µs time constant.

The flow's constraints time the crossing from the shift register into the code latch with LOAD
half a CLK period away from every rising edge of CLK, so keep that spacing. SDI must be stable
around each rising edge of CLK as for any sky130hd flip-flop. The code pins settle within a few
microseconds of the strobe, because every code input drives a level shifter at VDD and a switch in
the analog core.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows, each with its limit,
its figure at the three corners and over the 20 mismatch samples at tt, and the netlist that gave
it: "extracted" where every drawn leaf in the run was its extracted layout, "schematic" where some
block was simulated from its schematic with estimated wire loads. The three core leaves
(``q_array``, ``r_ratio`` and ``ea_input``) are drawn and extracted; the other blocks are not drawn
yet, so the whole-circuit rows read "schematic". The model's agreement (``model_agreement``, the
model against the whole circuit), the logic bench (``logic_bench``, the register in RTL driving
the model) and the error budget below come from the Verilog-A model, fitted at each corner from
block simulations; the register's reset and flow rows come from its RTL and its OpenROAD flow;
every other figure comes from transistor-level runs. Every figure of this section, its tables and
its curves comes from one run: the clean-clone ``.ci/run`` of commit edfa353 on 2026-12-26
(``signoff run`` of every configuration), as each generated table's source comment and each
curve's foot also say. A figure outside its limit would stand in ``signoff/pending``, which is
empty.

Corners: tt is typical transistors and passives at 3.3 V and 27 °C; slow_cold is slow transistors
with high resistance and capacitance at 3.0 V and -40 °C; fast_hot is fast transistors with low
resistance and capacitance at 3.6 V and 105 °C. Rows judged over temperature (TC, start-up) sweep
or step temperature at each corner's process and supply. A TC figure is the box method over -40 to
105 °C after the trim search at that corner or sample.

.. include:: electrical_table.rst

Noise and power-up
~~~~~~~~~~~~~~~~~~

The output noise is mostly the 1/f noise of the pnp pair, 84 % of the power from 10 Hz to
100 kHz at tt (noise bench, ``share_array_pct``). The filter's pole near 250 Hz removes most of it
above the pole. From 10 Hz to 100 kHz the noise is 51.1 µVrms at tt, 48.3 at slow_cold and 53.3 at
fast_hot, which meets the specification's stretch of 60 µVrms (``noise_int_stretch`` in the table
above). From 0.1 to 10 Hz, which no filter reaches, it is 59.0, 57.8 and 59.1 µVrms, or 389, 381
and 390 µV peak to peak taken as 6.6 times rms (``vn_lf_uv`` and ``vn_lf_pp_uv``).

Supply rejection at the typical codes is 86.4, 87.3 and 85.2 dB at 1 kHz, 92.6, 93.0 and 91.0 dB
at 10 kHz, 87.2, 89.4 and 85.7 dB at 100 kHz and 95.5, 104.5 and 87.0 dB at 1 MHz at tt,
slow_cold and fast_hot (psrr bench, ``psrr_1k_db`` to ``psrr_1meg_db``).

With both bias outputs loaded, the supply current peaks at 63.8 µA at tt, 50.9 µA at slow_cold
and 85.8 µA at fast_hot while VDD ramps up in 10 µs with VDDD already up (run bench,
``inrush_peak_ua``; no row holds it, and the static current at fast_hot is 76.1 µA), and at 49.9,
35.3 and 72.1 µA when VDDD is still absent and the outputs are off (supply-order bench,
``inrush_no_vddd_ua``). While VDDD ramps in slowly over 500 µs with VDD up, it peaks at 59.5,
45.7 and 78.1 µA (own row ``idd_vddd_ramp``). If
VDDD arrives late on a 10 µs edge, the codes move from 0 to the register's and Vref moves by about
10 mV to its trimmed value. The bypass is on while VDDD is absent, so VREF follows the core: it
dips at most 1.66 mV below both settled values while the switches move, and settles within 0.1 %
15.5, 19.1 and 14.1 µs after the edge starts (supply-order bench, ``vddd_dip_mv`` and
``vddd_settle_us``). Bring VDDD up before VDD reaches 3.0 V to avoid that step.

Mismatch samples and the untrimmed part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the 20 samples at tt draws the kit's local mismatch of every transistor, resistor and pnp
with its own fixed seed, and the trim bench chooses its codes from its own Vref against
temperature. The table reports, for each, the TC after its trim, the codes chosen, its measured
breakpoints, and the TC and Vref at 27 °C at the reset codes (0x556) before any trim. The last two
columns are the untrimmed spread; they are reported and not gated. A part that you do not trim
runs at the reset codes.

.. include:: samples_table.rst

Error budget
~~~~~~~~~~~~

The budget comes from the model over the whole code space at each corner. The nominal case gives
the residual bow: the best TC that any of the 4096 codes reaches when nothing but the corner
differs. Each other case moves one mismatch by three standard deviations, the error amplifier's
offset or the ratio of R_out to R1, and gives the shift of Vref at 27 °C and the TC at the reset
codes, and the best TC over the code space, which a per-part trim recovers. Noise is the
integrated output noise of the noise bench at that corner, from 10 Hz to 100 kHz. The offset of
the CTAT generator's amplifier and the copies' mismatch move the breakpoints, which the model
holds fixed, so they are not in this budget; the 20 transistor-level samples above include them.

.. include:: error_budget.rst

Read the table as follows. Untrimmed, the amplifier's offset dominates Vref: 3 sigma moves it by
14.6 mV at 27 °C, against 4.6 mV from 3 sigma of the resistor ratio, and the ratio dominates the TC
at the reset codes (up to 15.5 ppm/°C). Noise is a further 0.05 mV rms over the band. A per-part
trim recovers the TC in every case: the best of the 4096 codes stays between 2.8 and 3.8 ppm/°C at
every corner, against 3.0 to 3.7 ppm/°C with no mismatch, so what is left after trim is the
residual bow of the two-segment correction and not the mismatch. Vref itself is not trimmed; its
spread over the 20 transistor-level samples is in the table of samples above.

Curves
~~~~~~

Each curve is drawn by ``doc/plot_datasheet.py`` from the bench files of the run named at the foot
of the picture (``make plots``).

.. image:: vref_trim_corners.png
   :alt: Vref against temperature after trim at tt, slow_cold and fast_hot

Vref against temperature after the trim search at each corner (trim bench).

.. image:: noise_density.png
   :alt: output noise density against frequency

Output noise density at the typical codes (noise bench, ``.noise`` from VREF).

.. image:: psrr.png
   :alt: supply rejection against frequency

Supply rejection at the typical codes (psrr bench, AC from VDD to VREF); the dots mark 1 kHz,
10 kHz, 100 kHz and 1 MHz, which the bench prints.

.. image:: startup.png
   :alt: start-up transient at -40 and 105 C

Start-up from a 10 µs ramp of VDD to 3.0 V at -40 and 105 °C (startup bench).

.. image:: brownout.png
   :alt: VREF through two supply dips at -40 and 105 C

VREF through a dip of VDD to 1.3 V for 1 ms and one to 1.7 V for 50 µs, at each corner's supply
and both temperature ends (brownout bench). A core that dies in the dip restarts through the kick,
and one that survives it fires the timer through the supply detector.

Layout of the core
~~~~~~~~~~~~~~~~~~

The three matched leaves are drawn by ``layout/build.py`` from the kit's own device layouts and
pictured by ``doc/plot_layout.py`` (``make plots``). The pnp array has Q1 at the centre of a 3×3
common centroid of Q2 units inside a ring of dummies that holds Q3. The resistor ratio holds R1,
R_out and R_c in units of one size, with each trim segment's parallel groups side by side on shared
straps, R1's two units either side of the centre in opposite rows, and dummies at the row ends. The
error amplifier's input pair sits in two rows ordered ABBA and BAAB with its load mirror in two
mirrored rows below it, each row between dummies and on its own supply rail. Each leaf is signed
off on its own netlist extracted with wire resistance:

====================================  =========================================  =======================
Figure                                Value                                      Run
====================================  =========================================  =======================
Trim segments against binary weights  within 0.073 %                             ratio, every corner
R_out over R1                         9.5427 to 9.5442                           ratio, every corner
dVBE over VT ln 8                     1.0164 to 1.0186                           dvbe, every corner
Input offset, 3σ of 20 samples        -1.67 to +1.78 mV                          offset, tt
Matched-group centroids               0.234 µm at most (R1 against R_c)          centroid
====================================  =========================================  =======================

These come from the leaf configurations of the clean-clone run that the README names. With the
three leaves extracted with wire resistance in the whole circuit (``make wires``), Vref at tt is
1.53 mV higher than with capacitance only and the slope steps stay within 0.25 % of their mean.

.. image:: q_array_layout.png
   :alt: q_array layout

.. image:: r_ratio_layout.png
   :alt: r_ratio layout

.. image:: ea_input_layout.png
   :alt: ea_input layout

Production trim
---------------

The codes are chosen for each part from its own Vref against temperature, in the order slope,
cold, hot, as the ``trim`` bench does on the simulated parts:

#. With the segments at code 0, measure Vref at two temperatures between the breakpoints (for
   example 5 and 45 °C) and choose the slope code that makes it flattest there. The slope step is
   binary within 0.15 % (own row ``slope_steps``), so two slope codes and a straight line suffice.
#. Measure the part's breakpoints, or take them from the model for its corner, and choose the cold
   code from Vref at -40 °C against the line of step 1, then the hot code from Vref at 105 °C.
#. Load the three codes, and check Vref at -40, 27 and 105 °C.

The three temperatures of steps 2 and 3 are the fewest that the segments allow, because each
segment acts only at its own end of the range. The codes are held in the trim register, which
loses them at power-down. A fuse bank that loads the same latch through its own strobe is a later
addition.

Sapflat datasheet
=================

Sapflat is a curvature-compensated bandgap reference for SKY130. It gives about 1.224 V from a 3.0
to 3.6 V supply over -40 to 105 °C, for the laser-bias and receiver-bias circuits of an optical-link
transceiver. You trim it with three 4-bit codes, which a serial register on the 1.8 V logic supply
holds. Every analog device is a 5 V part of the kit (``nfet_g5v0d10v5``, ``pfet_g5v0d10v5``,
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
The top of R_out reaches VREF through a 1 MΩ resistor into the 30 pF on VREF, a pole near 5 kHz
that removes most of the core's noise above it. A timer in the start-up circuit shorts the
resistor for 20 to 40 µs after the core starts conducting, so that VREF settles with the core.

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
      |                        Q3                 R_f 1 Mohm, shorted by
      +------------ BYPASS -------------------->  a switch while starting
                                                          |
                         VSS                            VREF --- C_f 30 pF
   VDDD (1.8 V) --> sapflat_trim --> level_shift x12 --> slope, cold and hot switches
                    vddd_detect: code 0 while VDDD is absent

The figures in this guide come from the clean-clone ``.ci/run`` of commit 9d3da37 on 2026-12-25
(``make sim``, then ``signoff run`` of every configuration), on the schematic with the three core
leaves extracted, unless a line names a model figure. Vref is 1.2238 to 1.2244 V over the corners
(run bench), the breakpoints at tt are -4.77 and 54.16 °C (trim bench), and Vref without VDDD is
9.6 mV below its value at the typical codes at tt (supply-order and run benches). In the register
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
VREF        output     the reference, with 30 pF of MIM on chip behind a 1 MΩ filter resistor
CLK         input      serial clock of the trim register, 10 MHz or slower
RST_N       input      asynchronous reset of the trim register to the typical codes, active low
SDI         input      serial data, sampled on the rising edge of CLK
LOAD        input      strobe, whose rising edge copies the shift register onto the code pins
==========  =========  ===========================================================================

VREF must drive a high-impedance input, such as a gate or a buffer. Its DC output resistance is
the filter resistor plus R_out, about 1.2 MΩ, so a DC load of 1 nA moves Vref by about 1.2 mV.
Every testbench loads it with the gate of a ``nfet_g5v0d10v5`` of W/L 20/1 and 2 pF. VDDD must be up before VDD reaches 3.0 V. While VDDD is
absent, ``vddd_detect`` holds every code switch at code 0, and Vref sits about 9 mV below its
value at the typical codes (own row ``vref_without_vddd``). The supply current counts VDD and VDDD
together.

Trim register
-------------

The register ``sapflat_trim`` holds one 12-bit word. You shift it in on SDI, MSB first, one bit on
each rising edge of CLK, and then pulse LOAD. The rising edge of LOAD copies the word onto the code
pins, and the pins do not move at any other time. RST_N low sets both the shift register and the
code pins to the typical codes, 0x557.

=======  ==========  ==========================================================  =======
Bits     Field       Effect                                                      Reset
=======  ==========  ==========================================================  =======
11:8     SLOPE[3:0]  output resistor; a higher code tilts Vref up with              5
                     temperature, by about 0.375 % of I · R_out a step
7:4      COLD[3:0]   cold segment strength, about 0.5 mV a step at -40 °C           5
3:0      HOT[3:0]    hot segment strength, about 0.56 mV a step at 105 °C           7
=======  ==========  ==========================================================  =======

To load a word:

#. Hold LOAD low, and take RST_N high once VDDD is up.
#. Put bit 11 (SLOPE[3]) on SDI and give CLK a rising edge. Repeat for bits 10 down to 0, twelve
   edges in all.
#. Raise LOAD, at least half a CLK period after the last rising edge of CLK and at least half a
   period before the next one, then lower it.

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
its curves comes from one run: the clean-clone ``.ci/run`` of commit 9d3da37 on 2026-12-25
(``signoff run`` of every configuration), as each generated table's source comment and each
curve's foot also say. A figure outside its limit would stand in ``signoff/pending``; the only row
there is the stretch row for integrated noise, which is missed for the reason given in the README.

Corners: tt is typical transistors and passives at 3.3 V and 27 °C; slow_cold is slow transistors
with high resistance and capacitance at 3.0 V and -40 °C; fast_hot is fast transistors with low
resistance and capacitance at 3.6 V and 105 °C. Rows judged over temperature (TC, start-up) sweep
or step temperature at each corner's process and supply. A TC figure is the box method over -40 to
105 °C after the trim search at that corner or sample.

.. include:: electrical_table.rst

Noise and power-up
~~~~~~~~~~~~~~~~~~

The output noise is mostly the 1/f noise of the pnp pair, which the filter on VREF cannot reach
below its 5 kHz pole. From 0.1 to 10 Hz it is 59.0 µVrms at tt, 57.8 at slow_cold and 59.3 at
fast_hot, or 389, 381 and 391 µV peak to peak taken as 6.6 times rms (noise bench, ``vn_lf_uv`` and
``vn_lf_pp_uv``). From 10 Hz to 100 kHz it is 74.9, 71.1 and 78.5 µVrms, which misses the
specification's stretch of 60 µVrms (``noise_int_stretch`` in the table above).

The supply current peaks at 49.0 µA at tt, 36.4 µA at slow_cold and 70.5 µA at fast_hot while VDD
ramps up in 10 µs with VDDD already up (run bench, ``inrush_peak_ua``), and at 48.4, 36.2 and
70.0 µA when VDDD is still absent (supply-order bench, ``inrush_no_vddd_ua``). While VDDD ramps in
slowly over 500 µs with VDD up, it peaks at 51.8, 40.7 and 67.3 µA (own row ``idd_vddd_ramp``). If
VDDD arrives late on a 10 µs edge, the codes move from 0 to the register's and Vref moves by about
10 mV to its trimmed value. On the way it dips at most 0.23 mV below both settled values, and it
settles within 0.1 % 78, 90 and 80 µs after the edge starts, at the filter's time constant,
because the filter's bypass fires only at start-up (supply-order bench, ``vddd_dip_mv`` and
``vddd_settle_us``). Bring VDDD up before VDD reaches 3.0 V to avoid that step.

Mismatch samples and the untrimmed part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the 20 samples at tt draws the kit's local mismatch of every transistor, resistor and pnp
with its own fixed seed, and the trim bench chooses its codes from its own Vref against
temperature. The table reports, for each, the TC after its trim, the codes chosen, its measured
breakpoints, and the TC and Vref at 27 °C at the reset codes (0x557) before any trim. The last two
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
at the reset codes (up to 18.9 ppm/°C). Noise is a further 0.08 mV rms over the band. A per-part
trim recovers the TC in every case: the best of the 4096 codes stays between 2.9 and 3.8 ppm/°C at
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

Supply rejection at the typical codes (psrr bench, AC from VDD to VREF).

.. image:: startup.png
   :alt: start-up transient at -40 and 105 C

Start-up from a 10 µs ramp of VDD to 3.0 V at -40 and 105 °C (startup bench).

Layout of the core
~~~~~~~~~~~~~~~~~~

The three matched leaves are drawn by ``layout/build.py`` from the kit's own device layouts and
pictured by ``doc/plot_layout.py`` (``make plots``): the pnp array with Q1 at the centre of a 3×3
common centroid of Q2 units inside a ring of dummies that holds Q3, the resistor ratio of R1, R_out
and R_c units of one size with dummies at both ends, and the error amplifier's input pair in two
rows ordered ABBA and BAAB with its load mirror in three rows below it, each row interleaved the
same way between dummies.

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

Sapflat design review
=====================

The plan was reviewed before design work by reading it against the requirements and working
concrete cases through it by hand. A second reading of the plan and the requirements added three
more cases (S1 to S3), runs of the first whole circuit added C1 to C8, runs of the drawn core added
D1 to D12, a reading of the plan beyond the specification added E1 to E5, transient and noise runs
of the supply-rejection and noise landing added F1 to F4, and runs that checked two claims of the
documents added G1. This table keeps each finding with its failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Runs are ``signoff sim`` or ``signoff
run`` benches of ``signoff/sapflat.toml``, ``make blocks`` and ``make crossings`` runs of
``benches/blocks/blocks.toml``, and pytest cases. The whole-run figures are those of the README's
results table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the hot code still at 0, every cold code from 0 to 4 scores the same full-range box,
       so the search takes 0 and ends at 14 to 17 ppm/C at tt.
     - Serious
     - The cold code is judged from -40 C to the hot breakpoint and the hot code from the cold
       breakpoint to 105 C; the full-range box is reported.
     - ``tests/test_search.py`` on synthetic bows with the cold end lower and with the hot end
       lower; trim bench at tt (3.31 ppm/C, codes 5, 5, 7).
   * - R2
     - Both segment inputs source current, so the rectifying node rises to VDD and neither segment
       injects at any temperature.
     - Serious
     - An NMOS input mirror inside ``pwl_segment`` turns IPLUS into a sink.
     - ``pwl_segment_core`` at tt, -40, 27 and 105 C, fed by the real ``mirror_bank`` and
       ``ctat_gen`` copies: within 1 % of 15/16 of the input difference, below 0.006 nA beyond
       the breakpoint; ``breakpoints`` at the three corners (-6.4 to -4.6 C and 54.2 to 57.3 C).
   * - R3
     - With the compensation referred to VSS, PG sits still above the amplifier's pole, supply
       ripple lands on every mirror and PSRR at 1 kHz is 36 to 43 dB.
     - Serious
     - The two-stage Miller amplifier of C5 holds PG to the first stage's VSS-referred output above
       its pole, so PSRR rests on the loop gain at 1 kHz, which the loop bench prints as
       ``t1k_db`` (56 to 59 dB).
     - psrr bench at every corner (rows ``psrr_1k`` and ``psrr_segments_full``) beside ``t1k_db``
       of the loop bench.
   * - R4
     - An NMOS follower at VBE needs about 2.05 V of gate drive at 3.0 V, ss, -40 C, which a
       one-stage OTA does not reach, so I_CTAT drops and the cold breakpoint moves.
     - Serious
     - An OTA drives a PMOS pass device into R_c; the input pair's n-well is on its tail.
     - ``ctat_gen_dc`` at slow_cold (V(A) - V(RC) = -0.116 mV); ``op_check`` at slow_cold, at
       ff, 3.0 V, -5 C and at fast_hot (least margin 178, 247 and 164 mV).
   * - R5
     - A dead core or a start-up stuck on reads 0 % start-up error, and a dead core shows high
       PSRR and low noise.
     - Serious
     - The startup bench prints 100 % when the late Vref is outside 1.10 to 1.35 V or the supply
       current is below half its typical value; loop, psrr and noise stop with an error when the
       operating point's Vref is outside that window.
     - startup and startup_held benches at every corner and both temperature ends. The faults
       ``startup_stuck`` (fails ``startup``) and ``startup_removed`` (fails ``startup_held``, see
       C7) are planted in ``signoff/sapflat.toml``.
   * - R6
     - ``reset`` reloads the kit's models at each of 48 code changes, over 30 minutes of CPU for
       one search.
     - Serious
     - One ngspice session per search; the code pins are sources changed with ``alter``; the
       bench prints its sweeps and wall time.
     - trim bench at tt and at the 20 mismatch samples of the whole run (46 sweeps each, 98
       to 134 s with eight cores shared).
   * - R7
     - Four bits of a 0.35 % step span only +-2.6 %, and the range was sized for a constant
       offset that does not change the TC.
     - Minor
     - A 0.375 % step for +-2.8 %; core and output mirror devices are 200 um2 each.
     - ``analog/r_ratio.py`` (binary segments of about 375, 750, 1500 and 3000 ohm) and
       ``slope_trim_dc`` at tt.
   * - R8
     - The ratio and the pnp model were not pinned, so the plan's Vref was 1.285 V and the
       W0p68L0p68 model bows the other way.
     - Minor
     - ``pnp_05v5_W3p40L3p40`` and the fitted R_out / R1 of 9.159.
     - ``sizing/pnp_fit.py`` (``make sizing``).
   * - R9
     - The kit keeps the pnp mismatch at zero in ngspice, so the mismatch row sees none.
     - Minor
     - Not true of the models that ``signoff`` loads: each pnp instance draws its own IS (sigma
       0.216 %) with XTI scaled by the same draw, so no draw of the project's own is added, which
       would count it twice.
     - A probe of two units at 5 uA over 20 samples at tt (sigma 108 uV of VBE difference),
       recorded in ``doc/design_notes.rst``; the trim bench's 20 samples (row ``tc_mismatch``).
   * - R10
     - The noise budget left out R1 and the pnp shot noise, so the integrated stretch needs an
       output pole near 50 kHz.
     - Minor
     - C_f is 30 pF of MIM within a 30,000 um2 budget (20,525 um2 used with the Miller capacitor).
     - noise bench at every corner (133.1 nV/rtHz at tt; the 60 uVrms stretch is missed at
       113.0 uVrms).
   * - R11
     - A full-scale segment's uncascoded copy moves the injected current by about 17 nA/V, about
       2 mV/V at Vref.
     - Minor
     - The segment's input mirrors are self-cascoded, and the psrr bench runs with both segment
       codes at 14.
     - The project's row ``psrr_segments_full`` at -40 and 105 C at every corner (79.0 and
       76.5 dB at tt, 70.0 dB at worst).
   * - R12
     - Node B's pole and the second pole were misplaced, and the Miller capacitor needed 13 to
       32 pF.
     - Minor
     - PG is the second pole; the MIM area is bounded.
     - loop bench at every corner (PG loop 74.3 deg at tt).
   * - S1
     - ctat_gen's own loop (OTA, pass device, R_c) has no planned compensation and is never
       checked, so every row could pass with it ringing.
     - Serious
     - A 9 pF MIM capacitor on the OTA's output sets its dominant pole, and the loop bench opens
       both loops and reports the smaller margin as ``pm_deg``.
     - loop bench at every corner (smaller margin 63.6 deg at slow_cold, 67.7 at tt and 71.4 at
       fast_hot, clean-clone run of 1d2b2df); ``ctat_gen_loop`` at tt.
   * - S2
     - The model's agreement could be checked at one code set while a constant-step model is
       0.9 mV off at slow code 7.
     - Serious
     - The model bench compares at a fixed code list in every corner: slope 0, 7, 8 and 15,
       cold and hot 0 and 15, and reports the largest gap.
     - Model bench, row ``model_agreement`` at every corner: 0.0737, 0.0873 and 0.0898 mV at tt,
       slow_cold and fast_hot against 0.5 mV (``signoff sim`` of the model bench at each corner);
       the fault ``hot_inputs_exchanged`` reads 15.15 mV at tt and fails the row;
       ``tests/test_fit.py`` (known parameters recovered, worst gap in both orders, missing and
       garbled results fail) and ``tests/test_model.py``.
   * - S3
     - The trim register's bit order is undefined, so the logic and the analog top can disagree
       by two slope steps.
     - Serious
     - code[11:0] = {SLOPE[3:0], COLD[3:0], HOT[3:0]}, shifted in MSB first; the reset value is
       the typical codes, 0x557. The logic bench loads unequal codes serially and checks each
       field.
     - ``logic_tb`` (row ``logic_bench``): the register in Icarus through ``d_cosim`` loads
       (3, 12, 9) and then (12, 3, 14) into the model fitted in the bench at tt, checked at 27, -40
       and 105 C before and after each strobe, 0 failures; the fault ``latch_edge`` (strobe on the
       falling edge) reads 6 failures. ``tests/test_logic_tb.py`` covers exchanged fields and a late
       latch on synthetic tables. ``logic_reset`` (0 unknown outputs), and the run bench, which loads
       0x557 through the register at every corner.
   * - C1
     - The search judged the cold and hot codes over windows fixed at -5 and 55 C, while the
       breakpoints of the 20 samples spread from -27 to +7 C and 44 to 71 C; sample 8 ended at
       9.62 ppm/C.
     - Serious
     - The search measures each corner's or sample's breakpoints from its sweeps with both
       segments at 0 and at 15, places the windows there and revisits the slope with the segments
       in.
     - ``tests/test_search.py`` (breakpoints moved early and late, against an exhaustive search of
       all 4096 codes); trim bench, row ``tc_mismatch``: the 20 samples at tt reach 2.54 to
       3.79 ppm/C, within the aim of 6 ppm/C (clean-clone run of 1d2b2df).
   * - C2
     - The slope bits tilted Vref by 1 : 2.25 : 4.95 : 10.4, so code 7 to 8 was a step of 2.2 LSB.
     - Serious
     - Equal switches each took their own on-resistance out of every segment; the switches are
       now binary-weighted (400 to 50 um) and every resistor is one w=1.41 unit in series and
       parallel groups.
     - Own row ``slope_steps`` (worst step against the mean, limit 10 %) at every corner;
       ``slope_tilt`` in ``make blocks``.
   * - C3
     - The breakpoints spread by a sigma near 9 K over 20 samples, and a segment 10 K off adds
       about 1 ppm/C.
     - Serious
     - More gate area on the error amplifier's pair, the small PTAT copies, the segments' input
       mirrors and the CTAT amplifier, and the CTAT copies at a higher current density; the area
       is recorded in the design notes. The spread reached 4.22 K (cold) and 3.20 K (hot) after
       two recorded attempts; a third, led by each device's measured share, gave the cold copies
       more area and reached 3.93 K and 3.31 K against the aim of 4 K.
     - Own rows ``breakpoint_cold_spread`` and ``breakpoint_hot_spread`` (breakpoints bench, 20
       samples at tt), both met: 3.93 K and 3.31 K in the clean-clone run of 1d2b2df.
   * - C4
     - Without VDDD the code switches kept the power-up history and Vref read 1.5 % high or
       1.2152 V; partial VDDD drew up to 32 uA more.
     - Serious
     - ``vddd_detect`` holds every level shifter at code 0 while VDDD is absent; the shifters'
       hold devices are weak enough to bound the fight at partial VDDD.
     - supply_order bench at every corner, own rows ``vref_without_vddd``,
       ``vref_without_vddd_dc``, ``vref_without_vddd_history`` and ``idd_vddd_ramp``.
   * - C5
     - The error amplifier was a current-gain stage into a diode, with 38 dB of loop gain.
     - Serious
     - A voltage-gain second stage with a Miller capacitor and nulling resistor; DC loop gain 84
       to 90 dB, and the smaller margin of the two loops 63.6 to 71.4 deg, within the aim of
       60 deg after the CTAT loop's capacitor grew to 9 pF (clean-clone run of 1d2b2df).
     - Own row ``loop_gain`` (``t_dc_db`` at least 70 dB) and ``loop_pm`` at every corner; psrr
       bench; the fault ``miller_wrong_output`` fails ``loop_pm``.
   * - C6
     - The loop bench was a hand copy of the top, so a change to the top would not reach it.
     - Minor
     - The top is ``sapflat_loops`` with its loop-break points as ports; the loop bench
       instantiates it.
     - loop bench at every corner.
   * - C7
     - The start-up kick relaxes 63 times while a 1 ms ramp passes 1.05 to 1.97 V at slow_cold.
     - Minor
     - Recorded, since nothing happens within 3.0 to 3.6 V: after the pull-up change below the
       kick fires 50 times up to 1.80 V. The held-off start found a false state at 0.98 V with the
       kick half on, which a weaker pull-up removed.
     - ``startup_slow`` in ``make blocks``; own row ``startup_held`` at every corner and both
       temperature ends.
   * - C8
     - The integrated-noise reason named one contributor.
     - Minor
     - The noise bench prints each block's share and the pnp array's own integrated noise. Its
       first reason blamed the one-unit Q1 that the specification was taken to fix; D6 corrects
       it.
     - noise bench (``share_*_pct`` and ``array_int_uv``) and the reason of the stretch row in
       ``signoff/pending``.
   * - D1
     - PSRR at 1 kHz was 49.1 dB at tt and 47.3 dB at slow_cold, set by the loop gain alone,
       because the load mirror held OUT1, and through the Miller capacitor PG, to VSS.
     - Serious
     - A 4 pF MIM capacitor from VDD to OUT1B, the Miller capacitor's size, makes PG follow VDD.
       PSRR reads about 73 to 74 dB at every corner and at least 69.9 dB with the segments at 14.
       The start-up kick was made four times as long, because with the capacitor the old kick
       left the core off at slow_cold in the run bench (design notes).
     - Own rows ``psrr_rejection`` and ``psrr_segments_full`` (60 dB) at every corner; the fault
       ``forward_wrong_node`` fails ``psrr_rejection``; run, startup and startup_held at every
       corner.
   * - D2
     - The PG loop had 6.9 dB of gain margin at tt, hidden by its 75.9 deg of phase margin.
     - Serious
     - The feed-forward capacitor of D1; the loop bench prints the gain margin of both loops.
     - Own row ``loop_gain_margin`` (10 dB) at every corner.
   * - D3
     - With wire resistance extracted, r_ratio's trim segments grow by 8 to 18 % and
       ``slope_steps`` reads 35.2 %.
     - Serious
     - Each segment's groups sit side by side in a serpentine on shared head straps of metal 1
       and metal 2, B and QB are labelled on R1's own heads, and A and QB in q_array run on wide
       routes. The three leaf configurations extract wire resistance. The segments read within
       0.073 % of binary and the slope steps 0.25 % at worst with wire resistance.
     - Own row ``segment_weights`` (1 %) of ``signoff/r_ratio.toml`` at every corner, and
       ``rout_ratio``, ``dvbe_ratio`` and ``offset`` in the leaf configurations, all with wire
       resistance; ``make wires`` (slope_steps at every corner, Vref at tt), recorded in the design
       notes.
   * - D4
     - ea_input is not drawn as its comments said, and no check tells a common centroid from a
       side-by-side placement.
     - Serious
     - Metal 2 rails along every row take each unit's source and guard ring, with TAIL and VSS
       labelled at the row centres; the load sits in two mirrored rows of twelve; the comments
       say what is drawn. ``sapflat/centroid.py`` measures each matched group's centroids from
       the GDS.
     - Own row ``centroid`` (1 um) of each leaf configuration; the fault
       ``pair_side_by_side`` of ``signoff/ea_input.toml`` fails it (75.48 um);
       ``tests/test_centroid.py``.
   * - D5
     - ``make sim`` failed on a fresh clone for want of the layout and the register's model.
     - Serious
     - ``make sim`` and ``make model`` build both first.
     - ``.ci/run``, which runs ``make sim`` and then ``make test`` on the clean checkout.
   * - D6
     - The noise stretch's reason said that the specification fixes the core current.
     - Serious
     - The reason now names the measured shares. Three attempts were made (core current, a
       quieter load, an output filter with a start-up bypass), and the filter is kept: about
       71 to 79 uVrms over the corners against 60, with the pnp array 76 % of it at tt.
     - noise bench of each attempt, in the design notes; ``signoff/pending``.
   * - D7
     - R1's units both sit at the centre column of r_ratio.
     - Minor
     - R1's two units sit in opposite rows 27.5 columns either side of the centre, near the rms
       distance of R_out's and R_c's units from it.
     - Own row ``centroid`` of ``signoff/r_ratio.toml``: R1 against R_out 0.060 um and against
       R_c 0.234 um.
   * - D8
     - The trim search took 49 sweeps against 48.
     - Minor
     - The slope is revisited on one side only, against the trimmed curve's tilt.
     - ``tests/test_search.py`` (exhaustive comparison, sweep count, both tilts); trim bench's
       ``sweeps`` at every corner.
   * - D9
     - A model fitted at a mismatch seed does not describe that sample.
     - Minor
     - The fit refuses a seed before simulating.
     - ``tests/test_model.py``.
   * - D10
     - The inrush peak and the dip when VDDD arrives late were not written down.
     - Minor
     - The run bench prints the inrush peak and the supply-order bench the peak without VDDD,
       the dip and its settling; the datasheet gives them.
     - run and supply_order at every corner.
   * - D11
     - Comments and the layout table lagged the circuit.
     - Minor
     - Brought to the runs of this change.
     - loop bench, an operating point at each corner, ea_input's pex.
   * - D12
     - An operating point from ngspice's transient fallback can pass a bench's VREF window.
     - Minor
     - The noise, psrr, loop and supply_order benches fail when their log shows the fallback.
     - ``tests/test_op_log.py`` and ``tests/test_noise_bench.py`` on a log that holds the line.
   * - E1
     - The CTAT generator's input pair would fail its own locked offset row about one set in
       three.
     - Serious
     - Not repaired here; the pair grows before the CTAT generator is drawn.
     - That change: the ``ctat_offset`` row.
   * - E2
     - Power-down as first planned cannot reach 1 uA.
     - Serious
     - EN, through an inverter on VDDD and a fourteenth level shifter, lifts PG and the CTAT
       generator's gate line to VDD, pulls the error amplifier's first-stage outputs and the CTAT
       amplifier's output to VSS, cuts the start-up's pull-up string and the detector's bleed
       (a path of four long PMOS beside the cut lets a loss of VDDD restart the reference), and
       empties VREF through the bypass and a switch on the core's output.
     - Own rows ``enable_idd_off`` (1 uA), ``enable_vref_off`` (10 mV) and ``enable_settle``
       (1 % at -40 and 105 C) of the enable bench at every corner; the fault
       ``enable_pull_up_cut`` fails ``enable_settle``; block bench ``enable_vddd_lost``.
   * - E3
     - The noise attempts could take the current that the bias outputs need.
     - Serious
     - The kept attempt, the output filter, adds no current, and its lower pole with the bypass
       events of F1 adds 0.18 uA: 47.2 uA at tt. The bias outputs, IPTAT and ICONST, each about
       5 uA, enter the budget: every whole-circuit bench loads both with their next stages'
       diodes, and the supply current at tt is then 57.3 uA, under 80 uA and under the 65 uA aim.
       Their switches come on slowly, so the peak while VDDD ramps in stays under 80 uA at
       fast_hot.
     - ``idd_typ`` and the own row ``idd_vddd_ramp`` (every corner), both with the outputs loaded.
   * - E4
     - The breakpoint-spread rows sat at their limit, and every netlist change redraws the
       samples.
     - Serious
     - The amplifier's load and the CTAT generator's hot copy took 718 um2 more gate; both
       spreads are under 3.3 K over 100 samples (design notes), and after the bypass events of
       F1 redrew the samples, 2.88 K and 2.49 K (``make spread`` on cc2640b). The redrawn core
       redrew them again: 3.27 K and 3.26 K (``make spread`` on f07099c), and the 20-sample rows
       read 3.91 K and 3.94 K in the clean-clone run of 29ecb54.
     - ``make spread`` (100 samples, recorded) and the 20-sample rows in CI.
   * - E5
     - Without VDDD the bias outputs would turn on.
     - Serious
     - Each output passes a series switch, a PMOS beside an NMOS, closed only while EN is high
       and VDDD is present (a NOR of the power-down line and ABSENT), so without VDDD the
       reference runs on VDD and both outputs carry nothing.
     - Own rows ``bias_iptat_without_vddd`` and ``bias_iconst_without_vddd`` (supply_order, after the
       VDD ramp and after VDDD was removed, 1 nA) and ``bias_iptat_disabled`` and
       ``bias_iconst_disabled`` (enable, 1 nA), every corner.
   * - F1
     - The filter's bypass did not fire when VDD came back from a dip that the core survived:
       at 105 C, 100 us after VDD returned from 1.3 V held 1 ms, VREF was 2.25 % off at tt,
       3.91 % at slow_cold and 0.97 % at fast_hot; and the timer counted from the kick's
       release, so a 1 ms ramp at slow_cold let the bypass go at 2.09 V.
     - Serious
     - The bypass timer is emptied by every event that moves Vref: a dead core, VDD below its
       range (a new supply detector), a code load (LOAD through a level shifter) and VDDD still
       absent, with a free input for an enable. The hold counts once the last of them lets go.
     - Own rows ``brownout`` (every corner, -40 and 105 C), ``code_change`` and
       ``vddd_late_settle``; fault ``supply_reset_removed`` on the brownout row; the block bench
       ``ramp_slow`` at slow_cold with a 1 ms ramp and at fast_hot with 10 ms, in the design
       notes.
   * - F2
     - The noise stretch was recorded as out of reach, but the core's noise is 1/f up to about
       100 kHz, so a lower filter pole reaches it with no more current.
     - Serious
     - R_f of about 16 Mohm into 40 pF, a pole near 250 Hz, with the bypass of F1. The
       stretch row is met and the pending list is empty.
     - ``noise_int_stretch`` at every corner; own row ``filter_leakage``; the start-up and
       brownout rows.
   * - F3
     - Supply rejection fell above 1 kHz and no bench printed it.
     - Minor
     - The lower pole of F2 raises it; the psrr bench prints 10 kHz, 100 kHz and 1 MHz and the
       datasheet's curve marks them.
     - psrr at every corner.
   * - F4
     - The register reset to 0x557 while the trim at tt chose hot code 6.
     - Minor
     - The reset word is now 0x556, the trim's codes at tt, which fifteen of the twenty mismatch
       samples share for the hot code; the logic bench reads its reset word from the typical
       codes.
     - trim at tt; ``logic_reset`` and ``logic_tb``.
   * - G1
     - A 50 ns LOAD strobe left the bypass off; the documents did not say that bias_tc sweeps
       without the HSPICE mode.
     - Minor
     - Documents ask a 1 us strobe and name the mode.
     - Documents only.

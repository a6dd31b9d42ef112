# Sapflat

Sapflat is a curvature-compensated bandgap reference on SKY130 for the laser-bias and receiver-bias
circuits of an optical-link transceiver. It gives 1.2238 to 1.2244 V at 27 °C over the corners
(results table) from a 3.0 to 3.6 V supply, over -40 to 105 °C. A first-order core of a 1:8
`pnp_05v5_W3p40L3p40` pair, a `res_high_po` ratio and a two-stage error amplifier makes a PTAT
current. The output branch turns it into Vref = VBE3 + I_PTAT·R_out, and two piecewise-linear
segments inject a small current into R_out below a cold breakpoint (-4.77 °C at tt) and above a
hot one (54.16 °C at tt, both from the trim bench of the run named under Results). Three 4-bit
codes set the slope and the two segment strengths. A 16 MΩ resistor into the 40 pF on VREF filters
the core's 1/f noise above about 250 Hz, and a switch shorts the resistor for about 110 µs after
every event that moves Vref: the core's start, a return of VDD into its range, a code load and
VDDD's arrival. Two bias-current outputs source about 5 µA each from cascoded copies: IPTAT, a copy
of the core's PTAT current, and ICONST, a PTAT and a CTAT share summed so that it stays within
about 90 ppm/°C. They carry nothing while EN is low or VDDD is absent. EN low powers the reference
down to tens of nA with VREF pulled to VSS. Every analog device is a 5 V part of the kit; only the
code, LOAD and EN pins are at 1.8 V logic levels.

```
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
   mirror_bank PTAT copy ------------------> bias_out --> IPTAT  (switches closed only
   mirror_bank PTAT share + ctat_gen CTAT --> bias_out --> ICONST  with EN high and VDDD up)
   VDDD (1.8 V) --> sapflat_trim --> level_shift x12 --> slope, cold and hot switches
   CLK SDI LOAD RST_N  (12-bit register)  vddd_detect: code 0 while VDDD is absent
                    LOAD --> level_shift --> bypass timer
                    EN --> inverter --> level_shift --> power-down switches
```

The user guide is [doc/datasheet.rst](doc/datasheet.rst): pins, the register map and its load
sequence, the electrical table at each corner and over 20 mismatch samples, the error budget from
the model, the curves and the production trim procedure.

## Results

The figures below come from a clean-clone run of `.ci/run` with an empty HOME on commit edfa353
(`make sim`, then `signoff run` of every configuration, 2026-12-26, 87 minutes 22 seconds on 8 cores), with the
typical codes slope 5, cold 5 and hot 6, and with both bias outputs loaded by their next stages. `q_array`, `r_ratio` and `ea_input` are drawn and
simulated from their extracted netlists (capacitance only), and every other block is simulated
from its schematic with estimated wire loads, so `signoff` reports the whole-circuit rows as met
on the schematic; the three leaf rows are extracted with wire resistance. TC is the box method over -40 to 105 °C in
1 °C steps after the trim search at each corner or sample. The model row compares the Verilog-A
model, fitted at each corner from block simulations, with the whole circuit. Every row of the
specification and its figures, and the mismatch samples one by one, are in the
[datasheet](doc/datasheet.rst).

| Figure | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| Vref | 1.10 to 1.35 V | 1.2237 V | 1.2243 V | 1.2231 V | schematic |
| TC after trim | 12 (tt), 20 ppm/°C | 2.90 | 3.69 | 3.11 | schematic |
| TC over 20 mismatch samples at tt | 30 ppm/°C | 2.62 to 3.94 | | | schematic |
| noise at 100 kHz | 400 nV/√Hz | 1.62 | 1.32 | 2.00 | schematic |
| noise from 10 Hz to 100 kHz (stretch) | 60 µVrms | 51.1 | 48.3 | 53.3 | schematic |
| noise from 0.1 to 10 Hz, rms and 6.6 times rms (printed, not a row) | | 59.0 and 389 µV | 57.8 and 381 µV | 59.1 and 390 µV | schematic |
| PSRR at 1 kHz | 45 dB | 86.4 | 87.3 | 85.2 | schematic |
| PSRR at 1 kHz, typical codes and segment codes 14 (own row) | 60 dB | 86.4 | 87.3 | 85.2 | schematic |
| PSRR at 1 kHz, segment codes 14, worse of -40 and 105 °C (own row) | 60 dB | 85.2 | 84.4 | 86.1 | schematic |
| supply current at 27 °C, 3.3 V, both bias outputs loaded | 80 µA | 57.3 µA | | | schematic |
| smaller phase margin of the two loops | 50° | 64.1° | 60.0° | 62.5° | schematic |
| smaller gain margin of the two loops (own row) | 10 dB | 15.9 | 14.9 | 16.6 | schematic |
| DC loop gain of the error amplifier's loop (own row) | 70 dB | 88.1 | 90.1 | 84.2 | schematic |
| start-up error 100 µs after a 10 µs ramp to 3.0 V, -40 and 105 °C | 1 % | 0.0058 % | 0.0058 % | 0.0034 % | schematic |
| start-up error 100 µs after a 10 µs ramp to 3.6 V, -40 and 105 °C (own row) | 1 % | 0.0078 % | 0.0079 % | 0.0061 % | schematic |
| start-up error 100 µs after PG is let go, -40 and 105 °C (own row) | 1 % | 0.0059 % | 0.0056 % | 0.0039 % | schematic |
| error 100 µs after VDD returns from 1.3 V for 1 ms and 1.7 V for 50 µs, -40 and 105 °C (own row) | 1 % | 0.0068 % | 0.0060 % | 0.0065 % | schematic |
| error 100 µs after LOAD moves the slope code by ten steps (own row) | 0.1 % | 0.0014 % | 0.0017 % | 0.0071 % | schematic |
| settling within 0.1 % after VDDD arrives late (own row) | 100 µs | 15.5 µs | 19.1 µs | 14.1 µs | schematic |
| drop across the filter resistor from leakage out of VREF (own row) | 0.1 mV | 0.020 mV | 0.021 mV | 0.048 mV | schematic |
| model against transistors, largest gap | 0.5 mV | 0.084 mV | 0.094 mV | 0.056 mV | model and schematic |
| worst slope step against the mean step (own row) | 10 % | 0.09 | 0.15 | 0.05 | schematic |
| Vref with VDDD absent (code 0) (own row) | 1.10 to 1.35 V | 1.2142 V | 1.2146 V | 1.2076 V | schematic |
| error 100 µs after EN rises, -40 and 105 °C (own row) | 1 % | 0.0065 % | 0.0055 % | 0.0051 % | schematic |
| supply current 500 µs after EN falls (own row) | 1 µA | 0.027 µA | 0.011 µA | 0.049 µA | schematic |
| Vref 500 µs after EN falls (own row) | 10 mV | 0.011 mV | 0.009 mV | 0.016 mV | schematic |
| VREF output impedance at DC and at 1 kHz (own rows) | 20 and 10 MΩ | 16.0 and 3.6 MΩ | 17.2 and 3.3 MΩ | 14.8 and 4.0 MΩ | schematic |
| DC load on VREF for a 0.1 % drop (own row) | at least 0.05 nA | 0.076 nA | 0.071 nA | 0.083 nA | schematic |
| model's Vref with EN low (own row) | 0.1 mV | 0 | 0 | 0 | model |
| IPTAT with its pin at 0 V, 27 °C (own row) | 4.5 to 5.5 µA | 5.102 µA | | | schematic |
| IPTAT with its pin at VDD − 1 V against 0 V, at the corner's temperature (own row) | 1 % | 0.012 % | 0.013 % | 0.102 % | schematic |
| IPTAT's exponent against absolute temperature, -40 to 105 °C (own row) | at least 80 % | 86.49 % | 86.35 % | 86.66 % | schematic |
| ICONST box TC, -40 to 105 °C (own row) | 200 ppm/°C | 78.25 | 89.46 | 73.48 | schematic |
| Vref's change when both bias outputs go from open to loaded (own row) | 0.1 mV | under 0.0001 mV | under 0.0001 mV | under 0.0001 mV | schematic |
| IPTAT and ICONST with VDDD absent, the larger (own rows) | 1 nA | 0.0037 nA | 0.0032 nA | 0.0149 nA | schematic |
| IPTAT and ICONST with EN low, the larger (own rows) | 1 nA | 0.0030 nA | 0.0025 nA | 0.0091 nA | schematic |
| model's ICONST against transistors, largest gap, -40 to 105 °C (own row) | 1 % | 0.017 % | 0.023 % | 0.012 % | model and schematic |
| breakpoint spread over 20 samples at tt, cold and hot (own rows) | 4 K | 3.54 K and 2.71 K | | | schematic |
| q_array dVBE over VT ln 8 | 0.99 to 1.04 | 1.0171 | 1.0164 | 1.0186 | extracted |
| r_ratio R_out over R1 | 9.2 to 9.8 | 9.5433 | 9.5427 | 9.5442 | extracted |
| r_ratio trim segments against their binary weights (own row) | 1 % | 0.066 % | 0.060 % | 0.073 % | extracted |
| ea_input offset, 20 samples | ±5 mV (3σ) | -1.67 to +1.78 mV | | | extracted |
| largest distance between a matched group's centroids, each drawn cell (own rows) | 1 µm | 0.234 µm | | | layout |
| trim register: unknown outputs after reset, bench failures around the model | 0 | 0 and 0 | | | logic |
| register flow: violations, worst slack slow and fast (5 % derate) | 0, 0 ns | 0, 0.5092 and 0.163 ns | | | flow |

The start-up, held start-up and brownout errors are the worse of the two temperature ends. VREF's
DC output resistance is 16.0 MΩ at tt, 17.2 MΩ at slow_cold and 14.8 MΩ at fast_hot (noise
bench, `rout_mohm`), so a DC load of 1 nA moves Vref by 15 to 17 mV. Untrimmed, at the reset
codes, the 20 samples at tt spread over TC 3.5 to 17.5 ppm/°C and Vref 1.2066 to 1.2363 V at 27 °C (σ
8.3 mV); the datasheet gives each sample. The reset codes are the trim search's choice at
tt. Over 100 mismatch samples at tt the breakpoints spread by 3.27 K (cold) and 3.26 K (hot) (`make spread`
on commit f07099c, whose circuit is that of 29ecb54, 7.6 minutes on 6 cores), against the rows' 4 K.
The redrawn input stage lists its devices in another order, so every sample draws anew; the same
command on cc2640b had read 2.88 K and 2.49 K. The enable's devices and then the bias outputs' redrew
the samples again, and `make spread` was not run again on either circuit; the 20-sample rows of
the run named above read 3.54 K and 2.71 K.

The noise stretch is met at every corner, with a 16 MΩ filter resistor into 40 pF, and
`signoff/pending` is empty. `signoff run` ended SIGNOFF PASS on all four configurations.

## Output filter and its bypass

The filter's time constant is about 640 µs, so a switch across R_f lets VREF follow the core
after every event that moves Vref. A timer in the start-up block holds the switch on for about
110 µs at tt and 27 °C after the last event lets go (a probe of the switch's gate in the run bench
at tt, outside sign-off). The settling figures come from the run named under Results,
the worst over the corners (and over both temperature ends where the bench steps them).

| Event | What fires the timer | Settling |
|---|---|---|
| power-up | the kick, while the core is dead | 0.0079 % off 100 µs after a 10 µs ramp to 3.0 or 3.6 V (startup) |
| supply dip and return | VDD below 2.29 to 2.46 V | 0.0068 % off 100 µs after VDD returns from 1.3 V for 1 ms or 1.7 V for 50 µs (brownout) |
| code load | LOAD high | for a 1 µs LOAD strobe: 0.0071 % off 100 µs after LOAD, within 0.1 % after 11.7 to 15.2 µs, for a step of 14.9 to 24.3 mV (code_change) |
| VDDD's arrival | VDDD absent | within 0.1 % 14.1 to 19.1 µs after a late 10 µs VDDD edge (supply_order) |
| EN's rise | EN low | 0.0065 % off 100 µs after EN rises on a 100 ns edge, -40 and 105 °C (enable) |

While VDDD is absent the bypass stays on, so the filter does not act in that mode. The supply
detector's threshold comes from the block bench `supply_detect` on a supply falling at 1 V/ms.

![Output noise density at the three corners](doc/noise_density.png)

![Vref against temperature after trim at each corner](doc/vref_trim_corners.png)

The curves come from the trim bench of the clean-clone run named above (`make plots` on its
`build/signoff/sapflat`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VDDD | supply | 1.8 V logic supply of the code pins; while it is absent every code switch is held at code 0 (Vref 1.2076 to 1.2146 V over the corners, results table above) |
| VSS | supply | ground |
| VREF | output | reference, with 40 pF of MIM on chip behind the 16 MΩ filter resistor, so its DC output resistance is 14.8 to 17.2 MΩ and 1 nA of load costs 15 to 17 mV; drive a gate or a buffer only (the benches load it with a 20/1 gate and 2 pF) |
| SLOPE[3:0] | input | output-resistor trim; a higher code adds resistance and tilts Vref up with temperature |
| COLD[3:0] | input | cold segment strength |
| HOT[3:0] | input | hot segment strength |
| LOAD | input | the register's load strobe at VDDD levels; hold it high for at least 1 µs so that the filter's bypass fires (Trim register) |
| EN | input | enable at VDDD levels: high runs the reference, low powers it down with VREF at VSS; while VDDD is absent the reference runs whatever EN is |
| IPTAT | output | PTAT current sourced into the next stage, a copy of the core's I_PTAT, about 5 µA at 27 °C at tt; compliance from 0 to VDD − 1 V; off (under 1 nA) while EN is low or VDDD is absent |
| ICONST | output | temperature-stable current sourced into the next stage, about 5 µA; compliance from 0 to VDD − 1 V; off like IPTAT |

Supply current counts VDD and VDDD together, with both bias outputs sourcing their currents into
their next stages (every whole-circuit bench loads each with a diode-connected `nfet_g5v0d10v5` of
4/4). An unused output may be left open (the bias_out bench opens both, and Vref does not move) or
tied to VSS, where it still draws its current.

## Modes

| Mode | EN | VDDD | What runs | Supply current | VREF | IPTAT and ICONST |
|---|---|---|---|---|---|---|
| enabled | high | 1.8 V | everything, at the codes on the pins | 57.3 µA at tt with both bias outputs loaded (run) | Vref at the codes | on, 5.10 and 4.97 µA at tt (run) |
| disabled | low | 1.8 V | nothing: bias lines cut at their sources, the start-up held | 0.011 to 0.049 µA (enable) | pulled to VSS (0.009 to 0.016 mV, enable) | off, 0.009 nA at most (enable) |
| VDDD absent | either | 0 V | the reference on VDD alone at code 0 | 49.9 µA peak on a VDD ramp at tt (supply_order) | 1.2076 to 1.2146 V at code 0 (supply_order) | off, 0.015 nA at most (supply_order) |

When EN rises, the start-up restarts the core and the filter's bypass is held on as after
power-up, so Vref is within 0.0065 % of its final value 100 µs after the edge at -40 and 105 °C at
every corner (enable bench). If VDDD is lost while EN is low, the reference restarts on VDD alone
within 50 µs (block bench `enable_vddd_lost`). VREF's output impedance is 14.8 to 17.2 MΩ at DC and 3.3 to 4.0 MΩ
at 1 kHz, so a DC load of only 71 to 83 pA moves Vref by 0.1 % (vref_load bench): buffer VREF for any DC
load. The figures come from the run named under Results, on the schematic with the three core leaves
extracted; the restart after a VDDD loss comes from the block bench, on the schematic.

## Bias-current outputs

IPTAT and ICONST source about 5 µA each into the next stage, from 0 to VDD − 1 V. IPTAT is a
cascoded copy of the core's I_PTAT, VT ln 8 / R1, so it follows absolute temperature to the power
0.86 to 0.87 (the poly resistors' own TC takes the rest). ICONST sums a PTAT copy and a copy of the
CTAT generator's VBE / R_c; its box TC from -40 to 105 °C is 73 to 89 ppm/°C in the sweeps of the
bias_tc bench, and what is left is the curvature of VBE. Both move with the resistor corner: at 27
°C ICONST is 4.41, 4.97 and 5.77 µA and IPTAT 4.52, 5.10 and 5.94 µA at slow_cold, tt and fast_hot
(bias_tc bench). That bench sweeps without the kit's HSPICE compatibility mode (`ngbehavior=hsa`),
which the kit's own ngspice set-up asserts and the plain benches run in. In that mode the CTAT
generator's units of W = 1 µm, the edge between two of the kit's model bins, fall in the other bin,
so ICONST differs and its box TC reads higher at slow_cold and fast_hot; IPTAT is the same in both
modes. Each output passes a series switch that closes only with EN high and VDDD present, so a link
that drops its 1.8 V domain is left with no bias current flowing into its laser while VREF keeps
running. The switches close slowly: after EN rises at tt, IPTAT reaches half its current 22 µs
later and ICONST 28 µs later (a scratch run of the enable bench's deck from the run named under
Results, with two more measures, outside sign-off). Loading both outputs moves Vref by less than
0.1 µV (bias_out bench). The other figures come from the run named under Results, on the schematic
with the three core leaves extracted.

![IPTAT and ICONST against temperature at the three corners](doc/bias_outputs.png)

## Trim register

The codes come from `rtl/sapflat_trim.sv`, which runs on VDDD with sky130hd cells. It holds
code[11:0] = {SLOPE[3:0], COLD[3:0], HOT[3:0]}, which you shift in on SDI, MSB first, on the rising
edge of CLK and then copy onto the code pins with a rising edge of LOAD. RST_N low resets the
register to 0x556 (slope 5, cold 5, hot 6), so the code pins stay at the typical codes until you
write it. Keep LOAD half a CLK period away from every rising edge of CLK, which is what the flow's
constraints assume, and hold it high for at least 1 µs, the strobe of the `code_change` bench.
LOAD reaches the bypass timer only as a level, and nothing stretches a short strobe: a shorter
one, such as half a period of a 10 MHz CLK, loads the word but leaves the filter's bypass off, so
Vref then settles through the filter's 640 µs time constant. Only LOAD's rising edge copies the
word, so CLK may run on while LOAD is high.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | serial clock, 10 MHz or slower |
| RST_N | input | asynchronous reset to 0x556, active low |
| SDI | input | serial data, sampled on the rising edge of CLK |
| LOAD | input | strobe, whose rising edge copies the shift register onto the code pins; hold it high for at least 1 µs |

The figures below come from the clean-clone run of edfa353 named under Results (the register's
RTL and flow; the logic bench drives the fitted model). The whole-circuit run bench loads the typical codes through the register in `d_cosim`, and gives
the Vref and supply current of the results table above at all three corners.

| Figure | Limit | Result |
|---|---|---|
| output bits unknown after reset (logic_reset) | 0 | 0 |
| routing and antenna violations (flow) | 0 | 0 |
| worst slack at the slow corner, 5 % derate (flow) | 0 ns | 0.5092 ns |
| worst slack at the fast corner, 5 % derate (flow) | 0 ns | 0.1630 ns |
| derate applied (flow) | 5 % | 5.00 % |
| failures of the bench around the model (logic_tb) | 0 | 0 |

The flow takes about a minute on two cores. `logic_tb` fits the model from its own block
simulations at tt, then loads two unequal words through the register into it; on a copy with the
latch on the falling edge of LOAD (the fault `latch_edge`) it reads 6 failures in the same run.

## Using the project

You need ngspice 45 with its shared library and `d_cosim`, the sky130A kit under `$PDK_ROOT`, Python 3 with
NumPy, pytest and gdstk (and matplotlib for `make plots`), Magic and KLayout for the layout, Icarus Verilog 13 and OpenVAF for the
logic benches, OpenROAD-flow-scripts under `$FLOW_HOME` for the register's flow, and `signoff`, the sign-off command
that judges the design against the locked limits in `signoff/*.limits.toml`. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list.

```
make sim      # whole circuit at tt: Vref and supply current, then the trim search's TC
make model    # model fit and its agreement with the transistors at tt, then the model over all 4096 codes
make test     # pytest, then signoff run on every configuration in signoff/
make spread   # the breakpoints bench over 100 mismatch samples at tt, then each breakpoint's mean and sigma
make blocks   # block benches at their worst corners, outside sign-off
make crossings  # each block's shortest bench at the crossings of the ranges, into build/crossings.txt
make wires    # slope steps and Vref with the drawn cells extracted with wire resistance, outside sign-off
make sizing   # gm/ID tables and the pnp fit from the kit
make layout   # build/gds/q_array.gds, ea_input.gds and r_ratio.gds from layout/build.py
make logic    # build/logic/sapflat_trim, the register compiled for d_cosim
make flow     # the register from RTL to routed layout in build/flow, and its timing at both corners
make plots    # the datasheet's curves and the layout pictures in doc/, from the run that make signoff leaves
make datasheet  # make plots, then the datasheet's generated tables: electrical, mismatch samples, error budget
```

`.ci/run` installs what the checks use and runs both `make sim` and `make test` on the checkout, as
a new user would. On 8 cores the clean-clone run of edfa353 beside `../shared`, where the lock is
compared too, took 87 minutes 22 seconds: the whole-circuit rows 57.4 minutes, of which the 23 trim
searches take most (each alone takes about 430 s at tt, and 650 to 1160 s with eight sharing the
cores in the run of b28207d), and the nine planted faults of the whole circuit 18.5 minutes.
The run of b6bda2c, before the bias outputs, took 56 minutes 55 seconds, and that of 29ecb54,
before EN, 31 minutes 42 seconds with two cores' worth of other runs on the machine. All miss the
aim of 20 minutes, and 2 cores would need well over CI's 120 minutes; CI runs on 8 cores here.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a file; `pwl_segment.spice`, `r_ratio.spice` and `ctat_gen.spice` are written by the scripts beside them |
| `benches/` | sign-off benches, the shared fixture and the typical codes; `benches/blocks/` holds the block benches and `benches/logic/` the register's reset testbench |
| `rtl/` | the trim register in SystemVerilog |
| `flow/` | the register's OpenROAD-flow-scripts configuration, constraints and per-corner timing script |
| `sapflat/` | box-method TC, the sequential code search over measured breakpoints, noise integration, the model fit, the trim, breakpoints and model benches, the breakpoint-spread summary, the check of a bench log for a transient operating point, the centroid measurement of the drawn cells, and the register's benches and flow script |
| `model/` | the Verilog-A model of the reference for OpenVAF, whose parameters the model bench fits from block simulations at each corner |
| `sizing/` | gm/ID sweeps and the pnp fit |
| `layout/` | the gdstk script that draws the leaf cells from the kit's own device layouts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its generated tables and curves, the design notes, the design review table, the layout pictures, and the scripts that make them |
| `tests/` | pytest cases, and in `tests/faults/` the planted faults, each a patch that its first lines call a deliberate test bug |

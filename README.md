# Sapflat

Sapflat is a curvature-compensated bandgap reference on SKY130 for the laser-bias and receiver-bias
circuits of an optical-link transceiver. It gives about 1.224 V from a 3.0 to 3.6 V supply over
-40 to 105 °C. A first-order core of a 1:8 `pnp_05v5_W3p40L3p40` pair, a `res_high_po` ratio and a
two-stage error amplifier makes a PTAT current. The output branch turns it into
Vref = VBE3 + I_PTAT·R_out, and two piecewise-linear segments inject a small current into R_out
below a cold breakpoint (about -5 °C) and above a hot one (about 55 °C). Three 4-bit codes set the
slope and the two segment strengths. Every analog device is a 5 V part of the kit; only the code
pins are at 1.8 V logic levels.

```
                         VDD (3.0 to 3.6 V)
      +------------+-------------+-------------+--------------+
      |            |             |             |              |
   startup    mirror_bank   error_amp       ctat_gen     pwl_segment x2
      |       PTAT copies   (ea_input)      I_CTAT =     cold and hot
      +--PG-->   | A  | B  | VREF  ^  ^     VBE/R_c      |
                 v    v    v       |  |       |           | injected
             q_array  r_ratio  <---+--+       +---------->+ current
             Q1, Q2   R1, R_out, R_c                      |
                      slope_trim switches                 v
                               |                         VREF --- C_f 30 pF
                               Q3
                         VSS
   VDDD (1.8 V) --> level_shift x12 --> slope, cold and hot switches
                    vddd_detect: code 0 while VDDD is absent
```

## Results

Every figure below comes from the schematic with estimated wire loads, in the whole run
`signoff run signoff/sapflat.toml` of 2026-12-24 (its `spec/values.csv`), with the typical codes
slope 5, cold 5 and hot 7. TC is the box method over -40 to 105 °C in 1 °C steps after the trim
search at each corner.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Vref | 1.10 to 1.35 V | 1.2239 V | 1.2247 V | 1.2234 V |
| TC after trim | 12 (tt), 20 ppm/°C | 3.31 | 3.72 | 3.02 |
| TC with both segments off | reported | 21.74 | 20.00 | 19.84 |
| worst TC over 20 mismatch samples | 30 ppm/°C | 9.62 | | |
| noise at 100 kHz | 400 nV/√Hz | 140.8 | 109.5 | 178.6 |
| noise from 10 Hz to 100 kHz (stretch) | 60 µVrms | 119.1 | 109.5 | 128.5 |
| PSRR at 1 kHz | 45 dB | 74.5 | 73.1 | 70.2 |
| PSRR at 1 kHz, segment codes 14, -40 and 105 °C | 45 dB | 79.0, 76.5 | 74.3, 70.0 | 81.5, 70.2 |
| supply current at 27 °C, 3.3 V | 80 µA | 45.6 µA | | |
| smaller phase margin of the two loops | 50° | 67.9° | 63.5° | 71.5° |
| start-up error 100 µs after a 10 µs ramp to 3.0 V, -40 and 105 °C | 1 % | below 0.0001 % | below 0.0001 % | below 0.0001 % |

The mismatch samples carry the kit's MOS and resistor mismatch only; the pnp's own seeded draw is
not built yet. The integrated-noise stretch is missed. `q_array`, `r_ratio` and `ea_input` are now drawn
and simulated from their extracted netlists, which the table above predates. The model and the
trim register are not built yet, and `signoff/pending` lists them with every other open item.

![Vref against temperature at tt](doc/vref_trim_tt.png)

The curve comes from the trim run at tt on the schematic (`make sim`, then `make plots`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VDDD | supply | 1.8 V logic supply of the code pins; while it is absent every code switch is held at code 0 (Vref about 1.215 V) |
| VSS | supply | ground |
| VREF | output | reference, with 30 pF of MIM on chip; the benches load it with a 20/1 gate and 2 pF |
| SLOPE[3:0] | input | output-resistor trim; a higher code adds resistance and tilts Vref up with temperature |
| COLD[3:0] | input | cold segment strength |
| HOT[3:0] | input | hot segment strength |

The trim register will hold code[11:0] = {SLOPE[3:0], COLD[3:0], HOT[3:0]}, shifted in MSB first,
and reset to 0x557. Supply current counts VDD and VDDD together.

## Using the project

You need ngspice 45 with its shared library, the sky130A kit under `$PDK_ROOT`, Python 3 with
NumPy, pytest and gdstk, Magic and KLayout for the layout, and `signoff`, the sign-off command
that judges the design against the locked limits in `signoff/*.limits.toml`. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list.

```
make sim      # whole circuit at tt: Vref and supply current, then the trim search's TC
make test     # what CI runs: pytest, then signoff run on every configuration in signoff/
make blocks   # block benches at their worst corners, outside sign-off
make crossings  # each block's shortest bench at the crossings of the ranges, into build/crossings.txt
make sizing   # gm/ID tables and the pnp fit from the kit
make layout   # build/gds/q_array.gds, ea_input.gds and r_ratio.gds from layout/build.py
make plots    # the curve above, from the trim run of make sim, and the layout pictures in doc/
```

`.ci/run` installs what the checks use and calls `make test`. A whole `signoff run` takes about
6 to 9 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a file; `pwl_segment.spice`, `r_ratio.spice` and `ctat_gen.spice` are written by the scripts beside them |
| `benches/` | sign-off benches, the shared fixture and the typical codes; `benches/blocks/` holds the block benches |
| `sapflat/` | box-method TC, the sequential code search over measured breakpoints, noise integration, and the trim and breakpoints benches |
| `sizing/` | gm/ID sweeps and the pnp fit |
| `layout/` | the gdstk script that draws the leaf cells from the kit's own device layouts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the design review table, the datasheet curve and the layout pictures with their scripts |
| `tests/` | pytest cases, and in `tests/faults/` the planted faults, each a patch that its first lines call a deliberate test bug |

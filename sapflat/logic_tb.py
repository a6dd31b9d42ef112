"""Trim register bench around the Verilog-A model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sapflat import model, trim
from sapflat.icarus import LogicError, compile_sources
from sapflat.register_stimulus import CODE_PINS, HIGH, pulse_points, register_lines, shift_points, step

ROOT = Path(__file__).resolve().parents[1]
REGISTER_SOURCE = ROOT / "rtl" / "sapflat_trim.sv"
VDD = 3.3
VDDD = 1.8
RUN_TIMEOUT_S = 300

# codes as (slope, cold, hot); the register resets to the typical codes
RESET = trim.typical_codes()
FIRST = (3, 12, 9)
SECOND = (12, 3, 14)

# one temperature where each field acts
TEMPERATURES = {"slope": 27, "cold": -40, "hot": 105}

# Vref must match the model at the loaded code within this, and every wrong code must sit four times further off
TOLERANCE_V = 50e-6
SEPARATION = 4

# shift and strobe schedule, in seconds
BIT_TIME = 1e-6
RESET_PULSE = (0.5e-6, 1.0e-6)
SHIFTS = ((4e-6, FIRST), (34e-6, SECOND))
# load stays high long enough to read Vref before its falling edge
LOADS = ((20e-6, 30e-6), (50e-6, 60e-6))
STOP = 64e-6
WINDOW = 0.5e-6
CHECKPOINTS = (
    ("reset", 3e-6, RESET),
    ("first_shifted", 19e-6, RESET),
    ("first_loaded", 25e-6, FIRST),
    ("first_held", 33e-6, FIRST),
    ("second_shifted", 49e-6, FIRST),
    ("second_loaded", 55e-6, SECOND),
    ("second_held", 63e-6, SECOND),
)

ERROR_PATTERN = re.compile(r"\bError\b|\bERROR\b|error:|Fatal|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|Could not find|can't find|not found|No such file|singular matrix")


def model_card_file(folder, environment=os.environ):
    """Fit the model from the block simulations at this run's corner and return its card's path.

    The card defines the model name sapflat_card for the module sapflat_model. The fit reads the
    corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as the model bench does, and shares no result
    with it.
    """
    settings = trim.settings_from({**environment, "SIGNOFF_DIR": str(folder)})
    try:
        return model.fitted_card(settings)
    except (RuntimeError, ValueError) as error:
        raise LogicError(f"model fit: {error}") from None


def word(code):
    slope, cold, hot = code
    return (slope << 8) | (cold << 4) | hot


def code_of(value):
    return ((value >> 8) & 15, (value >> 4) & 15, value & 15)


def word_bits(value):
    return [(value >> bit) & 1 for bit in range(11, -1, -1)]


def reverse_field(value):
    return int(f"{value:04b}"[::-1], 2)


def wrong_codes(expected):
    """Codes that a register with a fault in its fields, order or strobe would show instead."""
    slope, cold, hot = expected
    candidates = {RESET, FIRST, SECOND,
                  (slope, hot, cold), (cold, slope, hot), (hot, cold, slope),
                  (reverse_field(slope), cold, hot), (slope, reverse_field(cold), hot),
                  (slope, cold, reverse_field(hot)),
                  code_of(int(f"{word(expected):012b}"[::-1], 2))}
    candidates.discard(expected)
    return sorted(candidates)


def fixed_code_deck(card, osdi, temperature, codes):
    """A DC deck with one model instance for each code, its pins tied to VDDD or VSS."""
    lines = [f"* Sapflat model at fixed codes, {temperature} C", f".include {card}",
             f"vsupply vdd 0 {VDD}", f"vlogic vddd 0 {VDDD}", f".temp {temperature}",
             "* every instance's bias outputs into one held node", "vbias bias 0 1", ""]
    names = []
    for code in codes:
        name = f"vref_{word(code):03x}"
        pins = ["vddd" if bit else "0" for bit in word_bits(word(code))]
        lines.append(f"nfixed_{word(code):03x} vdd vddd 0 {name} " + " ".join(pins) + " vddd bias bias sapflat_card")
        lines.append(f"rfixed_{word(code):03x} {name} 0 1e9")
        names.append(name)
    lines += ["", ".control", "set num_threads=1", f"pre_osdi {osdi}", "op"]
    lines += [f"print v({name})" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(card, osdi, compiled, temperature):
    """The register in d_cosim shifting and strobing both codes into the model."""
    clock, data = shift_points([(start, [HIGH if bit else "0" for bit in word_bits(word(code))])
                                for start, code in SHIFTS], BIT_TIME)
    reset = pulse_points(HIGH, [(RESET_PULSE[0], "0"), (RESET_PULSE[1], HIGH)])
    load = pulse_points("0", [edge for rise, fall in LOADS for edge in ((rise, HIGH), (fall, "0"))])
    lines = [f"* Sapflat trim register into the model, {temperature} C", f".include {card}",
             f".param vddd={VDDD}", f"vsupply vdd 0 {VDD}", f"vlogic vddd 0 {VDDD}", f".temp {temperature}", ""]
    lines += register_lines(compiled, reset, clock, data, load, pin_cap="100f")
    lines += ["", "* model on the code pins",
              "nmodel vdd vddd 0 vref " + " ".join(CODE_PINS) + " vddd iptat iconst sapflat_card",
              "viptat iptat 0 1", "viconst iconst 0 1", "",
              ".options reltol=1e-6 vntol=1e-9",
              ".control", "set num_threads=1", f"pre_osdi {osdi}", "save v(vref)",
              f"tran 10n {STOP * 1e6:g}u"]
    for name, time, _ in CHECKPOINTS:
        lines.append(f"meas tran {name} avg v(vref) from={(time - WINDOW) * 1e6:g}u to={time * 1e6:g}u")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    """Run one deck in batch and return its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LogicError("ngspice is not installed")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} did not finish within {RUN_TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    error = ERROR_PATTERN.search(text)
    if result.returncode != 0 or error:
        raise LogicError(f"{name} failed (exit {result.returncode}{', ' + error.group(0) if error else ''}), "
                         f"see {folder / (name + '.log')}")
    return text


def printed_values(text, names):
    """Read 'name = value' lines, one for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise LogicError(f"{len(found)} values of {name} in the output, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise LogicError(f"garbled value of {name}: {found[0]}") from None
    return values


def check(measured, expected):
    """Count failures from measured Vref at each checkpoint and the model's Vref at fixed codes.

    measured maps (temperature, checkpoint) to Vref, expected maps (temperature, code) to Vref.
    """
    failures = 0
    for name, _, code in CHECKPOINTS:
        for field, temperature in TEMPERATURES.items():
            vref = measured[(temperature, name)]
            error = vref - expected[(temperature, code)]
            if abs(error) > TOLERANCE_V:
                nearest = min(expected, key=lambda key: abs(expected[key] - vref) if key[0] == temperature
                              else float("inf"))
                print(f"logic_tb: FAIL {name} at {temperature} C ({field}): {vref:.6f} V, "
                      f"{error * 1e3:+.3f} mV off code {code}, nearest listed code {nearest[1]}",
                      file=sys.stderr)
                failures += 1
        for wrong in wrong_codes(code):
            separation = max(abs(expected[(temperature, wrong)] - expected[(temperature, code)])
                             for temperature in TEMPERATURES.values())
            if separation < SEPARATION * TOLERANCE_V:
                print(f"logic_tb: FAIL {name}: code {wrong} gives Vref within {separation * 1e6:.1f} uV of "
                      f"code {code} at every temperature, so the bench cannot tell them apart", file=sys.stderr)
                failures += 1
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # SAPFLAT_MODEL_VA or --model points the bench at another source of the same interface
    default_model = Path(os.environ.get("SAPFLAT_MODEL_VA") or model.MODEL_SOURCE)
    parser.add_argument("--model", type=Path, default=default_model, help="Verilog-A source of sapflat_model")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        print(f"logic_tb: compiling {arguments.model} and {REGISTER_SOURCE.name}", file=sys.stderr, flush=True)
        osdi = model.compile_model(folder, arguments.model)
        compiled = compile_sources([REGISTER_SOURCE], folder / "sapflat_trim")
        print("logic_tb: fitting the model from block simulations", file=sys.stderr, flush=True)
        card = model_card_file(folder).resolve()
        codes = sorted({code for _, _, expected in CHECKPOINTS for code in [expected] + wrong_codes(expected)})
        measured, expected = {}, {}
        for temperature in sorted(set(TEMPERATURES.values())):
            print(f"logic_tb: model at {len(codes)} fixed codes, {temperature} C", file=sys.stderr, flush=True)
            text = run_ngspice(fixed_code_deck(card, osdi, temperature, codes), folder, f"fixed_{temperature}")
            values = printed_values(text, [f"v(vref_{word(code):03x})" for code in codes])
            for code in codes:
                expected[(temperature, code)] = values[f"v(vref_{word(code):03x})"]
            print(f"logic_tb: register shifting and strobing into the model, {temperature} C",
                  file=sys.stderr, flush=True)
            text = run_ngspice(transient_deck(card, osdi, compiled.resolve(), temperature), folder,
                               f"register_{temperature}")
            values = printed_values(text, [name for name, _, _ in CHECKPOINTS])
            for name, _, code in CHECKPOINTS:
                measured[(temperature, name)] = values[name]
                print(f"logic_tb: {temperature} C {name}: {values[name]:.6f} V, model at {code} "
                      f"{expected[(temperature, code)]:.6f} V", file=sys.stderr, flush=True)
        failures = check(measured, expected)
    except (LogicError, trim.SimulationError, OSError) as error:
        print(f"logic_tb: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

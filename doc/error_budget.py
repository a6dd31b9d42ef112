"""Error budget of the datasheet, from the fitted model of a sign-off run at each corner.

For each corner it takes the model bench's fitted card and compiled model, sweeps the model over
all 4096 codes, and repeats the sweep with the error amplifier's offset and the R_out/R1 ratio
moved by three standard deviations. Each case gives the shift of Vref at 27 C at the reset codes,
the TC at the reset codes, and the best TC over the code space, which is what a per-part trim can
recover. The noise row is the noise bench's integrated figure at the same corner. Writes
doc/error_budget.rst; edit this script, not that file.
"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from sapflat import model  # noqa: E402
from sapflat.trim import SimulationError, typical_codes  # noqa: E402
from datasheet_table import simple_table  # noqa: E402

RUN = ROOT / "build/signoff/sapflat/spec"
OUTPUT = ROOT / "doc/error_budget.rst"
CORNERS = ("tt", "slow_cold", "fast_hot")

# One standard deviation of each mismatch, with the run that measured it over 20 samples at tt.
OFFSET_SIGMA_V = 0.48e-3
OFFSET_SOURCE = "ea_input offset bench, 20 samples, extracted (signoff run signoff/ea_input.toml)"
RATIO_SIGMA = 0.0291 / 9.5357
RATIO_SOURCE = ("ratio bench, 20 samples, extracted: R_out/R1 = 9.5357, sigma 0.0291 "
                "(signoff sim signoff/r_ratio.toml ratio --corner tt --samples 20)")
ROUT_PARAMETERS = ("rout_fixed", "rseg0", "rseg1", "rseg2", "rseg3")


def cases(params):
    """Return (name, parameters) for the nominal card and each 3-sigma shift."""
    offset_up = {**params, "vos": params["vos"] + 3 * OFFSET_SIGMA_V}
    offset_down = {**params, "vos": params["vos"] - 3 * OFFSET_SIGMA_V}
    ratio_up = {**params, **{name: params[name] * (1 + 3 * RATIO_SIGMA) for name in ROUT_PARAMETERS}}
    ratio_down = {**params, **{name: params[name] * (1 - 3 * RATIO_SIGMA) for name in ROUT_PARAMETERS}}
    return [("nominal", params), ("offset +3 sigma", offset_up), ("offset -3 sigma", offset_down),
            ("R_out/R1 +3 sigma", ratio_up), ("R_out/R1 -3 sigma", ratio_down)]


def reset_row(table):
    slope, cold, hot = typical_codes()
    index = slope << 8 | cold << 4 | hot
    if int(table[index, 0]) != index:
        raise SimulationError("the code-space table is not in code order")
    return table[index]


def noise_figures(path):
    """Return {corner: integrated noise in uVrms} from the run's values.csv."""
    figures = {}
    if not path.is_file():
        raise SimulationError(f"no such file: {path}")
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == "noise_int_stretch" and record.get("where") in CORNERS:
                figures[record["where"]] = float(record["value"])
    return figures


def corner_rows(folder):
    params = model.read_card(folder / "sapflat_model.card")
    rows = []
    nominal_vref = None
    for index, (name, values) in enumerate(cases(params)):
        card = model.write_card(values, folder / f"budget_{index}.card", f"Sapflat model card, error budget case: {name}")
        # one process a sweep, because libngspice loads an OSDI model once a process
        result = subprocess.run([sys.executable, "-m", "sapflat.model", "codes", str(folder), str(card),
                                 f"budget_{index}"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationError(f"code-space sweep of {name} failed: {result.stderr.strip()[-300:]}")
        table = np.loadtxt(folder / f"budget_{index}.txt", ndmin=2)
        if table.shape != (4096, 6):
            raise SimulationError(f"budget_{index}.txt: {table.shape[0]} rows, expected 4096")
        reset = reset_row(table)
        best = table[np.argmin(table[:, 4])]
        if nominal_vref is None:
            nominal_vref = reset[5]
        rows.append((name, (reset[5] - nominal_vref) * 1e3, reset[4], best[4],
                     "{}, {}, {}".format(*(int(code) for code in best[1:4]))))
    return rows


def text_of(results, noise, run_name):
    header = ("Corner", "Case", "Vref shift at 27 C, reset codes (mV)", "TC at reset codes (ppm/C)",
              "Best TC of 4096 codes (ppm/C)", "Best codes (slope, cold, hot)")
    body = []
    for corner, rows in results.items():
        for name, shift, tc_reset, tc_best, codes in rows:
            body.append((corner, name, f"{shift:+.3f}", f"{tc_reset:.2f}", f"{tc_best:.2f}", codes))
        if corner in noise:
            vref = 1.224
            body.append((corner, "noise, 10 Hz to 100 kHz", f"{noise[corner] * 1e-3:.3f} rms "
                         f"({noise[corner] * 1e-6 / vref * 1e6:.0f} ppm)", "", "", ""))
        else:
            body.append((corner, "noise, 10 Hz to 100 kHz", "not in the run", "", "", ""))
    lines = [f".. Generated by doc/error_budget.py from the model bench's fitted cards of {run_name};",
             "   edit the script, not this file.", ""]
    lines += simple_table(header, body)
    lines += ["", f"Offset sigma {OFFSET_SIGMA_V * 1e3:.2f} mV: {OFFSET_SOURCE}.",
              "", f"Ratio sigma {RATIO_SIGMA * 100:.3f} %: {RATIO_SOURCE}.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, type=Path,
                        help="the spec folder of a signoff run of signoff/sapflat.toml")
    parser.add_argument("--name", default="signoff run signoff/sapflat.toml", help="how the table names the run")
    parser.add_argument("--output", default=OUTPUT, type=Path)
    arguments = parser.parse_args()
    try:
        results = {}
        for corner in CORNERS:
            folder = (arguments.run / "model" / corner).resolve()
            print(f"error_budget: {corner}: sweeping the model over the code space in {folder}", file=sys.stderr)
            results[corner] = corner_rows(folder)
        noise = noise_figures(arguments.run / "values.csv")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error_budget: error: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text_of(results, noise, arguments.name))
    print(f"error_budget: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

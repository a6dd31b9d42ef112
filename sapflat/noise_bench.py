"""Noise bench figures.

Reads what benches/noise.sp leaves in SIGNOFF_DIR (or the folder given): the output
spectrum from 0.1 Hz to 100 kHz as noise power (wrdata, V^2/Hz) and the contribution of every
noise source integrated from 10 Hz to 100 kHz (an ASCII raw file of ngspice's integrated plot).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sapflat.noise import density_at, integrated_rms, negative_share, read_wrdata
from sapflat.op_log import check_log

BAND = (10.0, 100e3)
LOW_BAND = (0.1, 10.0)
SPOT = 100e3
# Gaussian noise stays inside 6.6 times its rms for 99.9 % of the time.
PEAK_TO_PEAK = 6.6
NEGATIVE_LIMIT = 0.01


def read_totals(path):
    """Return {vector name: value} from a one-point ASCII raw file."""
    text = Path(path).read_text()
    if "Values:" not in text:
        raise ValueError(f"{path}: no Values section")
    head, values = text.split("Values:", 1)
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t", head)
    numbers = values.split()
    if not names or len(numbers) != len(names) + 1:
        raise ValueError(f"{path}: {len(names)} variables but {len(numbers)} values")
    table = {name: float(number) for (_, name), number in zip(names, numbers[1:])}
    if not all(math.isfinite(value) for value in table.values()):
        raise ValueError(f"{path}: a value is not finite")
    return table


def device_totals(table):
    """Keep one entry for each device: the one whose name no other entry extends."""
    names = sorted(name for name in table if name.startswith("onoise_total") and name != "onoise_total")
    # A device's total is the shortest name of its family, its parts add a suffix to it.
    devices = [name for name in names if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                                                  for other in names)]
    if not devices:
        raise ValueError("no device noise contributions")
    return {name: table[name] for name in devices}


def block_of(name):
    """Name the block of the bench's device under test that a noise entry belongs to."""
    match = re.search(r"\.xdut\.(?:xloops\.)?(x[^._]+)", name)
    return match.group(1)[1:] if match else "bench"


def block_shares(devices):
    """Return each block's share of the integrated output noise power, worst first."""
    total = sum(devices.values())
    if total <= 0:
        raise ValueError("the integrated noise power is not positive")
    shares = {}
    for name, power in devices.items():
        block = block_of(name)
        shares[block] = shares.get(block, 0.0) + power / total
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


def figures(folder):
    freqs, power = read_wrdata(Path(folder) / "noise_spectrum.txt")
    if np.any(power < 0):
        raise ValueError("the output noise power is negative somewhere")
    density = np.sqrt(power)
    totals = device_totals(read_totals(Path(folder) / "noise_totals.raw"))
    low_band = integrated_rms(freqs, density, *LOW_BAND)
    values = {
        "vn_100k_nv": density_at(freqs, density, SPOT) * 1e9,
        "vn_int_uv": integrated_rms(freqs, density, *BAND) * 1e6,
        "vn_lf_uv": low_band * 1e6,
        "vn_lf_pp_uv": PEAK_TO_PEAK * low_band * 1e6,
        "negative_share_pct": negative_share(totals) * 100,
    }

    # share of each block, and the noise of the pnp array alone
    shares = block_shares(totals)
    for block, share in shares.items():
        values[f"share_{block}_pct"] = share * 100
    values["array_int_uv"] = math.sqrt(shares.get("array", 0.0)) * values["vn_int_uv"]
    return values


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_bench: error: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        check_log(Path(folder) / "run.log")
        values = figures(folder)
    except (OSError, ValueError) as error:
        print(f"noise_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value + 0.0:.6g}")
    # Negative contributions come from fully-on 5 V NMOS switches; above 1 % the figure is not trusted.
    if values["negative_share_pct"] > NEGATIVE_LIMIT * 100:
        print(f"noise_bench: error: {values['negative_share_pct']:.3g} % of the noise power is negative", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

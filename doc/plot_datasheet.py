"""Datasheet curves from a sign-off run of the whole circuit."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/sapflat/spec"
CORNERS = ("tt", "slow_cold", "fast_hot")


class MissingRun(RuntimeError):
    pass


def table(path, columns):
    """Read a whitespace table of at least `columns` columns."""
    if not path.is_file():
        raise MissingRun(f"no such file: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 2:
        raise MissingRun(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data


def vref_after_trim(run, axes):
    for corner in CORNERS:
        data = table(run / "trim" / corner / "trim_sweep.txt", 3)
        axes.plot(data[:, 0], data[:, 1] * 1e3, label=corner)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Vref after trim, codes chosen at each corner")


def noise_density(run, axes):
    for corner in CORNERS:
        data = table(run / "noise" / corner / "noise_spectrum.txt", 2)
        # the bench sets sqrnoise, so its spectrum is in V^2/Hz
        axes.loglog(data[:, 0], np.sqrt(data[:, 1]) * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.set_title("Output noise density")


def supply_rejection(run, axes):
    for corner in CORNERS:
        data = table(run / "psrr" / corner / "psrr_curve.txt", 2)
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at the typical codes")


def start_up(run, axes):
    for corner in CORNERS:
        for temp in (-40, 105):
            data = table(run / "startup" / f"{corner}_temp_{temp}_vdd_3.0" / "startup_wave.txt", 4)
            axes.plot(data[:, 0] * 1e6, data[:, 1], label=f"{corner}, {temp} °C")
    data = table(run / "startup" / "tt_temp_-40_vdd_3.0" / "startup_wave.txt", 4)
    axes.plot(data[:, 2] * 1e6, data[:, 3], "k--", linewidth=0.8, label="VDD")
    axes.set_xlim(0, 150)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up from a 10 µs ramp to 3.0 V")


PLOTS = {
    "vref_trim_corners.png": vref_after_trim,
    "noise_density.png": noise_density,
    "psrr.png": supply_rejection,
    "startup.png": start_up,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, type=Path,
                        help="the spec folder of a signoff run of signoff/sapflat.toml")
    parser.add_argument("--name", default="signoff run signoff/sapflat.toml", help="how each figure names the run")
    parser.add_argument("--output", default=ROOT / "doc", type=Path)
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # draw each figure from its benches' files
    for name, draw in PLOTS.items():
        figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
        try:
            draw(arguments.run, axes)
        except MissingRun as error:
            print(f"plot_datasheet: error: {error}; run `signoff run signoff/sapflat.toml` first", file=sys.stderr)
            return 1
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        figure.text(0.99, 0.01, f"doc/plot_datasheet.py, {arguments.name}", fontsize=6, ha="right", va="bottom",
                    color="gray")
        figure.tight_layout()
        figure.savefig(arguments.output / name)
        pyplot.close(figure)
        print(f"plot_datasheet: wrote {arguments.output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

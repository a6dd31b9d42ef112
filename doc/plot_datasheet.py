"""Datasheet curves from a sign-off run of the whole circuit."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/sapflat/spec"
CORNERS = ("tt", "slow_cold", "fast_hot")
PSRR_MARKS_HZ = np.array([1e3, 1e4, 1e5, 1e6])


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
        line, = axes.semilogx(data[:, 0], data[:, 1], label=corner)
        # mark the frequencies that the bench prints
        marks = np.interp(np.log10(PSRR_MARKS_HZ), np.log10(data[:, 0]), data[:, 1])
        axes.plot(PSRR_MARKS_HZ, marks, "o", color=line.get_color(), markersize=4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at the typical codes")


def supply_transients(run, axes, bench, suffix, time_scale):
    """Plot VREF at both temperature ends of each corner, and the supply at tt, -40 C."""
    for corner in CORNERS:
        for temp in (-40, 105):
            data = table(run / bench / f"{corner}_temp_{temp}{suffix}" / f"{bench}_wave.txt", 4)
            axes.plot(data[:, 0] * time_scale, data[:, 1], label=f"{corner}, {temp} °C")
    data = table(run / bench / f"tt_temp_-40{suffix}" / f"{bench}_wave.txt", 4)
    axes.plot(data[:, 2] * time_scale, data[:, 3], "k--", linewidth=0.8, label="VDD at tt")
    axes.set_ylabel("voltage (V)")


def start_up(run, axes):
    supply_transients(run, axes, "startup", "_vdd_3.0", 1e6)
    axes.set_xlim(0, 150)
    axes.set_xlabel("time (µs)")
    axes.set_title("Start-up from a 10 µs ramp to 3.0 V")


def brownout(run, axes):
    supply_transients(run, axes, "brownout", "", 1e3)
    axes.set_xlabel("time (ms)")
    axes.set_title("Supply dips to 1.3 V for 1 ms and to 1.7 V for 50 µs")


def bias_outputs(run, axes):
    for corner in CORNERS:
        data = table(run / "bias_tc" / corner / "bias_tc.txt", 3)
        line, = axes.plot(data[:, 0], data[:, 1] * 1e6, label=f"IPTAT, {corner}")
        axes.plot(data[:, 0], data[:, 2] * 1e6, "--", color=line.get_color(), label=f"ICONST, {corner}")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("output current (µA)")
    axes.set_title("Bias outputs into their next stages, reset codes")


PLOTS = {
    "vref_trim_corners.png": vref_after_trim,
    "noise_density.png": noise_density,
    "psrr.png": supply_rejection,
    "startup.png": start_up,
    "brownout.png": brownout,
    "bias_outputs.png": bias_outputs,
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

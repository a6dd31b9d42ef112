"""Noise bench post-processing tests."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sapflat import noise_bench

ROOT = Path(__file__).resolve().parents[1]


def write_spectrum(folder, density, repeated=False, freqs=None, corner=None):
    """Write a white spectrum from 0.1 Hz to 100 kHz, with a 1/f part below corner if given."""
    if freqs is None:
        freqs = np.logspace(-1, 5, 121)
    rows = []
    for f in freqs:
        power = density**2 * (1 + corner / f if corner else 1)
        row = f" {f:.10e}  {power:.10e} "
        if repeated:
            row += row
        rows.append(row)
    (folder / "noise_spectrum.txt").write_text("\n".join(rows) + "\n")


def write_totals(folder, totals):
    lines = ["Title: test", "Plotname: Integrated Noise - V^2 or A^2", "Flags: real",
             f"No. Variables: {len(totals)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2" for index, name in enumerate(totals)]
    lines += ["Values:", " 0\t" + f"{list(totals.values())[0]:.15e}"]
    lines += [f"\t{value:.15e}" for value in list(totals.values())[1:]]
    (folder / "noise_totals.raw").write_text("\n".join(lines) + "\n")


TOTALS = {
    "onoise_total": 3e-8,
    "onoise_total.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5": 2e-8,
    "onoise_total.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5.id": 1.5e-8,
    "onoise_total.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5.1overf": 0.5e-8,
    "onoise_total.r.xdut.xr1.rsky130_fd_pr__res_high_po": 1e-8,
}


def run_bench(folder, log="vref_op = 1.2237\n"):
    (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, "-m", "sapflat.noise_bench", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("repeated", [False, True])
def test_white_spectrum(tmp_path, repeated):
    write_spectrum(tmp_path, 100e-9, repeated)
    write_totals(tmp_path, TOTALS)
    values = noise_bench.figures(tmp_path)
    assert values["vn_100k_nv"] == pytest.approx(100, rel=1e-6)
    assert values["vn_int_uv"] == pytest.approx(100e-9 * math.sqrt(1e5 - 10) * 1e6, rel=1e-4)
    assert values["negative_share_pct"] == 0


def test_low_band_of_white_and_flicker_noise(tmp_path):
    # 100 nV/rtHz white with its 1/f corner at 1 kHz
    write_spectrum(tmp_path, 100e-9, corner=1e3)
    write_totals(tmp_path, TOTALS)
    values = noise_bench.figures(tmp_path)
    expected = 100e-9 * math.sqrt(10 - 0.1 + 1e3 * math.log(100)) * 1e6
    print(f"low band: {values['vn_lf_uv']:.4f} uVrms against {expected:.4f}")
    assert values["vn_lf_uv"] == pytest.approx(expected, rel=1e-3)
    assert values["vn_lf_pp_uv"] == pytest.approx(6.6 * expected, rel=1e-3)
    assert values["vn_lf_uv"] != pytest.approx(expected * math.sqrt(2), rel=0.1)
    assert values["vn_lf_uv"] != pytest.approx(expected / math.sqrt(2), rel=0.1)

    # the wide band keeps its own edges
    wide = 100e-9 * math.sqrt(1e5 - 10 + 1e3 * math.log(1e4)) * 1e6
    assert values["vn_int_uv"] == pytest.approx(wide, rel=1e-3)


@pytest.mark.parametrize("freqs", [np.logspace(1, 5, 81), np.logspace(0, 5, 101), np.logspace(-1, 4.5, 111)],
                         ids=["from 10 Hz", "from 1 Hz", "to 31.6 kHz"])
def test_missing_band_edge_fails(tmp_path, freqs):
    write_spectrum(tmp_path, 100e-9, freqs=freqs)
    write_totals(tmp_path, TOTALS)
    result = run_bench(tmp_path)
    assert result.returncode == 1
    assert "outside the data" in result.stderr
    assert "vn_lf_uv" not in result.stdout


def test_factor_of_two_in_density(tmp_path):
    write_spectrum(tmp_path, 200e-9)
    write_totals(tmp_path, TOTALS)
    assert noise_bench.figures(tmp_path)["vn_100k_nv"] == pytest.approx(200, rel=1e-6)


def test_device_totals_keep_one_entry_per_device():
    devices = noise_bench.device_totals(TOTALS)
    assert devices == {
        "onoise_total.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5": 2e-8,
        "onoise_total.r.xdut.xr1.rsky130_fd_pr__res_high_po": 1e-8,
    }


@pytest.mark.parametrize("order", [1, -1])
def test_negative_device_in_either_order(tmp_path, order):
    totals = {"onoise_total": 1e-8,
              "onoise_total.m.xdut.xs.msky130_fd_pr__nfet_g5v0d10v5": -1e-8,
              "onoise_total.r.xdut.xr1.rsky130_fd_pr__res_high_po": 3e-8}
    names = list(totals)[1:][::order]
    write_spectrum(tmp_path, 100e-9)
    write_totals(tmp_path, {"onoise_total": 1e-8, **{name: totals[name] for name in names}})
    result = run_bench(tmp_path)
    assert "negative_share_pct = 25" in result.stdout
    assert result.returncode == 1
    assert "negative" in result.stderr


def test_bench_prints_figures(tmp_path):
    write_spectrum(tmp_path, 100e-9)
    write_totals(tmp_path, TOTALS)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vn_100k_nv"]) == pytest.approx(100, rel=1e-5)
    assert float(figures["vn_lf_uv"]) == pytest.approx(100e-9 * math.sqrt(9.9) * 1e6, rel=1e-5)
    assert float(figures["vn_lf_pp_uv"]) == pytest.approx(6.6 * float(figures["vn_lf_uv"]), rel=1e-5)


def test_transient_operating_point_fails(tmp_path):
    write_spectrum(tmp_path, 100e-9)
    write_totals(tmp_path, TOTALS)
    result = run_bench(tmp_path, log="Note: Transient op started\nvref_op = 1.2269\n")
    assert result.returncode == 1
    assert "transient fallback" in result.stderr


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run_bench(tmp_path).returncode == 1

    write_spectrum(tmp_path, 100e-9)
    assert run_bench(tmp_path).returncode == 1

    (tmp_path / "noise_totals.raw").write_text("Title: test\nVariables:\n\t0\tonoise_total\tvoltage^2\n")
    assert "no Values section" in run_bench(tmp_path).stderr

    write_totals(tmp_path, TOTALS)
    (tmp_path / "noise_spectrum.txt").write_text("1e1 1e-14\n1e2 oops\n")
    assert "not a number" in run_bench(tmp_path).stderr


def test_no_folder_fails():
    result = subprocess.run([sys.executable, "-m", "sapflat.noise_bench"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "give a folder" in result.stderr


def test_block_shares_add_up_by_block():
    devices = {
        "onoise_total_q.xdut.xarray.x9.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 3e-9,
        "onoise_total_q.xdut.xarray.x11.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 1e-9,
        "onoise_total.m.xdut.xamp.xinput.x1.msky130_fd_pr__nfet_g5v0d10v5": 5e-9,
        "onoise_total_r.xdut.xratio.xr1_0.rbody": 1e-9,
    }
    shares = noise_bench.block_shares(devices)
    assert list(shares) == ["amp", "array", "ratio"]
    assert shares["amp"] == pytest.approx(0.5)
    assert shares["array"] == pytest.approx(0.4)
    assert shares["ratio"] == pytest.approx(0.1)
    # the order of the entries does not change the result
    assert noise_bench.block_shares(dict(reversed(list(devices.items())))) == pytest.approx(shares)


def test_array_noise_is_its_share_of_the_total(tmp_path):
    write_spectrum(tmp_path, 100e-9)
    totals = {"onoise_total": 4e-8,
              "onoise_total_q.xdut.xarray.x9.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 1e-8,
              "onoise_total.m.xdut.xamp.x1.msky130_fd_pr__nfet_g5v0d10v5": 3e-8}
    write_totals(tmp_path, totals)
    values = noise_bench.figures(tmp_path)
    assert values["share_array_pct"] == pytest.approx(25)
    assert values["share_amp_pct"] == pytest.approx(75)
    assert values["array_int_uv"] == pytest.approx(0.5 * values["vn_int_uv"])


def test_block_shares_of_nothing_fail():
    with pytest.raises(ValueError, match="not positive"):
        noise_bench.block_shares({"onoise_total.m.xdut.xa.m1": 0.0})

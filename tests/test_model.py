"""Model bench tests without a simulator."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sapflat import model
from sapflat.trim import SWEEP_TEMPS, SimulationError

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, rows, vectors=1, value=1.22):
    data = np.column_stack([rows] + [np.full(rows.size, value)] * vectors)
    np.savetxt(path, data, header="temp v", comments="")
    return path


def test_code_sets_hold_the_slope_ends_and_both_segment_ends():
    sets = model.code_sets(5)
    assert sets[:4] == [(0, 0, 0), (7, 0, 0), (8, 0, 0), (15, 0, 0)]
    assert sorted(sets[4:]) == [(5, 0, 0), (5, 0, 15), (5, 15, 0), (5, 15, 15)]


def test_typical_slope_comes_from_the_codes_file(tmp_path):
    assert model.typical_slope() == 5
    with pytest.raises(SimulationError):
        model.typical_slope(write_table(tmp_path / "codes.spice", SWEEP_TEMPS))


def test_read_table_accepts_a_whole_sweep(tmp_path):
    data = model.read_table(write_table(tmp_path / "ok.txt", SWEEP_TEMPS, 2), 2)
    assert data.shape == (SWEEP_TEMPS.size, 3)


@pytest.mark.parametrize("damage", ["short", "missing_vector", "nan", "steps", "absent", "garbled"])
def test_read_table_rejects_bad_sweeps(tmp_path, damage):
    path = tmp_path / "bad.txt"
    if damage == "short":
        write_table(path, SWEEP_TEMPS[:-1])
    elif damage == "missing_vector":
        write_table(path, SWEEP_TEMPS, 1)
    elif damage == "nan":
        write_table(path, SWEEP_TEMPS, 2, np.nan)
    elif damage == "steps":
        write_table(path, SWEEP_TEMPS * 1.01, 2)
    elif damage == "garbled":
        path.write_text("temp v w\n1 2 x\n")
    with pytest.raises(SimulationError):
        model.read_table(path, 2)


def test_model_deck_reads_codes_against_vddd():
    deck = model.model_deck(Path("card"), Path("model.osdi"), 1.8, [(5, 15, 0)], 3.3).splitlines()
    assert deck[0].startswith("*")
    assert "nmodel vdd vddd 0 vref " + " ".join(model.PINS) + " en iptat iconst sapflat_card" in deck
    assert "ven en 0 1.8" in deck
    assert "pre_osdi model.osdi" in deck
    assert "set num_threads=1" in deck
    for pin, level in (("slope2", 1.8), ("slope1", 0.0), ("slope0", 1.8), ("cold3", 1.8), ("hot3", 0.0)):
        assert f"alter v{pin} dc={level}" in deck


def test_model_deck_holds_en_low_when_disabled():
    deck = model.model_deck(Path("card"), Path("model.osdi"), 1.8, [(5, 15, 0)], 3.3, enabled=False).splitlines()
    assert "ven en 0 0" in deck


def test_block_decks_drive_code_bits_the_right_way(tmp_path):
    settings = {"header": tmp_path / "h", "netlist": tmp_path / "n"}
    passives = model.passives_deck(settings, 3.3).splitlines()
    # a set slope bit opens its switch, so its gate goes low
    code15 = passives[passives.index("wrdata passives_0.txt v(a) v(qb) v(b) v(tap0) v(rc) i(vrc) v(vref) "
                                     "v(tap4) v(tap3) v(tap2) v(tap1)") + 2:]
    assert code15[:4] == [f"alter vgate{bit} dc=0.0" for bit in (3, 2, 1, 0)]
    segments = model.segments_deck(settings, 3.3)
    # a set segment bit turns its PMOS leg on, so its pin goes low
    assert "alter vcold3 dc=0.0\nalter vcold2 dc=3.3" in segments
    assert all("set num_threads=1" in deck for deck in (segments, model.core_deck(settings, 3.3, 5)))


def test_missing_header_fails_without_a_figure(tmp_path):
    environment = {**os.environ, "SIGNOFF_HEADER": str(tmp_path / "absent.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_DIR": str(tmp_path / "work"),
                   "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.8", "SIGNOFF_CORNER": "tt"}
    result = subprocess.run([sys.executable, "-m", "sapflat.model"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "err_mv" not in result.stdout


def test_openvaf_failure_raises(tmp_path, monkeypatch):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); electrical a; analog begin V(a) <+ ; end endmodule\n")
    monkeypatch.setattr(model, "MODEL_SOURCE", source)
    with pytest.raises(SimulationError, match="openvaf"):
        model.compile_model(tmp_path)


def test_fit_refuses_a_mismatch_seed(tmp_path):
    with pytest.raises(SimulationError, match="corners only, not at mismatch seed 4"):
        model.fitted_card({"seed": "4", "corner": "tt", "folder": tmp_path})


def test_model_bench_refuses_a_seed_before_simulating(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDDD": "1.8", "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_SEED": "8"}
    result = subprocess.run([sys.executable, "-m", "sapflat.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "corners only, not at mismatch seed 8" in result.stderr
    assert not list((tmp_path / "run").glob("*.log"))


def test_iconst_error_is_the_worst_ratio_over_sets():
    circuit = {(0, 0, 0): np.full(146, 5e-6), (5, 15, 15): np.linspace(4.9e-6, 5.1e-6, 146)}
    modelled = {(0, 0, 0): circuit[(0, 0, 0)] * 1.002, (5, 15, 15): circuit[(5, 15, 15)] * 0.99}
    assert model.iconst_error_pct(modelled, circuit) == pytest.approx(1.0)
    assert model.iconst_error_pct(circuit, circuit) == 0


def test_iconst_error_refuses_an_output_that_is_off():
    circuit = {(0, 0, 0): np.zeros(146)}
    with pytest.raises(model.SimulationError):
        model.iconst_error_pct({(0, 0, 0): np.full(146, 5e-6)}, circuit)

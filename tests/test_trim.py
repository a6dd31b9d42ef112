"""Trim bench tests without a simulator."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sapflat import trim

ROOT = Path(__file__).resolve().parents[1]


def environment(tmp_path, header=True):
    header_path = tmp_path / "header.spice"
    netlist_path = tmp_path / "netlist.spice"
    if header:
        header_path.write_text(".temp 27\n")
    netlist_path.write_text(".subckt sapflat\n.ends\n")
    return {
        "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist_path),
        "SIGNOFF_DIR": str(tmp_path / "work"),
        "SIGNOFF_VDD": "3.3",
        "SIGNOFF_VDDD": "1.8",
        "SIGNOFF_CORNER": "tt",
    }


def test_deck_holds_fixture(tmp_path):
    settings = trim.settings_from(environment(tmp_path))
    first, second, third = trim.write_deck(settings)
    assert (first.name, second.name, third.name) == ("trim.sp", "trim_core.sp", "trim_shunt.sp")
    assert f'.include "{trim.NODESET_CORE}"' in second.read_text().splitlines()
    assert trim.NODESET_CORE.is_file()
    assert f'.include "{trim.NODESET_START}"' in first.read_text().splitlines()
    assert trim.NODESET_START.is_file()
    assert first.read_text().replace(f'.include "{trim.NODESET_START}"',
                                     f'.include "{trim.NODESET_CORE}"') == second.read_text()
    assert ".option rshunt=1e14" in third.read_text().splitlines()
    assert not any("rshunt" in line for line in (first.read_text() + second.read_text()).splitlines()
                   if not line.startswith("*"))
    assert third.read_text().replace("\n".join(trim.SHUNT_LINES) + "\n", "") == \
        first.read_text().replace(f'.include "{trim.NODESET_START}"\n', "")
    lines = first.read_text().splitlines()
    assert lines[0].startswith("*")
    assert f'.include "{tmp_path / "header.spice"}"' in lines
    assert f'.include "{tmp_path / "netlist.spice"}"' in lines
    assert ("xdut vdd vddd 0 vref slope3 slope2 slope1 slope0 cold3 cold2 cold1 cold0 "
            "hot3 hot2 hot1 hot0 load_pin en_pin iptat iconst sapflat") in lines
    assert f'.include "{trim.BIAS_LOADS}"' in lines
    for pin in trim.PINS:
        assert f"v{pin} {pin}_drive 0 0" in lines
        assert f"r{pin} {pin}_drive {pin} 1k" in lines
    assert "xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58" in lines
    assert "cload vref 0 2p" in lines
    assert f'.include "{trim.NODESET}"' in lines
    assert f'.include "{trim.NODESET_CORE}"' not in lines
    assert trim.NODESET.is_file()
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"


def test_missing_header_fails(tmp_path):
    with pytest.raises(trim.SimulationError, match="no such file"):
        trim.settings_from(environment(tmp_path, header=False))
    result = subprocess.run([sys.executable, "-m", "sapflat.trim"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **environment(tmp_path, header=False)})
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "tc_ppm" not in result.stdout


def test_missing_variable_fails(tmp_path):
    variables = environment(tmp_path)
    del variables["SIGNOFF_NETLIST"]
    with pytest.raises(trim.SimulationError, match="SIGNOFF_NETLIST"):
        trim.settings_from(variables)


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xdut vdd vddd 0 vref sapflat",
        "doAnalyses: iteration limit reached",
        "Timestep too small; time = 1e-9",
        "dc simulation(s) aborted",
        "Simulation interrupted due to error!",
        "Warning: source stepping failed",
        "Command 'source' failed:",
    ],
)
def test_ngspice_failure_is_caught(line):
    with pytest.raises(trim.SimulationError):
        trim.check_output(["Circuit: * sapflat trim search", line, "No. of Data Rows : 146"])


def test_clean_output_passes():
    trim.check_output(["Circuit: * sapflat trim search", "Using SPARSE 1.3 as Direct Linear Solver",
                       "No. of Data Rows : 146", "Note: Compatibility modes selected: hs a"])


class FakeSession:
    """Answers each half sweep with the part of the given full-range vectors that it covers."""

    def __init__(self, vectors):
        self.commands = []
        self.vectors = vectors
        self.span = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("dc temp "):
            start, stop, step = (float(word) for word in text.split()[2:5])
            self.span = (start, stop, step)

    def vector(self, name):
        value = self.vectors.get(name)
        temps = self.vectors.get("temp-sweep")
        if value is None or temps is None:
            return value
        start, stop, step = self.span
        low, high = min(start, stop), max(start, stop)
        inside = (temps >= low) & (temps <= high)
        if value.size != temps.size:
            return value.copy()
        part = value[inside]
        return part[::-1].copy() if step < 0 else part.copy()


def test_sweep_sets_codes_and_reads_vectors():
    temps = np.arange(-40.0, 106.0)
    session = FakeSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps})
    result = trim.sweep_function(session, 1.8)(5, 0, 8)
    assert np.array_equal(result[0], temps)
    assert "alter vslope2 dc=1.8" in session.commands
    assert "alter vslope1 dc=0.0" in session.commands
    assert "alter vslope0 dc=1.8" in session.commands
    assert "alter vhot3 dc=1.8" in session.commands
    assert "alter vcold3 dc=0.0" in session.commands
    assert [command for command in session.commands if command.startswith("dc ")] == [
        "dc temp 27 -40 -1", "dc temp 27 105 1"]
    assert not any(command.startswith("reset") for command in session.commands)


@pytest.mark.parametrize(
    "vectors",
    [
        {},
        {"temp-sweep": np.arange(-40.0, 106.0)},
        {"temp-sweep": np.arange(-40.0, 100.0), "vref": np.full(140, 1.2)},
        {"temp-sweep": np.arange(-40.0, 106.0), "vref": np.full(146, np.nan)},
        {"temp-sweep": np.arange(-40.0, 106.0) * 2, "vref": np.full(146, 1.2)},
    ],
)
def test_garbled_sweep_fails(vectors):
    with pytest.raises(trim.SimulationError):
        trim.sweep_function(FakeSession(vectors), 1.8)(0, 0, 0)


def test_init_commands(tmp_path):
    (tmp_path / ".spiceinit").write_text("* start-up\nset ngbehavior=hsa\n\nset num_threads=1\n")
    assert trim.init_commands({"SPICE_USERINIT_DIR": str(tmp_path)}) == ["set num_threads=1"]
    assert trim.init_commands({}) == []


@pytest.mark.parametrize("low_end", [True, False])
def test_sweep_off_the_bandgap_point_fails(low_end):
    # one point of the sweep on a false operating point, at either end of the window
    temps = np.arange(-40.0, 106.0)
    volts = np.full(146, 1.22)
    volts[60] = 0.82 if low_end else 1.42
    with pytest.raises(trim.SimulationError, match="leaves the bandgap point at 20 C"):
        trim.sweep_function(FakeSession({"temp-sweep": temps, "vref": volts}), 1.8)(0, 0, 0)


class FailingOnceSession(FakeSession):
    """Reports a transient operating point on the first sweep only."""

    def __init__(self, vectors, failures):
        super().__init__(vectors)
        self.failures = failures

    def command(self, text):
        super().command(text)
        if text.startswith("dc ") and self.failures:
            self.failures.pop(0)
            trim.check_output(["Warning: source stepping failed", "Note: Transient op started"])


def test_sweep_is_run_again_once_after_a_transient_op():
    temps = np.arange(-40.0, 106.0)
    session = FailingOnceSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps}, [1])
    sweep = trim.sweep_function(session, 1.8)
    result = sweep(5, 0, 8)
    assert sweep.retries == 1
    assert "reset" in session.commands
    assert session.commands.count("alter vslope2 dc=1.8") == 2
    assert np.array_equal(result[0], temps)


def test_transient_op_at_every_attempt_stops_the_sweep():
    # the first sweep, the reset deck, and then each other starting temperature
    temps = np.arange(-40.0, 106.0)
    failures = [1] * (2 + len(trim.OTHER_STARTS_C))
    session = FailingOnceSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps}, failures)
    with pytest.raises(trim.SimulationError, match="source stepping failed"):
        trim.sweep_function(session, 1.8)(5, 0, 8)


def test_sweep_starts_elsewhere_first_and_keeps_that_start():
    temps = np.arange(-40.0, 106.0)
    volts = 1.2 + 1e-5 * temps
    session = FailingOnceSession({"temp-sweep": temps, "vref": volts}, [1])
    sweep = trim.sweep_function(session, 1.8, DECKS)
    result = sweep(5, 0, 8)
    assert sweep.retries == 1
    assert [command for command in session.commands if command.startswith("source")] == ["source /run/trim.sp"]
    starts = [command for command in session.commands if command.startswith("dc temp")]
    assert starts[-2:] == [f"dc temp {trim.OTHER_STARTS_C[0]:g} -40 -1", f"dc temp {trim.OTHER_STARTS_C[0]:g} 105 1"]
    assert np.array_equal(result[0], temps)
    assert np.allclose(result[1], volts)
    assert sweep.decks == DECKS
    assert sweep.start == trim.OTHER_STARTS_C[0]
    session.commands.clear()
    sweep(6, 0, 8)
    assert [command for command in session.commands if command.startswith("dc temp")][0] == (
        f"dc temp {trim.OTHER_STARTS_C[0]:g} -40 -1")


DECKS = [Path("/run/trim.sp"), Path("/run/trim_core.sp"), Path("/run/trim_shunt.sp")]
STARTS = len(trim.OTHER_STARTS_C)


def test_failed_sweep_loads_the_other_guess_and_keeps_it():
    temps = np.arange(-40.0, 106.0)
    session = FailingOnceSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps}, [1] * (1 + STARTS))
    sweep = trim.sweep_function(session, 1.8, DECKS)
    sweep(5, 0, 8)
    assert sweep.retries == 1 + STARTS
    assert session.commands.count("source /run/trim_core.sp") == 1
    assert "reset" not in session.commands
    assert sweep.decks == [DECKS[1], DECKS[2], DECKS[0]]
    assert sweep.start == trim.START_C
    session.commands.clear()
    sweep(6, 0, 8)
    assert not any(command.startswith("source") for command in session.commands)


class SlowSession(FakeSession):
    """Answers every sweep, and reports true gmin stepping while one of the given decks is loaded."""

    def __init__(self, vectors, slow_decks):
        super().__init__(vectors)
        self.slow_decks = slow_decks
        self.loaded = DECKS[0]

    def command(self, text):
        super().command(text)
        if text.startswith("source "):
            self.loaded = Path(text.split()[1])
        if text.startswith("dc ") and self.loaded in self.slow_decks:
            return ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                    "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
        return ["No. of Data Rows : 68"]


def test_slow_sweep_keeps_its_result_and_loads_the_next_version():
    temps = np.arange(-40.0, 106.0)
    volts = 1.2 + 1e-5 * temps
    session = SlowSession({"temp-sweep": temps, "vref": volts}, [DECKS[0]])
    sweep = trim.sweep_function(session, 1.8, DECKS)
    result = sweep(5, 0, 8)
    assert np.allclose(result[1], volts)
    assert sweep.retries == 0
    assert [command for command in session.commands if command.startswith("source")] == ["source /run/trim_core.sp"]
    assert sweep.decks == [DECKS[1], DECKS[2], DECKS[0]]
    session.commands.clear()
    sweep(6, 0, 8)
    assert not any(command.startswith("source") for command in session.commands)


def test_each_version_is_tried_once_when_every_one_is_slow():
    temps = np.arange(-40.0, 106.0)
    session = SlowSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps}, DECKS)
    sweep = trim.sweep_function(session, 1.8, DECKS)
    for slope in range(5):
        sweep(slope, 0, 8)
    assert [command for command in session.commands if command.startswith("source")] == (
        ["source /run/trim_core.sp", "source /run/trim_shunt.sp"])
    assert sweep.decks == [DECKS[2], DECKS[0], DECKS[1]]
    assert sweep.moves == 2


def test_every_attempt_is_made_before_the_search_stops():
    temps = np.arange(-40.0, 106.0)
    session = FailingOnceSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps}, [1] * (3 + STARTS))
    sweep = trim.sweep_function(session, 1.8, DECKS)
    result = sweep(5, 0, 8)
    assert sweep.retries == 3 + STARTS
    assert [command for command in session.commands if command.startswith("source")] == (
        ["source /run/trim.sp"] * STARTS + ["source /run/trim_core.sp", "source /run/trim_shunt.sp", "source /run/trim.sp"])
    assert sweep.decks == DECKS
    assert np.array_equal(result[0], temps)
    session = FailingOnceSession({"temp-sweep": temps, "vref": 1.2 + 0 * temps}, [1] * (4 + STARTS))
    with pytest.raises(trim.SimulationError, match="source stepping failed"):
        trim.sweep_function(session, 1.8, DECKS)(5, 0, 8)


def test_other_failures_are_not_retried():
    session = FakeSession({})
    sweep = trim.sweep_function(session, 1.8)
    with pytest.raises(trim.SimulationError, match="missing"):
        sweep(0, 0, 0)
    assert sweep.retries == 0


def test_sweep_off_the_bandgap_point_is_swept_again():
    # the first sweep lands on a false point at -40 C, the one after the deck is read again does not
    temps = np.arange(-40.0, 106.0)
    volts = np.full(146, 1.22)
    volts[0] = 1.46
    session = FakeSession({"temp-sweep": temps, "vref": volts})

    def answer(text, original=session.command):
        original(text)
        if text == "reset":
            session.vectors = {"temp-sweep": temps, "vref": np.full(146, 1.22)}

    session.command = answer
    sweep = trim.sweep_function(session, 1.8)
    result = sweep(0, 0, 0)
    assert sweep.retries == 1
    assert np.array_equal(result[0], temps)
    assert np.all(result[1] == 1.22)


def test_typical_codes_are_read(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text("* codes\n.param slope_code=5 cold_code=12 hot_code=7\n")
    assert trim.typical_codes(path) == (5, 12, 7)
    assert trim.typical_codes() == (5, 5, 6)


@pytest.mark.parametrize("text", ["", ".param slope_code=5 cold_code=12\n",
                                  ".param slope_code=5 cold_code=16 hot_code=7\n",
                                  ".param slope_code=x cold_code=1 hot_code=7\n"])
def test_garbled_typical_codes_fail(tmp_path, text):
    path = tmp_path / "codes.spice"
    path.write_text(text)
    with pytest.raises(trim.SimulationError):
        trim.typical_codes(path)

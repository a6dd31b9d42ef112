"""Trim search bench."""

import contextlib
import ctypes
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from sapflat.search import sequential_search
from sapflat.tc import box_tc_ppm

LIBRARY = "/usr/local/lib/libngspice.so"
# the levels above the leaf cells, which the sign-off netlist leaves out
TOP = Path(__file__).resolve().parents[1] / "analog" / "sapflat.spice"
NODESET = Path(__file__).resolve().parents[1] / "benches" / "nodeset.spice"
# the guess at 27 C, where every sweep starts
NODESET_START = Path(__file__).resolve().parents[1] / "benches" / "nodeset_start.spice"
# the second guess, tried where the first alone needs a transient operating point
NODESET_CORE = Path(__file__).resolve().parents[1] / "benches" / "nodeset_core.spice"
CODES = Path(__file__).resolve().parents[1] / "benches" / "codes.spice"
# the bias outputs' next stages, as in every bench of the whole circuit
BIAS_LOADS = Path(__file__).resolve().parents[1] / "benches" / "bias_loads.spice"
GROUPS = ("slope", "cold", "hot")
PINS = [f"{group}{bit}" for group in GROUPS for bit in (3, 2, 1, 0)]
SWEEP_TEMPS = np.arange(-40.0, 106.0)
# where each sweep starts, at the operating-point guess
START_C = 27.0
# where a sweep starts instead when its operating point from START_C needed a transient run
OTHER_STARTS_C = (0.0, 60.0)
# the window outside which the core counts as dead or stuck
VREF_WINDOW = (1.10, 1.35)
ERROR_PATTERN = re.compile(
    r"\bError\b|\bERROR\b|\bFatal\b|error:|Timestep too small|doAnalyses|simulation\(s\) aborted|"
    r"interrupted due to error|Command '.*' failed|No such file|no such command|Unable to open|Could not find|"
    r"can't find|not found|singular matrix|source stepping failed|Transient op started|"
    r"Too (few|many) parameters|Undefined parameter"
)


RETRY_PATTERN = re.compile(r"source stepping failed|Transient op started|leaves the bandgap point")
# a first point that converged, but slowly
SLOW_PATTERN = re.compile(r"Starting true gmin stepping")


class SimulationError(RuntimeError):
    pass


def settings_from(environment):
    """Read and check the SIGNOFF_ variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD")
               if not environment.get(name)]
    if missing:
        raise SimulationError(f"missing environment variables: {', '.join(missing)}")
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"no such file: {path}")
    try:
        vddd = float(environment["SIGNOFF_VDDD"])
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDDD is not a number: {environment['SIGNOFF_VDDD']!r}") from None
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "header": header,
        "netlist": netlist,
        "folder": folder,
        "vddd": vddd,
        "corner": environment.get("SIGNOFF_CORNER", "unnamed"),
        "seed": environment.get("SIGNOFF_SEED", "").strip(),
    }


# the third version of the deck, with a shunt on every node
SHUNT_LINES = [
    "* give every node 100 Tohm to ground, about 0.01 pA, below any junction's leakage",
    "* The nodes between off devices (the level shifters' hold stacks, the segments' leg sources)",
    "* have no other DC path. Mismatch sample 3 at slope 2 failed every stepping method with both",
    "* guesses and reached its point directly with this shunt, which moved Vref by at most 1 uV at",
    "* slope 8. Every operating point takes longer with it, so it is the last version tried.",
    ".option rshunt=1e14",
    "",
]


def deck_text(header, netlist, guesses=(NODESET,), shunt=False):
    lines = [
        "* Sapflat trim search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP}"',
        "",
        "xdut vdd vddd 0 vref " + " ".join(PINS) + " load_pin en_pin iptat iconst sapflat",
        f'.include "{BIAS_LOADS}"',
        "",
        "* guide each sweep's fresh first operating point to the bandgap point",
        *(f'.include "{guess}"' for guess in guesses),
        "vsupply vdd 0 {vdd}",
        "vlogic vddd 0 {vddd}",
        "",
        "* drive each code pin through the register's 1 kohm output resistance",
    ]
    for pin in PINS:
        lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 1k"]
    lines += [
        "vload load_drive 0 0",
        "rload load_drive load_pin 1k",
        "ren en_pin vddd 1k",
        "",
        "* tighten the Newton tolerance",
        "* At the default reltol of 1e-3 a sweep settles on solutions up to 0.1 mV apart from one",
        "* temperature to the next, which is 5 % of the box that the search judges.",
        ".option reltol=1e-4",
        "",
        *(SHUNT_LINES if shunt else []),
        "* load VREF with the next stage's gate and 2 pF",
        "xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "cload vref 0 2p",
        "",
        ".control",
        "set num_threads=1",
        "save vref i(viptat_meter) i(viconst_meter)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_deck(settings):
    """Write the trim deck's versions in the order they are tried; return their paths."""
    paths = []
    versions = (("trim", (NODESET, NODESET_START), False), ("trim_core", (NODESET, NODESET_CORE), False),
                ("trim_shunt", (NODESET,), True))
    for name, guesses, shunt in versions:
        path = settings["folder"] / f"{name}.sp"
        # ngspice's source command takes no quoted path
        if re.search(r"\s", str(path)):
            raise SimulationError(f"the work folder path holds a space: {path}")
        path.write_text(deck_text(settings["header"], settings["netlist"], guesses, shunt))
        paths.append(path)
    return paths


def check_output(lines):
    """Raise on the first ngspice line that reports a failure."""
    for line in lines:
        if ERROR_PATTERN.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")


def checked_sweep(temps, volts):
    """Return the sweep as arrays after checking it covers -40 to 105 C in 1 C steps."""
    if temps is None or volts is None:
        raise SimulationError("sweep output is missing")
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temps.shape != SWEEP_TEMPS.shape or volts.shape != SWEEP_TEMPS.shape:
        raise SimulationError(f"sweep has {temps.size} temperatures and {volts.size} voltages, expected {SWEEP_TEMPS.size}")
    if not np.allclose(temps, SWEEP_TEMPS, atol=1e-6):
        raise SimulationError("sweep temperatures are not -40 to 105 C in 1 C steps")
    if not np.all(np.isfinite(volts)):
        raise SimulationError("sweep holds a non-finite voltage")
    outside = (volts < VREF_WINDOW[0]) | (volts > VREF_WINDOW[1])
    if np.any(outside):
        where = temps[outside][0]
        raise SimulationError(f"sweep leaves the bandgap point at {where:g} C: "
                              f"VREF {volts[outside][0]:.4f} V, outside {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    return temps, volts


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


OUTPUT_CALLBACK = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT_CALLBACK = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One libngspice session, run synchronously."""

    def __init__(self, log_path, library=LIBRARY):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL(library)

        # keep the callbacks referenced for the whole session
        self.output_callback = OUTPUT_CALLBACK(self._output)
        self.status_callback = OUTPUT_CALLBACK(lambda text, identifier, user: 0)
        self.exit_callback = EXIT_CALLBACK(self._exit)
        self.library.ngSpice_Init.argtypes = [OUTPUT_CALLBACK, OUTPUT_CALLBACK, EXIT_CALLBACK,
                                              ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(self.output_callback, self.status_callback, self.exit_callback, None, None, None, None)
        self._drain("ngspice start-up")

    def _output(self, text, identifier, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, immediate, quit, identifier, user):
        self.exited = status
        return 0

    def _drain(self, what):
        lines, self.lines = self.lines, []
        self.log.flush()
        check_output(lines)
        if self.exited is not None:
            raise SimulationError(f"ngspice quit with status {self.exited} during {what}")
        return lines

    def command(self, text):
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        lines = self._drain(text)
        if status != 0:
            raise SimulationError(f"ngspice refused '{text}' (status {status})")
        return lines

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            return None
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()


def sweep_function(session, vddd, decks=(), extra=()):
    """Return sweep(slope, cold, hot) that sets the code pins and sweeps temperature.

    decks are the deck's versions in the order they are tried, the loaded one first. extra names
    further vectors that each sweep also reads; the last sweep's are in sweep.extra.
    """
    def half_sweep(start, stop, step):
        lines = session.command(f"dc temp {start:g} {stop:g} {step:g}") or []
        sweep.slow = sweep.slow or any(SLOW_PATTERN.search(line) for line in lines)
        temps, volts = session.vector("temp-sweep"), session.vector("vref")
        others = [session.vector(name) for name in extra]
        session.command("destroy all")
        return temps, volts, others

    # Sweep out from 27 C, where the operating-point guess holds, to each end of the range.
    # A first point at -40 or 105 C started from that guess and failed every stepping method
    # at some codes and samples.
    def run_sweep(start=START_C):
        sweep.slow = False
        cold_temps, cold_volts, cold_others = half_sweep(start, SWEEP_TEMPS[0], -1)
        hot_temps, hot_volts, hot_others = half_sweep(start, SWEEP_TEMPS[-1], 1)
        if any(vector is None for vector in (cold_temps, cold_volts, hot_temps, hot_volts)):
            return checked_sweep(None, None)
        temps = np.concatenate([cold_temps[:0:-1], hot_temps])
        volts = np.concatenate([cold_volts[:0:-1], hot_volts])
        result = checked_sweep(temps, volts)
        sweep.extra = {}
        for name, cold, hot in zip(extra, cold_others, hot_others):
            if cold is None or hot is None:
                raise SimulationError(f"sweep output {name} is missing")
            values = np.concatenate([np.asarray(cold, dtype=float)[:0:-1], np.asarray(hot, dtype=float)])
            if values.shape != SWEEP_TEMPS.shape or not np.all(np.isfinite(values)):
                raise SimulationError(f"sweep output {name} has {values.size} values or a non-finite one")
            sweep.extra[name] = values
        return result

    def set_codes(slope, cold, hot):
        for group, code in zip(GROUPS, (slope, cold, hot)):
            for bit in (3, 2, 1, 0):
                level = vddd if code >> bit & 1 else 0.0
                session.command(f"alter v{group}{bit} dc={level}")

    def sweep(slope, cold, hot):
        result = attempt(slope, cold, hot)

        # Load the next version for the following sweeps where this one's first point needed true
        # gmin stepping, about 15 s a half sweep. Mismatch sample 19 needed it at every sweep of
        # the first version, 96 in all, and passed the bench's time limit, while the other two
        # versions reached the same point directly. Each version is tried once this way.
        if sweep.slow and sweep.moves < len(sweep.decks) - 1:
            sweep.moves += 1
            sweep.decks = sweep.decks[1:] + sweep.decks[:1]
            print(f"trim: loading {sweep.decks[0].name} for the next sweeps, after true gmin stepping",
                  file=sys.stderr, flush=True)
            session.command(f"source {sweep.decks[0]}")
        return result

    def attempt(slope, cold, hot):
        set_codes(slope, cold, hot)

        # Load the deck afresh and sweep once more where an operating point needed a transient
        # run or settled off the bandgap point, from each other starting temperature, and then
        # with each other version in turn and with the same one. The transient run leaves nodes
        # between off devices charged above VDD, and every later sweep of the session starts from
        # them: sample 9 then read 1.46 V at -40 C on a sweep that reported no failure. A failed
        # sweep's result is never kept, the search stops when every attempt has failed at this
        # code, and the next sweeps start where the last attempt worked.
        try:
            return run_sweep(sweep.start)
        except SimulationError as error:
            if not RETRY_PATTERN.search(str(error)):
                raise
            last = error
        order = list(sweep.decks[1:]) + list(sweep.decks[:1]) if sweep.decks else [None]
        attempts = [(order[-1], start) for start in (START_C,) + OTHER_STARTS_C if start != sweep.start]
        attempts += [(deck, sweep.start) for deck in order]
        for deck, start in attempts:
            sweep.retries += 1
            print(f"trim: loading {deck.name if deck else 'the deck'} again, sweeping from {start:g} C, after: {last}",
                  file=sys.stderr, flush=True)
            session.command(f"source {deck}" if deck else "reset")
            set_codes(slope, cold, hot)
            try:
                result = run_sweep(start)
            except SimulationError as error:
                if not RETRY_PATTERN.search(str(error)):
                    raise
                last = error
                continue
            if deck:
                # keep the version that worked loaded, and its starting temperature, for the next sweeps
                index = sweep.decks.index(deck)
                sweep.decks = sweep.decks[index:] + sweep.decks[:index]
            sweep.start = start
            return result
        raise last

    sweep.retries = 0
    sweep.extra = {}
    sweep.moves = 0
    sweep.slow = False
    sweep.start = START_C
    sweep.decks = list(decks)
    return sweep


def init_commands(environment):
    """Return the start-up commands that ngspice's shared library would not read by itself."""
    # Send these by hand because the library reads .spiceinit from the working folder only,
    # never from SPICE_USERINIT_DIR as the ngspice program does.
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder or not Path(folder, ".spiceinit").is_file():
        return []
    lines = Path(folder, ".spiceinit").read_text().splitlines()
    commands = [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]

    # Leave out HSPICE compatibility, because with it every point of a temperature sweep falls
    # back to gmin stepping (160 s a sweep instead of 4 s), and the sweeps agree within 9 uV.
    return [command for command in commands if command.replace(" ", "") != "setngbehavior=hsa"]


@contextlib.contextmanager
def sweeper(settings, name, extra=()):
    """Load the whole circuit in one ngspice session and yield its sweep(slope, cold, hot)."""
    decks = write_deck(settings)
    session = Ngspice(settings["folder"] / f"{name}.log")
    try:
        for command in init_commands(os.environ) + ["set num_threads=1"]:
            session.command(command)
        print(f"{name}: {settings['corner']}: loading {decks[0]}", file=sys.stderr, flush=True)
        session.command(f"source {decks[0]}")
        yield sweep_function(session, settings["vddd"], decks, extra)
    finally:
        session.close()


def typical_codes(path=CODES):
    """Return (slope, cold, hot), the trim register's reset value as benches/codes.spice gives it."""
    text = path.read_text()
    codes = []
    for group in GROUPS:
        match = re.search(rf"\b{group}_code\s*=\s*(\d+)\b", text)
        if not match or not 0 <= int(match.group(1)) <= 15:
            raise SimulationError(f"no 4-bit {group}_code in {path}")
        codes.append(int(match.group(1)))
    return tuple(codes)


def run(settings):
    with sweeper(settings, "trim") as sweep:
        print(f"trim: {settings['corner']}: searching", file=sys.stderr, flush=True)
        result = sequential_search(sweep)

        # sweep once at the reset codes, for the untrimmed spread
        print(f"trim: {settings['corner']}: sweeping at the reset codes", file=sys.stderr, flush=True)
        untrimmed = sweep(*typical_codes())
        return result, untrimmed, sweep.retries


def main():
    start = time.monotonic()
    try:
        settings = settings_from(os.environ)
        result, untrimmed, retries = run(settings)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    # save the chosen sweep beside the one with both segments off
    table = np.column_stack([result.temps, result.volts, result.volts_before])
    np.savetxt(settings["folder"] / "trim_sweep.txt", table, fmt=["%.1f", "%.9f", "%.9f"],
               header="temp_c vref_v vref_segments_off_v")

    figures = {
        "tc_ppm": f"{result.tc_ppm:.4f}",
        "tc_before_ppm": f"{result.tc_before_ppm:.4f}",
        "slope_code": result.slope,
        "cold_code": result.cold,
        "hot_code": result.hot,
        "cold_break_c": f"{result.cold_break:.2f}",
        "hot_break_c": f"{result.hot_break:.2f}",
        "sweeps": result.sweeps,
        "sweeps_again": retries,
        "wall_s": f"{time.monotonic() - start:.1f}",
        "vref_27c_v": f"{float(np.interp(27.0, result.temps, result.volts)):.6f}",
        "untrimmed_tc_ppm": f"{box_tc_ppm(*untrimmed):.4f}",
        "untrimmed_vref_27c_v": f"{float(np.interp(27.0, *untrimmed)):.6f}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

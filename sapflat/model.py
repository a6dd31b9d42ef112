"""Model fit and agreement bench."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from sapflat import fit
from sapflat.tc import box_tc_ppm
from sapflat.trim import (CODES, PINS, SWEEP_TEMPS, Ngspice, SimulationError, check_output, checked_sweep,
                          init_commands, settings_from, sweeper, typical_codes)

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "sapflat.va"
ERROR_AMP = ROOT / "analog" / "error_amp.spice"
CURRENT = 5e-6
# second emitter current, near the top of the in-circuit range, for the current terms of the pnp
CURRENT_HIGH = 6e-6
# output voltage at which the copies and segments are loaded
VREF_HOLD = 1.224
# the bias outputs held where their next stages' diodes sit
BIAS_HOLD = 1.0
# the bias outputs' meters in the whole-circuit decks (benches/bias_loads.spice)
IPTAT_VECTOR = "viptat_meter#branch"
ICONST_VECTOR = "viconst_meter#branch"
# below this a bias output counts as off, and its sweep as failed
ALIVE_A = 1e-7
# segment inputs: IPLUS near each segment's copy at its breakpoint, two IMINUS a fixed step below
SEGMENT_PLUS = {"cold": 0.5e-6, "hot": 0.34e-6}
SEGMENT_STEPS = (30e-9, 80e-9)
SWEEP = "dc temp -40 105 1"
# the core's sweep in two halves from 27 C, where the operating-point guess holds
SWEEP_DOWN = "dc temp 27 -40 -1"
SWEEP_UP = "dc temp 27 105 1"


def typical_slope(path=CODES):
    return typical_codes(path)[0]


def code_sets(slope_typical):
    sets = [(slope, 0, 0) for slope in (0, 7, 8, 15)]
    sets += [(slope_typical, cold, hot) for cold in (0, 15) for hot in (0, 15)]
    return sets


def set_name(codes):
    return "slope{}_cold{}_hot{}".format(*codes)


def header_lines(title, settings, reltol=1e-7):
    return [
        f"* {title}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        "",
        "* tighten the tolerances",
        "* At reltol=1e-4 two sweeps of the pnp array differed by up to 15 uV from point to point.",
        f".option reltol={reltol} vntol=1e-9",
        "vsupply vdd 0 {vdd}",
    ]


def control_lines(saves, runs, halves=False):
    """Return a control block that runs each (name, alter commands) sweep and writes its table."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saves)]
    for name, alters in runs:
        lines += alters
        if halves:
            for sweep, half in ((SWEEP_DOWN, "down"), (SWEEP_UP, "up")):
                lines += [sweep, f"wrdata {name}_{half}.txt " + " ".join(saves), "destroy all"]
        else:
            lines += [SWEEP, f"wrdata {name}.txt " + " ".join(saves), "destroy all"]
    return lines + [".endc", ".end"]


def gate_alters(prefix, code, high, low=0.0, bit_high=False):
    """Alter commands for four code pins: a set bit drives its pin to high when bit_high, else to low."""
    alters = []
    for bit in (3, 2, 1, 0):
        set_bit = bool(code >> bit & 1)
        level = high if set_bit == bit_high else low
        alters.append(f"alter v{prefix}{bit} dc={level}")
    return alters


def passives_deck(settings, vdd):
    lines = header_lines("Sapflat model fit: pnp array and resistors at 5 uA", settings) + [
        "xarray a qb tap0 0 q_array",
        "xratio b qb vref tap4 tap3 tap2 tap1 tap0 rc 0 r_ratio",
        "xslope tap4 tap3 tap2 tap1 tap0 gate3 gate2 gate1 gate0 0 slope_trim",
        "",
        "* 5 uA into each emitter, Q2 and Q3 through R1 and R_out",
        f"ia 0 a {CURRENT}",
        f"ib 0 b {CURRENT}",
        f"iout 0 vref {CURRENT}",
        "",
        "* hold R_c at V(A) as the CTAT amplifier does",
        "erc rc_drive 0 a 0 1",
        "vrc rc_drive rc 0",
        "",
        "* switch gates at VDD close every switch",
    ]
    lines += [f"vgate{bit} gate{bit} 0 {vdd}" for bit in (3, 2, 1, 0)]
    saves = ["v(a)", "v(qb)", "v(b)", "v(tap0)", "v(rc)", "i(vrc)", "v(vref)",
             "v(tap4)", "v(tap3)", "v(tap2)", "v(tap1)"]
    runs = [(f"passives_{code}", gate_alters("gate", code, vdd)) for code in (0, 15)]
    runs.append(("passives_high", [f"alter {source} dc={CURRENT_HIGH}" for source in ("ia", "ib", "iout")]))
    return "\n".join(lines + [""] + control_lines(saves, runs)) + "\n"


def core_deck(settings, vdd, slope):
    # The whole loop gets one decade less, because at 1e-6 its first point stalled in gmin stepping.
    lines = header_lines("Sapflat model fit: biased core with its PTAT and CTAT copies", settings, reltol=1e-5) + [
        f'.include "{ERROR_AMP}"',
        "xarray a qb tap0 0 q_array",
        "xratio b qb vref tap4 tap3 tap2 tap1 tap0 rc 0 r_ratio",
        "xslope tap4 tap3 tap2 tap1 tap0 gate3 gate2 gate1 gate0 0 slope_trim",
        "xamp vdd 0 a b pg itail nbias vdd 0 error_amp",
        "xbank vdd 0 pg a_feed b_feed out_feed itail iota pcold_feed phot_feed nbias iptat_feed ipp_feed mirror_bank",
        "xstart vdd 0 pg vref bypass 0 0 0 0 startup",
        "xctat vdd 0 a rc_feed rc iota ccold_feed chot_feed vdd 0 ict_feed ctat_gen",
        "",
        "* meter every branch that the model copies",
        "va a_feed a 0",
        "vb b_feed b 0",
        "vout out_feed vref 0",
        "vrc rc_feed rc 0",
        "vpcold pcold_feed pcold 0",
        "vchot chot_feed chot 0",
        "vccold ccold_feed ccold 0",
        "vphot phot_feed phot 0",
        f"viptat iptat_feed 0 {BIAS_HOLD}",
        f"vipp ipp_feed 0 {BIAS_HOLD}",
        f"vict ict_feed 0 {BIAS_HOLD}",
        "",
        "* load the copies with both segments, every leg off and the outputs held near VREF",
        "xcold vdd 0 ccold pcold cold_out vdd vdd vdd vdd pwl_segment",
        "xhot vdd 0 phot chot hot_out vdd vdd vdd vdd pwl_segment",
        f"vcold_out cold_out 0 {VREF_HOLD}",
        f"vhot_out hot_out 0 {VREF_HOLD}",
        "",
        "* slope switches at the typical code",
    ]
    lines += [f"vgate{bit} gate{bit} 0 {0.0 if slope >> bit & 1 else vdd}" for bit in (3, 2, 1, 0)]
    lines += [
        "",
        "* guide the first operating point to the bandgap point",
        ".nodeset v(pg)={vdd-1.4} v(xstart.kick)=0 v(xamp.out1)=1.06 v(a)=0.72 v(b)=0.72 v(vref)=1.22",
        "+ v(rc)=0.72 v(pcold)={vdd-1.1} v(chot)={vdd-0.1} v(ccold)=1.35 v(phot)=1.23",
    ]
    saves = ["v(a)", "v(b)", "v(rc)", "i(va)", "i(vb)", "i(vout)", "i(vpcold)", "i(vphot)",
             "i(vrc)", "i(vccold)", "i(vchot)", "i(viptat)", "i(vipp)", "i(vict)"]
    return "\n".join(lines + [""] + control_lines(saves, [("core", [])], halves=True)) + "\n"


def segments_deck(settings, vdd):
    # Their nA nodes stall every stepping method below reltol=1e-4, and the currents need no more.
    lines = header_lines("Sapflat model fit: segments fed from ideal input currents", settings, reltol=1e-4)
    small, large = SEGMENT_STEPS
    runs = []
    for name, plus in SEGMENT_PLUS.items():
        lines += [
            f"* {name} segment, output held near VREF",
            f"i{name}_plus vdd {name}_plus {plus}",
            f"i{name}_minus vdd {name}_minus {plus - large}",
            f"x{name} vdd 0 {name}_plus {name}_minus {name}_out {name}3 {name}2 {name}1 {name}0 pwl_segment",
            f"v{name}_out {name}_out 0 {VREF_HOLD}",
        ]
        lines += [f"v{name}{bit} {name}{bit} 0 0" for bit in (3, 2, 1, 0)]
        lines.append("")

    def alters(code, step):
        commands = []
        for name, plus in SEGMENT_PLUS.items():
            commands += gate_alters(name, code, vdd, bit_high=False)
            commands.append(f"alter i{name}_minus dc={plus - step}")
        return commands

    runs.append(("segments_small", alters(15, small)))
    runs.append(("segments_large", alters(15, large)))
    runs += [(f"segments_bit{bit}", alters(1 << bit, large)) for bit in range(fit.SLOPE_BITS)]
    saves = [f"i(v{name}_out)" for name in SEGMENT_PLUS]
    return "\n".join(lines + control_lines(saves, runs)) + "\n"


def init_folder(settings):
    """Write a .spiceinit for batch ngspice without HSPICE compatibility."""
    folder = settings["folder"] / "init"
    folder.mkdir(exist_ok=True)
    commands = [line for line in init_commands(os.environ) if "num_threads" not in line]
    (folder / ".spiceinit").write_text("\n".join(commands + ["set num_threads=1"]) + "\n")
    return folder


def run_batch(settings, name, text, tables, vectors, halves=False):
    """Run one deck in batch ngspice and return its tables as arrays of columns."""
    folder = settings["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    files = [f"{table}_{half}" for table in tables for half in ("down", "up")] if halves else tables
    for table in files:
        (folder / f"{table}.txt").unlink(missing_ok=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(init_folder(settings))}
    print(f"model: {settings['corner']}: simulating {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    check_output((result.stdout + result.stderr).splitlines())
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode} on {deck.name}")
    if halves:
        down, up = SWEEP_TEMPS[SWEEP_TEMPS <= 27][::-1], SWEEP_TEMPS[SWEEP_TEMPS >= 27]
        return {table: np.vstack([read_table(folder / f"{table}_down.txt", vectors, down)[::-1],
                                  read_table(folder / f"{table}_up.txt", vectors, up)[1:]])
                for table in tables}
    return {table: read_table(folder / f"{table}.txt", vectors) for table in tables}


def read_table(path, vectors, temps=SWEEP_TEMPS):
    """Read a wrdata table with one temperature column; check it covers the sweep."""
    if not path.is_file():
        raise SimulationError(f"no output table {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable: {error}") from None
    if data.shape != (temps.size, vectors + 1):
        raise SimulationError(f"{path.name}: {data.shape[0]} rows of {data.shape[1] - 1} vectors, "
                              f"expected {temps.size} of {vectors}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: holds a non-finite value")
    if not np.allclose(data[:, 0], temps, atol=1e-6):
        raise SimulationError(f"{path.name}: temperatures are not {temps[0]:g} to {temps[-1]:g} C in 1 C steps")
    return data


def block_data(settings, vdd, slope):
    """Simulate every block at the corner and return the fit's inputs."""
    names = ["a", "qb", "b", "tap0", "rc", "i_rc", "vref", "tap4", "tap3", "tap2", "tap1"]
    tables = run_batch(settings, "fit_passives", passives_deck(settings, vdd),
                       ["passives_0", "passives_15", "passives_high"], len(names))
    columns = {table: dict(zip(names, data[:, 1:].T)) for table, data in tables.items()}
    passives = {"temp": SWEEP_TEMPS, "current": CURRENT, "current_high": CURRENT_HIGH,
                "i_rc": columns["passives_15"]["i_rc"], "v_q3e": columns["passives_15"]["tap0"],
                "v_q3e_high": columns["passives_high"]["tap0"]}
    for node in ("a", "qb", "b", "rc"):
        passives[f"v_{node}"] = columns["passives_15"][node]
    for node in ("a", "qb"):
        passives[f"v_{node}_high"] = columns["passives_high"][node]
    for code in (0, 15):
        for node in ("vref", "tap4", "tap3", "tap2", "tap1", "tap0"):
            passives[f"v_{node}_{code}"] = columns[f"passives_{code}"][node]

    names = ["v_a", "v_b", "v_rc", "i_a", "i_b", "i_out", "i_pcold", "i_phot", "i_rc", "i_ccold", "i_chot",
             "i_iptat", "i_iconst_ptat", "i_iconst_ctat"]
    table = run_batch(settings, "fit_core", core_deck(settings, vdd, slope), ["core"], len(names), halves=True)["core"]
    core = {"temp": SWEEP_TEMPS, **dict(zip(names, table[:, 1:].T))}

    runs = ["segments_small", "segments_large"] + [f"segments_bit{bit}" for bit in range(fit.SLOPE_BITS)]
    tables = run_batch(settings, "fit_segments", segments_deck(settings, vdd), runs, len(SEGMENT_PLUS))
    segments = {}
    small, large = SEGMENT_STEPS
    for index, (name, plus) in enumerate(SEGMENT_PLUS.items()):
        segment = {"temp": SWEEP_TEMPS, "plus": plus, "minus_small": plus - small, "minus_large": plus - large,
                   "out_small": tables["segments_small"][:, 1 + index],
                   "out_large": tables["segments_large"][:, 1 + index]}
        for bit in range(fit.SLOPE_BITS):
            segment[f"out_bit{bit}"] = tables[f"segments_bit{bit}"][:, 1 + index]
        segments[name] = segment
    return passives, core, segments


def write_card(params, path, note="Sapflat model card, written by sapflat.model from block simulations"):
    lines = [f"* {note}", ".model sapflat_card sapflat_model"]
    lines += [f"+ {name}={value:.10g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_vdd(environment=os.environ):
    try:
        return float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError(f"SIGNOFF_VDD is missing or not a number: {environment.get('SIGNOFF_VDD')!r}") from None


def fitted_card(settings, slope=None):
    """Run the block simulations and the fit at the corner of settings; return the card's path."""
    # refuse a mismatch sample, because the block decks draw other mismatch than the whole circuit at
    # the same seed, and a model fitted from them does not describe the sample
    if settings.get("seed"):
        raise SimulationError(f"the model is fitted at corners only, not at mismatch seed {settings['seed']}: "
                              "the block decks draw other mismatch than the whole circuit at the same seed")
    slope = typical_slope() if slope is None else slope
    passives, core, segments = block_data(settings, corner_vdd(), slope)
    params, rms = fit.fit_model(passives, core, segments)
    print(f"model: {settings['corner']}: VBE fit residual {rms * 1e6:.2f} uV rms", file=sys.stderr, flush=True)
    return write_card(params, settings["folder"] / "sapflat_model.card")


def read_card(path):
    """Return the parameters of a card that write_card wrote, in order."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            name, value = line[1:].strip().split("=")
            params[name] = float(value)
    if not params:
        raise SimulationError(f"{path}: no parameters")
    return params


def compile_model(folder, source=None):
    """Compile the model, model/sapflat.va unless source is given, into FOLDER/sapflat.osdi."""
    source = MODEL_SOURCE if source is None else source
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise SimulationError("openvaf is not installed")
    if not Path(source).is_file():
        raise SimulationError(f"no model source {source}")
    output = Path(folder) / "sapflat.osdi"
    output.unlink(missing_ok=True)
    # Build for a generic CPU, because openvaf targets the host's own by default.
    result = subprocess.run([openvaf, "--target_cpu", "generic", str(source), "-o", str(output)],
                            capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise SimulationError(f"openvaf failed on {Path(source).name} (exit {result.returncode}): "
                              f"{(result.stdout + result.stderr).strip()[-400:]}")
    return output


def model_deck(card, osdi, vddd, sets, vdd=3.3, enabled=True):
    lines = ["* Sapflat model against temperature",
             f'.include "{card}"',
             ".option reltol=1e-4",
             "nmodel vdd vddd 0 vref " + " ".join(PINS) + " en iptat iconst sapflat_card",
             f"viptat iptat 0 {BIAS_HOLD}",
             f"viconst iconst 0 {BIAS_HOLD}",
             f"vsupply vdd 0 {vdd}",
             f"vlogic vddd 0 {vddd}",
             f"ven en 0 {vddd if enabled else 0}",
             "cload vref 0 2p"]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    lines += [".control", f"pre_osdi {osdi}",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(vref) i(viconst)"]
    for codes in sets:
        for group, code in zip(("slope", "cold", "hot"), codes):
            lines += gate_alters(group, code, vddd, bit_high=True)
        lines += [SWEEP, f"wrdata {set_name(codes)}.txt v(vref) i(viconst)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def model_sweeps(settings, card, osdi, sets, enabled=True):
    """Sweep the model at each code set; return Vref and ICONST, each by set."""
    name = "model_run" if enabled else "model_disabled"
    tables = run_batch(settings, name, model_deck(card, osdi, settings["vddd"], sets, corner_vdd(), enabled),
                       [set_name(codes) for codes in sets], 2)
    # ngspice's branch current flows into the meter's positive node, where the model sources ICONST
    return ({codes: tables[set_name(codes)][:, 1] for codes in sets},
            {codes: tables[set_name(codes)][:, 2] for codes in sets})


def circuit_sweeps(settings, sets):
    """Sweep the whole circuit at each code set; return Vref and ICONST, each by set."""
    vrefs, iconsts = {}, {}
    with sweeper(settings, "model_circuit", extra=(ICONST_VECTOR,)) as sweep:
        print(f"model: {settings['corner']}: sweeping the whole circuit", file=sys.stderr, flush=True)
        for codes in sets:
            vrefs[codes] = sweep(*codes)[1]
            iconsts[codes] = sweep.extra[ICONST_VECTOR]
    return vrefs, iconsts


def iconst_error_pct(modelled, measured):
    """Largest |model / transistors - 1| of ICONST over every set and temperature, in %."""
    worst = 0.0
    for codes, circuit in measured.items():
        circuit = np.asarray(circuit, dtype=float)
        if np.any(circuit < ALIVE_A) or not np.all(np.isfinite(circuit)):
            raise SimulationError(f"ICONST of the circuit at {set_name(codes)} is off or not finite")
        worst = max(worst, float(np.max(np.abs(np.asarray(modelled[codes]) / circuit - 1))) * 100)
    return worst


def code_space(folder, card=None, name="code_space"):
    """Sweep the compiled model of a model bench run over every code in one ngspice session.

    card defaults to the run's own fitted card. Write NAME.txt into the folder (code, slope, cold,
    hot, box TC over -40 to 105 C in ppm/C, Vref at 27 C) and return the table.
    """
    folder = Path(folder).resolve()
    card = folder / "sapflat_model.card" if card is None else Path(card).resolve()
    osdi = folder / "sapflat.osdi"
    for path in (card, osdi):
        if not path.is_file():
            raise SimulationError(f"no such file: {path}")
    vddd, vdd = read_param(folder, "vddd"), read_param(folder, "vdd")
    lines = model_deck(card, osdi, vddd, [], vdd).splitlines()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(line for line in lines if not line.startswith("pre_osdi")) + "\n")
    session = Ngspice(folder / f"{name}.log")
    rows = []
    try:
        session.command("set num_threads=1")
        session.command(f"osdi {osdi}")
        session.command(f"source {deck}")
        levels = {}
        for code in range(4096):
            codes = (code >> 8, code >> 4 & 15, code & 15)
            for group, value in zip(("slope", "cold", "hot"), codes):
                for bit in (3, 2, 1, 0):
                    level = vddd if value >> bit & 1 else 0.0
                    if levels.get((group, bit)) != level:
                        session.command(f"alter v{group}{bit} dc={level}")
                        levels[group, bit] = level
            session.command(SWEEP)
            temps, volts = session.vector("temp-sweep"), session.vector("vref")
            session.command("destroy all")
            temps, volts = checked_sweep(temps, volts)
            rows.append([code, *codes, box_tc_ppm(temps, volts), float(np.interp(27.0, temps, volts))])
            if code % 512 == 511:
                print(f"model: code space: {code + 1} codes", file=sys.stderr, flush=True)
    finally:
        session.close()
    table = np.array(rows)
    np.savetxt(folder / f"{name}.txt", table, fmt=["%d", "%d", "%d", "%d", "%.4f", "%.6f"],
               header="code slope cold hot tc_ppm vref_27c_v")
    return table


def read_param(folder, name):
    """Return a corner parameter, vdd or vddd, from the run's header."""
    match = re.search(rf"^\.param {name}=([0-9.eE+-]+)\s*$", (folder / "header.spice").read_text(), flags=re.M)
    if not match:
        raise SimulationError(f"no {name} in {folder / 'header.spice'}")
    return float(match.group(1))


def main():
    start = time.monotonic()
    if sys.argv[1:2] == ["codes"]:
        try:
            # codes FOLDER [CARD NAME]; one session a process, because libngspice loads an OSDI model once
            folder = sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_DIR"]
            table = code_space(folder, *sys.argv[3:5])
        except (RuntimeError, ValueError, OSError, KeyError) as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1
        best = table[np.argmin(table[:, 4])]
        print(f"best_tc_ppm = {best[4]:.4f}")
        print(f"best_code = {int(best[0])}")
        print(f"wall_s = {time.monotonic() - start:.1f}")
        return 0
    try:
        settings = settings_from(os.environ)
        slope = typical_slope()
        sets = code_sets(slope)
        card = fitted_card(settings, slope)
        osdi = compile_model(settings["folder"])
        modelled, modelled_iconst = model_sweeps(settings, card, osdi, sets)
        disabled = model_sweeps(settings, card, osdi, sets[:1], enabled=False)[0][sets[0]]
        measured, measured_iconst = circuit_sweeps(settings, sets)
        iconst_err = iconst_error_pct(modelled_iconst, measured_iconst)
        gaps = {set_name(codes): modelled[codes] - measured[codes] for codes in sets}
        worst_name, worst = fit.worst_gap(gaps)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    table = np.column_stack([SWEEP_TEMPS] + [column for codes in sets for column in (measured[codes], modelled[codes])])
    header = "temp_c " + " ".join(f"{set_name(codes)}_{kind}" for codes in sets for kind in ("circuit", "model"))
    np.savetxt(settings["folder"] / "model_sweeps.txt", table, fmt="%.9f", header=header)

    print(f"err_mv = {abs(worst) * 1e3:.4f}")
    print(f"disabled_vref_mv = {np.max(np.abs(disabled)) * 1e3:.4f}")
    print(f"iconst_err_pct = {iconst_err:.4f}")
    print(f"model: {settings['corner']}: largest gap in {worst_name}", file=sys.stderr)
    for name, gap in gaps.items():
        print(f"gap_{name}_mv = {gap[np.argmax(np.abs(gap))] * 1e3:.4f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

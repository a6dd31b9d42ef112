"""Trim register flow bench."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = "sapflat_trim"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(RuntimeError):
    pass


def drc_report_count(text):
    """Count the entries of the detailed router's final DRC report."""
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("the routing DRC report is not empty but holds no 'violation type:' entry")
    return count


def route_log_counts(text):
    """Read the router's last violation count and the last antenna check from the routing log."""
    routed = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not routed:
        raise FlowError("no 'Number of violations' line in the routing log")
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    if not antenna:
        raise FlowError("no antenna check in the routing log")
    return int(routed[-1]), int(antenna[-1])


STA_FIELDS = ("setup_slack_ns", "hold_slack_ns", "late_derate", "early_derate")


def sta_figures(text):
    """Read the per-corner timing lines that flow/sta.tcl prints."""
    figures = {}
    for name in STA_FIELDS:
        lines = re.findall(rf"^sta: {name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} 'sta: {name}' lines in the timing log, not one")
        try:
            figures[name] = float(lines[0])
        except ValueError:
            raise FlowError(f"garbled timing line: 'sta: {name} = {lines[0]}'") from None
        if figures[name] != figures[name] or abs(figures[name]) > 1e6:
            raise FlowError(f"timing figure out of range: {name} = {lines[0]}")
    return figures


def derate_pct(figures):
    """Smaller of the late and early derates, in percent."""
    return min((figures["late_derate"] - 1) * 100, (1 - figures["early_derate"]) * 100)


def flow_variables(flow_home, work, names):
    command = ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    result = subprocess.run(command + [f"print-{name}" for name in names], capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"could not read {', '.join(missing) or 'the flow variables'} from the flow")
    return values


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def run_flow(flow_home, work):
    """Run the stock flow from RTL to the final layout."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {work / 'make.log'}")


def corner_timing(work, corner, liberty):
    """Time the final netlist with one corner's Liberty loaded."""
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("sta is not installed")
    results = work / "results" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        read_text(results / name)
    environment = dict(os.environ, SAPFLAT_RESULTS=str(results), SAPFLAT_LIBERTY=liberty)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], capture_output=True,
                            text=True, env=environment)
    log = work / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return sta_figures(result.stdout)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    try:
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        started = time.monotonic()
        print(f"flow: running OpenROAD-flow-scripts in {work}", file=sys.stderr, flush=True)
        run_flow(flow_home, work)
        print(f"flow: finished in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)

        reports = work / "reports" / "sky130hd" / DESIGN / "base"
        logs = work / "logs" / "sky130hd" / DESIGN / "base"
        drc = drc_report_count(read_text(reports / "5_route_drc.rpt"))
        routed, antenna = route_log_counts(read_text(logs / "5_2_route.log"))
        if routed != drc:
            raise FlowError(f"the routing log counts {routed} violations and the DRC report {drc}")
        print(f"flow: {drc} routing violations and {antenna} antenna nets", file=sys.stderr, flush=True)

        variables = flow_variables(flow_home, work, ["CORNERS"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS])
        if variables["CORNERS"].split() != list(CORNERS):
            raise FlowError(f"the flow's corners are '{variables['CORNERS']}', not '{' '.join(CORNERS)}'")
        timing = {}
        for corner in CORNERS:
            print(f"flow: timing the final netlist at the {corner} corner", file=sys.stderr, flush=True)
            timing[corner] = corner_timing(work, corner, variables[f"{corner.upper()}_LIB_FILES"])
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {drc + antenna}")
    for corner in CORNERS:
        worst = min(timing[corner]["setup_slack_ns"], timing[corner]["hold_slack_ns"])
        print(f"worst_slack_{corner}_ns = {worst:.4f}")
    print(f"derate_pct = {min(derate_pct(timing[corner]) for corner in CORNERS):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

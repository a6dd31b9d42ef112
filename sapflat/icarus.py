"""Icarus Verilog runs."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# a testbench that hangs is stopped by this count of seconds of wall time, as a failure
RUN_TIMEOUT_S = 120


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def compile_sources(sources, output):
    """Compile SystemVerilog sources with iverilog -g2012 into output."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed (exit {result.returncode}): {result.stderr.strip()}")
    return output


def run_compiled(compiled, log=None):
    """Run a compiled testbench in vvp and return its output."""
    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp did not finish within {RUN_TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"vvp failed (exit {result.returncode})")
    return text


def result_count(text, prefix, name):
    """Read exactly one line 'PREFIX: NAME = N' with N a whole number."""
    pattern = re.compile(rf"^{re.escape(prefix)}: {re.escape(name)}\b(.*)$", re.MULTILINE)
    matches = pattern.findall(text)
    if not matches:
        raise LogicError(f"no '{prefix}: {name}' line in the testbench output")
    if len(matches) > 1:
        raise LogicError(f"{len(matches)} '{prefix}: {name}' lines in the testbench output")
    value = re.fullmatch(r" = (\d+)\s*", matches[0])
    if value is None:
        raise LogicError(f"garbled result line: '{prefix}: {name}{matches[0]}'")
    return int(value.group(1))

"""Trim register reset bench."""

import os
import sys
from pathlib import Path

from sapflat.icarus import ROOT, LogicError, compile_sources, result_count, run_compiled

SOURCES = [ROOT / "rtl" / "sapflat_trim.sv", ROOT / "benches" / "logic" / "reset_tb.sv"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        print("logic_reset: compiling reset_tb", file=sys.stderr, flush=True)
        compiled = compile_sources(SOURCES, folder / "reset_tb.vvp")
        print("logic_reset: running reset_tb", file=sys.stderr, flush=True)
        text = run_compiled(compiled, folder / "reset_tb.log")
        unknown = result_count(text, "reset_tb", "unknown_outputs")
    except (LogicError, OSError) as error:
        print(f"logic_reset: error: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Operating-point fallback check."""

import os
import re
import sys
from pathlib import Path

# ngspice's note when Newton, gmin and source stepping have all failed
FALLBACK = re.compile(r"Transient op started")


def fallback_lines(text):
    """Return the log lines that say the operating point came from a transient run."""
    return [line.strip() for line in text.splitlines() if FALLBACK.search(line)]


def check_log(path):
    """Raise ValueError when the log is empty or shows the transient fallback."""
    text = Path(path).read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: the log is empty")
    lines = fallback_lines(text)
    if lines:
        # The pseudo-transient is never checked for settling, so its point can sit off the bandgap point
        # and still pass the benches' window on VREF.
        raise ValueError(f"{path}: the operating point is ngspice's transient fallback ({lines[0]})")


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_log: error: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        check_log(Path(folder) / "run.log")
    except (OSError, ValueError) as error:
        print(f"op_log: error: {error}", file=sys.stderr)
        return 1
    print("op_log: the operating point converged without the transient fallback", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

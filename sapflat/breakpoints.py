"""Segment breakpoint bench."""

import os
import sys

from sapflat.search import segment_breakpoints
from sapflat.trim import SimulationError, settings_from, sweeper

PROBE_SLOPE = 8
FULL_SCALE = 15


def main():
    try:
        settings = settings_from(os.environ)
        with sweeper(settings, "breakpoints") as sweep:
            print(f"breakpoints: {settings['corner']}: sweeping with the segments off and at full scale",
                  file=sys.stderr, flush=True)
            temps, off = sweep(PROBE_SLOPE, 0, 0)
            _, full = sweep(PROBE_SLOPE, FULL_SCALE, FULL_SCALE)
        cold, hot = segment_breakpoints(temps, off, full)
    except (SimulationError, ValueError, OSError) as error:
        print(f"breakpoints: error: {error}", file=sys.stderr)
        return 1
    print(f"cold_break_c = {cold:.2f}")
    print(f"hot_break_c = {hot:.2f}")
    print(f"cold_full_mv = {(full[0] - off[0]) * 1e3:.3f}")
    print(f"hot_full_mv = {(full[-1] - off[-1]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

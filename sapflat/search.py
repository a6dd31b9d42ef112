"""Sequential trim-code search."""

from dataclasses import dataclass

import numpy as np

from sapflat.curve import checked_curve
from sapflat.tc import box_tc_ppm

# share of a segment's end value between which its rise is taken as straight
FIT_LOW = 0.2
FIT_HIGH = 0.8
# least end value that counts as a working segment
LEAST_SEGMENT_V = 0.5e-3


@dataclass
class TrimResult:
    slope: int
    cold: int
    hot: int
    tc_ppm: float
    tc_before_ppm: float
    cold_break: float
    hot_break: float
    sweeps: int
    temps: np.ndarray
    volts: np.ndarray
    volts_before: np.ndarray


def segment_breakpoints(temps, volts_off, volts_full):
    """Return the cold and hot breakpoints from sweeps with both segments off and at full scale.

    Each segment's share of Vref is the difference of the two sweeps on its side of the range.
    Its straight part, between FIT_LOW and FIT_HIGH of its end value, is extended to zero.
    """
    temps, volts_off = checked_curve(temps, volts_off, "temperatures", "voltages with the segments off")
    _, volts_full = checked_curve(temps, volts_full, "temperatures", "voltages at full scale")
    added = volts_full - volts_off
    middle = (temps[0] + temps[-1]) / 2

    def breakpoint(side, end, name):
        end_value = added[end]
        if end_value < LEAST_SEGMENT_V:
            raise ValueError(f"the {name} segment adds only {end_value * 1e3:.3f} mV at {temps[end]:g} C")
        inside = side & (added >= FIT_LOW * end_value) & (added <= FIT_HIGH * end_value)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"the {name} segment's rise has fewer than 3 points to fit")
        slope, offset = np.polyfit(temps[inside], added[inside], 1)
        if slope == 0 or np.sign(slope) != np.sign(temps[end] - middle):
            raise ValueError(f"the {name} segment does not grow towards its end of the range")
        point = -offset / slope
        if not temps[0] <= point <= temps[-1]:
            raise ValueError(f"the {name} breakpoint {point:.1f} C lies outside the sweep")
        return float(point)

    cold = breakpoint(temps < middle, 0, "cold")
    hot = breakpoint(temps > middle, -1, "hot")
    if cold >= hot:
        raise ValueError(f"cold breakpoint {cold:.1f} C is not below hot breakpoint {hot:.1f} C")
    return cold, hot


def revisit_side(temps, volts):
    """Return -1 where the curve rises with temperature and +1 where it falls.

    A higher slope code tilts Vref up, so a rising curve wants the code below and a falling one the
    code above. Trying one neighbour only keeps the search to 48 sweeps.
    """
    temps, volts = checked_curve(temps, volts, "temperatures", "voltages")
    return -1 if np.polyfit(temps, volts, 1)[0] > 0 else 1


def sequential_search(sweep, codes=range(16), limit=48):
    """Pick the slope, then the cold, then the hot code, each over a window set by the measured
    breakpoints, then try the slope code next to the chosen one, on the side that the line through
    the curve with the segments in points to.

    sweep(slope, cold, hot) returns (temps, volts) of a temperature sweep.
    """
    codes = sorted(codes)
    if len(codes) < 2:
        raise ValueError("fewer than 2 trim codes to search")

    # refuse a search that cannot fit the sweep limit
    planned = 1 + len(codes) + 2 * (len(codes) - 1) + 1
    if planned > limit:
        raise ValueError(f"search needs up to {planned} sweeps, limit is {limit}")

    cache = {}

    def run(slope, cold, hot):
        key = (slope, cold, hot)
        if key not in cache:
            if len(cache) >= limit:
                raise RuntimeError(f"sweep limit {limit} reached at codes {key}")
            temps, volts = sweep(slope, cold, hot)
            cache[key] = (np.asarray(temps, dtype=float), np.asarray(volts, dtype=float))
        return cache[key]

    def best(candidates, score_of):
        # keep the first candidate on a tie
        chosen, chosen_score = None, None
        for code in candidates:
            score = score_of(code)
            if chosen_score is None or score < chosen_score:
                chosen, chosen_score = code, score
        return chosen

    # measure the breakpoints at the middle slope code
    probe = codes[len(codes) // 2]
    temps, off = run(probe, codes[0], codes[0])
    _, full = run(probe, codes[-1], codes[-1])
    cold_break, hot_break = segment_breakpoints(temps, off, full)

    # slope between the breakpoints, where both segments are off
    slope = best(codes, lambda code: box_tc_ppm(*run(code, codes[0], codes[0]), cold_break, hot_break))

    # cold segment up to the hot breakpoint
    cold = best(codes, lambda code: box_tc_ppm(*run(slope, code, codes[0]), None, hot_break))

    # hot segment from the cold breakpoint
    hot = best(codes, lambda code: box_tc_ppm(*run(slope, cold, code), cold_break, None))

    # revisit the slope with the segments in, one code against the curve's tilt
    neighbour = codes.index(slope) + revisit_side(*run(slope, cold, hot))
    candidates = [slope] + ([codes[neighbour]] if 0 <= neighbour < len(codes) else [])
    slope = best(candidates, lambda code: box_tc_ppm(*run(code, cold, hot)))

    temps, volts = run(slope, cold, hot)
    before = run(slope, codes[0], codes[0])
    return TrimResult(
        slope=slope,
        cold=cold,
        hot=hot,
        tc_ppm=box_tc_ppm(temps, volts),
        tc_before_ppm=box_tc_ppm(*before),
        cold_break=cold_break,
        hot_break=hot_break,
        sweeps=len(cache),
        temps=temps,
        volts=volts,
        volts_before=before[1],
    )

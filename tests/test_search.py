"""Trim search tests on synthetic sweeps."""

import itertools

import numpy as np
import pytest

from sapflat.search import revisit_side, segment_breakpoints, sequential_search
from sapflat.tc import box_tc_ppm

TEMPS = np.arange(-40.0, 106.0)
SEGMENT_LSB = 16e-6  # V/K per code of a segment
SLOPE_LSB = 20e-6  # V/K per slope code
KNEE_K = 1.5  # width of a segment's soft knee
# The sequential search may end this far above the best of all 4096 codes.
EXHAUSTIVE_TOLERANCE_PPM = 0.5


def knee(distance):
    """Soft rectifier: zero far below 0, the distance itself far above."""
    return KNEE_K * np.logaddexp(0, distance / KNEE_K)


def model(right_slope, cold_droop, hot_droop, cold_break=-5.0, hot_break=55.0, curvature=0.0):
    """Return a sweep function of a bandgap whose segments turn on at the given breakpoints.

    With curvature 0 the bow is flat between the breakpoints and falls away linearly outside
    them by a whole number of segment codes, so (right_slope, cold_droop, hot_droop) flattens it
    exactly. A curvature adds a parabola over the whole range, which no code removes.
    """
    cold_shape = knee(cold_break - TEMPS)
    hot_shape = knee(TEMPS - hot_break)
    middle = (cold_break + hot_break) / 2
    bow = (-curvature * (TEMPS - middle) ** 2
           - cold_droop * SEGMENT_LSB * cold_shape - hot_droop * SEGMENT_LSB * hot_shape)
    calls = []

    def sweep(slope, cold, hot):
        calls.append((slope, cold, hot))
        volts = (1.2 + (slope - right_slope) * SLOPE_LSB * (TEMPS - 27) + bow
                 + cold * SEGMENT_LSB * cold_shape + hot * SEGMENT_LSB * hot_shape)
        return TEMPS.copy(), volts

    sweep.calls = calls
    return sweep


def exhaustive(sweep):
    """Best full-range box TC over every code, and its codes."""
    return min((box_tc_ppm(*sweep(*codes)), codes) for codes in itertools.product(range(16), repeat=3))


def test_breakpoints_are_found():
    for cold_break, hot_break in ((-5.0, 55.0), (-26.0, 44.0), (7.0, 71.0)):
        sweep = model(8, 6, 6, cold_break, hot_break)
        temps, off = sweep(8, 0, 0)
        _, full = sweep(8, 15, 15)
        found = segment_breakpoints(temps, off, full)
        print(f"breakpoints {cold_break:+.0f}/{hot_break:+.0f} C found at {found[0]:+.2f}/{found[1]:+.2f} C")
        assert found[0] == pytest.approx(cold_break, abs=1.0)
        assert found[1] == pytest.approx(hot_break, abs=1.0)


def test_breakpoints_of_a_dead_segment_fail():
    sweep = model(8, 6, 6)
    temps, off = sweep(8, 0, 0)
    _, full = sweep(8, 15, 0)
    with pytest.raises(ValueError, match="hot segment adds only"):
        segment_breakpoints(temps, off, full)
    _, full = sweep(8, 0, 15)
    with pytest.raises(ValueError, match="cold segment adds only"):
        segment_breakpoints(temps, off, full)


def test_breakpoints_of_garbled_sweeps_fail():
    sweep = model(8, 6, 6)
    temps, off = sweep(8, 0, 0)
    _, full = sweep(8, 15, 15)
    broken = full.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        segment_breakpoints(temps, off, broken)
    with pytest.raises(ValueError, match="differ in length"):
        segment_breakpoints(temps, off, full[:-1])
    # the two sweeps exchanged: the segments seem to take voltage away
    with pytest.raises(ValueError, match="adds only"):
        segment_breakpoints(temps, full, off)


@pytest.mark.parametrize(
    "right, breaks",
    [
        ((6, 9, 4), (-5.0, 55.0)),
        ((11, 5, 11), (-5.0, 55.0)),
        ((6, 9, 4), (-26.0, 44.0)),
        ((9, 12, 7), (7.0, 71.0)),
        ((4, 3, 13), (-20.0, 66.0)),
    ],
)
def test_search_finds_known_codes(right, breaks):
    sweep = model(*right, *breaks)
    result = sequential_search(sweep)
    print(f"breakpoints {breaks}: codes {result.slope} {result.cold} {result.hot}, "
          f"{result.tc_before_ppm:.1f} -> {result.tc_ppm:.3f} ppm/C in {result.sweeps} sweeps")
    assert (result.slope, result.cold, result.hot) == right
    assert result.cold_break == pytest.approx(breaks[0], abs=1.0)
    assert result.hot_break == pytest.approx(breaks[1], abs=1.0)
    assert result.tc_ppm < 0.5
    assert np.array_equal(result.temps, TEMPS)
    assert np.allclose(result.volts, sweep(*right)[1])
    assert np.allclose(result.volts_before, sweep(result.slope, 0, 0)[1])


@pytest.mark.parametrize(
    "right, breaks",
    [
        ((7, 8, 8), (-5.0, 55.0)),
        ((7, 8, 8), (-25.0, 45.0)),
        ((7, 8, 8), (6.0, 70.0)),
        ((10, 4, 12), (-18.0, 62.0)),
    ],
)
def test_search_against_exhaustive(right, breaks):
    # a parabola over the whole range that the segments can only straighten in part
    sweep = model(*right, *breaks, curvature=0.4e-6)
    result = sequential_search(sweep)
    best_tc, best_codes = exhaustive(sweep)
    print(f"breakpoints {breaks}: sequential {result.slope} {result.cold} {result.hot} at {result.tc_ppm:.3f} "
          f"ppm/C, exhaustive {best_codes} at {best_tc:.3f} ppm/C")
    assert result.tc_ppm <= best_tc + EXHAUSTIVE_TOLERANCE_PPM


def test_sweep_count_and_cache():
    sweep = model(6, 9, 4)
    result = sequential_search(sweep)
    assert result.sweeps == len(sweep.calls) == len(set(sweep.calls))
    assert result.sweeps <= 48


def test_limit_is_kept():
    sweep = model(6, 9, 4)
    with pytest.raises(ValueError, match="limit"):
        sequential_search(sweep, limit=47)
    assert sweep.calls == []


def test_ties_keep_the_first_code():
    sweep = model(6, 9, 4)

    def flat_between(slope, cold, hot):
        temps, volts = sweep(6, cold, hot)
        return temps, volts

    result = sequential_search(flat_between)
    assert result.slope == 0
    assert (result.cold, result.hot) == (9, 4)


def test_sweep_error_propagates():
    sweep = model(6, 9, 4)

    def failing(slope, cold, hot):
        if slope == 3:
            raise RuntimeError("simulation failed")
        return sweep(slope, cold, hot)

    with pytest.raises(RuntimeError, match="simulation failed"):
        sequential_search(failing)


@pytest.mark.parametrize("tilt, side", [(2e-6, -1), (-2e-6, 1)])
def test_revisit_goes_against_the_tilt(tilt, side):
    # a bow with a small tilt either way, the bow larger than the tilt
    volts = 1.2 - 1e-7 * (TEMPS - 32) ** 2 + tilt * TEMPS
    assert revisit_side(TEMPS, volts) == side


def test_revisit_of_a_garbled_curve_fails():
    with pytest.raises(ValueError):
        revisit_side(TEMPS, np.full(TEMPS.size - 1, 1.2))

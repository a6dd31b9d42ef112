"""Model fit tests on synthetic block data."""

import math

import numpy as np
import pytest

from sapflat import fit

TEMPS = np.arange(-40.0, 106.0)
KNOWN = {
    "vg0": 1.12, "eta": 4.2, "vbe3_ref": 0.72, "vbe1_ref": 0.718,
    "vbe_n": 1.02, "vbe_n_tc1": 2e-5,
    "dvbe_ratio": 1.012, "dvbe_ratio_tc1": 3e-5, "dvbe_ratio_tc2": -2e-7,
    "dvbe_r": 55.0, "dvbe_r_tc1": 7e-3, "dvbe_r_tc2": -1e-6,
    "r1": 10.7e3, "r1_tc1": 4.9e-4, "r1_tc2": 1.2e-6,
    "rc": 358e3, "rout_fixed": 96.3e3, "rout_fixed_tc1": 4.9e-4, "rout_fixed_tc2": 1.2e-6,
    "rseg_tc1": 4.9e-4, "rseg_tc2": 1.2e-6, "ron_tc1": 2.6e-3, "ron_tc2": 5e-7,
    "vos": 17e-6, "vos_tc1": -1.3e-7, "vos_tc2": 2e-10,
    "vos_ctat": 300e-6, "vos_ctat_tc1": 5e-6, "vos_ctat_tc2": 1e-8,
    "out_copy": 0.998, "out_copy_tc1": 1e-5, "out_copy_tc2": 0.0,
    "pcold_copy": 0.105, "pcold_copy_tc1": -1e-3, "pcold_copy_tc2": 3e-6,
    "ccold_copy": 0.229, "ccold_copy_tc1": 1e-6, "ccold_copy_tc2": 0.0,
    "phot_copy": 0.0666, "phot_copy_tc1": -1.5e-3, "phot_copy_tc2": 5e-6,
    "chot_copy": 0.19, "chot_copy_tc1": 2e-5, "chot_copy_tc2": 2e-7,
    "iptat_copy": 1.003, "iptat_copy_tc1": 2e-6, "iptat_copy_tc2": 0.0,
    "iconst_ptat_copy": 0.474, "iconst_ptat_copy_tc1": 3e-6, "iconst_ptat_copy_tc2": 1e-9,
    "iconst_ctat_copy": 1.38, "iconst_ctat_copy_tc1": -4e-6, "iconst_ctat_copy_tc2": 2e-9,
    "cold_gain": 0.939, "cold_gain_tc1": -1.8e-5, "cold_gain_tc2": 1e-7,
    "cold_plus": 1.0003, "hot_gain": 0.938, "hot_gain_tc1": -1.7e-5, "hot_gain_tc2": 1e-7, "hot_plus": 1.0004,
}
SEGMENT_BITS = {0: 382.0, 1: 764.0, 2: 1528.0, 3: 3057.0}
SWITCHES = {0: 7.0, 1: 14.0, 2: 28.0, 3: 56.0}
CURRENT = 5e-6
CURRENT_HIGH = 6e-6


def delta(temps):
    return temps + fit.KELVIN - fit.T_REF


def synthetic_passives():
    vt = fit.thermal_voltage(TEMPS)

    def vbe(reference, current):
        emission = KNOWN["vbe_n"] * (1 + KNOWN["vbe_n_tc1"] * delta(TEMPS))
        return (fit.vbe_shape(TEMPS, KNOWN["vg0"], KNOWN["eta"], reference)
                + emission * vt * np.log(current / CURRENT))

    def dvbe(current):
        ratio = fit.tc_value(TEMPS, KNOWN["dvbe_ratio"], KNOWN["dvbe_ratio_tc1"], KNOWN["dvbe_ratio_tc2"])
        growth = fit.tc_value(TEMPS, KNOWN["dvbe_r"], KNOWN["dvbe_r_tc1"], KNOWN["dvbe_r_tc2"])
        return ratio * vt * math.log(8) + growth * (current - CURRENT)

    r1 = fit.tc_value(TEMPS, KNOWN["r1"], KNOWN["r1_tc1"], KNOWN["r1_tc2"])
    rc = fit.tc_value(TEMPS, KNOWN["rc"], KNOWN["r1_tc1"], KNOWN["r1_tc2"])
    data = {"temp": TEMPS, "current": CURRENT, "current_high": CURRENT_HIGH}
    for suffix, current in (("", CURRENT), ("_high", CURRENT_HIGH)):
        data[f"v_a{suffix}"] = vbe(KNOWN["vbe1_ref"], current)
        data[f"v_qb{suffix}"] = data[f"v_a{suffix}"] - dvbe(current)
        data[f"v_q3e{suffix}"] = vbe(KNOWN["vbe3_ref"], current)
    data["v_b"] = data["v_qb"] + CURRENT * r1
    data["v_rc"] = data["v_a"]
    data["i_rc"] = data["v_a"] / rc
    for code in (0, 15):
        node = data["v_q3e"].copy()
        data[f"v_tap0_{code}"] = node
        for bit in range(4):
            segment = fit.tc_value(TEMPS, SEGMENT_BITS[bit], KNOWN["rseg_tc1"], KNOWN["rseg_tc2"])
            switch = fit.tc_value(TEMPS, SWITCHES[bit], KNOWN["ron_tc1"], KNOWN["ron_tc2"])
            resistance = segment if code == 15 else segment * switch / (segment + switch)
            node = node + CURRENT * resistance
            data[f"v_tap{bit + 1}_{code}"] = node
        fixed = fit.tc_value(TEMPS, KNOWN["rout_fixed"], KNOWN["rout_fixed_tc1"], KNOWN["rout_fixed_tc2"])
        data[f"v_vref_{code}"] = node + CURRENT * fixed
    return data


def known_params():
    params = dict(KNOWN, i_ref=CURRENT, t_ref=fit.T_REF, knee=fit.KNEE,
                  rc_tc1=KNOWN["r1_tc1"], rc_tc2=KNOWN["r1_tc2"], a_copy=1.0, a_copy_tc1=0.0, a_copy_tc2=0.0,
                  cold_plus_tc1=0.0, cold_plus_tc2=0.0, hot_plus_tc1=0.0, hot_plus_tc2=0.0)
    for bit in range(4):
        params[f"rseg{bit}"] = SEGMENT_BITS[bit]
        params[f"ron{bit}"] = SWITCHES[bit]
        for name in fit.SEGMENTS:
            params[f"{name}_weight{bit}"] = 2 ** bit / 15
    return params


def synthetic_core(params):
    i_ptat = fit.ptat_current(TEMPS, params)
    i_ctat = fit.ctat_current(TEMPS, params)
    core = {"temp": TEMPS, "i_b": i_ptat, "i_a": i_ptat, "i_rc": i_ctat}
    core["v_a"] = 0.7 - 1.7e-3 * (TEMPS - 27)
    core["v_b"] = core["v_a"] - fit.drift_value(TEMPS, params["vos"], params["vos_tc1"], params["vos_tc2"])
    core["v_rc"] = core["v_a"] + fit.drift_value(TEMPS, params["vos_ctat"], params["vos_ctat_tc1"], params["vos_ctat_tc2"])
    for name, reference in (("out", i_ptat), ("pcold", i_ptat), ("phot", i_ptat), ("ccold", i_ctat), ("chot", i_ctat),
                            ("iptat", i_ptat), ("iconst_ptat", i_ptat), ("iconst_ctat", i_ctat)):
        core[f"i_{name}"] = fit.copy_current(TEMPS, params, f"{name}_copy", reference)

    # clip each IMINUS copy to its IPLUS copy beyond the breakpoint, as the circuit does
    core["i_pcold"] = np.minimum(core["i_pcold"], core["i_ccold"])
    core["i_chot"] = np.minimum(core["i_chot"], core["i_phot"])
    return core


def synthetic_segment(params, name, plus=0.5e-6, small=30e-9, large=80e-9):
    gain = fit.tc_value(TEMPS, params[f"{name}_gain"], params[f"{name}_gain_tc1"], params[f"{name}_gain_tc2"])
    ratio = params[f"{name}_plus"]

    def output(weight, step):
        return gain * weight * (ratio * plus - (plus - step))

    segment = {"temp": TEMPS, "plus": plus, "minus_small": plus - small, "minus_large": plus - large,
               "out_small": output(1.0, small), "out_large": output(1.0, large)}
    for bit in range(4):
        segment[f"out_bit{bit}"] = output(params[f"{name}_weight{bit}"], large)
    return segment


def synthetic_set():
    params = known_params()
    segments = {name: synthetic_segment(params, name) for name in fit.SEGMENTS}
    return synthetic_passives(), synthetic_core(params), segments, params


def test_passives_recover_known_parameters():
    params, rms = fit.fit_passives(synthetic_passives())
    assert rms < 1e-6
    assert params["vg0"] == pytest.approx(KNOWN["vg0"], abs=1e-4)
    assert params["eta"] == pytest.approx(KNOWN["eta"], abs=1e-2)
    assert params["vbe3_ref"] == pytest.approx(KNOWN["vbe3_ref"], abs=1e-6)
    assert params["vbe1_ref"] == pytest.approx(KNOWN["vbe1_ref"], abs=1e-6)
    assert params["vbe_n"] == pytest.approx(KNOWN["vbe_n"], rel=1e-4)
    assert params["dvbe_ratio"] == pytest.approx(KNOWN["dvbe_ratio"], rel=1e-6)
    assert params["dvbe_ratio_tc1"] == pytest.approx(KNOWN["dvbe_ratio_tc1"], rel=1e-3)
    assert params["dvbe_r"] == pytest.approx(KNOWN["dvbe_r"], rel=1e-4)
    assert params["r1"] == pytest.approx(KNOWN["r1"], rel=1e-6)
    assert params["r1_tc1"] == pytest.approx(KNOWN["r1_tc1"], rel=1e-4)
    assert params["rc"] == pytest.approx(KNOWN["rc"], rel=1e-6)
    assert params["rout_fixed"] == pytest.approx(KNOWN["rout_fixed"], rel=1e-6)
    for bit in range(4):
        assert params[f"rseg{bit}"] == pytest.approx(SEGMENT_BITS[bit], rel=1e-6)
        assert params[f"ron{bit}"] == pytest.approx(SWITCHES[bit], rel=1e-4)
    assert params["ron_tc1"] == pytest.approx(KNOWN["ron_tc1"], rel=1e-3)


def test_whole_fit_recovers_the_model_curve():
    passives, core, segments, params = synthetic_set()
    fitted, _ = fit.fit_model(passives, core, segments)
    assert fitted["vos"] == pytest.approx(KNOWN["vos"], rel=1e-3)
    assert fitted["vos_ctat_tc1"] == pytest.approx(KNOWN["vos_ctat_tc1"], rel=1e-3)
    assert fitted["out_copy"] == pytest.approx(KNOWN["out_copy"], rel=1e-6)
    assert fitted["cold_gain"] == pytest.approx(KNOWN["cold_gain"], rel=1e-4)
    assert fitted["hot_plus"] == pytest.approx(KNOWN["hot_plus"], rel=1e-6)
    assert fitted["cold_weight3"] == pytest.approx(8 / 15, rel=1e-6)
    for codes in ((0, 0, 0), (15, 0, 0), (5, 15, 0), (5, 0, 15), (5, 15, 15)):
        gap = fit.model_vref(TEMPS, fitted, *codes) - fit.model_vref(TEMPS, params, *codes)
        assert np.max(np.abs(gap)) < 10e-6, codes
    gap = fit.iconst_current(TEMPS, fitted) / fit.iconst_current(TEMPS, params) - 1
    assert np.max(np.abs(gap)) < 1e-5
    assert fitted["iptat_copy"] == pytest.approx(KNOWN["iptat_copy"], rel=1e-6)


def test_segments_raise_vref_at_their_own_end():
    params = known_params()
    off = fit.model_vref(TEMPS, params, 5, 0, 0)
    cold = fit.model_vref(TEMPS, params, 5, 15, 0) - off
    hot = fit.model_vref(TEMPS, params, 5, 0, 15) - off
    assert cold[0] > 1e-3 and abs(cold[-1]) < 1e-5
    assert hot[-1] > 1e-3 and abs(hot[0]) < 1e-5


def test_doubled_or_reversed_parameters_are_caught():
    passives = synthetic_passives()
    doubled = dict(passives, v_b=passives["v_qb"] + 2 * (passives["v_b"] - passives["v_qb"]))
    assert fit.fit_passives(doubled)[0]["r1"] == pytest.approx(2 * KNOWN["r1"], rel=1e-6)
    swapped = dict(passives, v_a=passives["v_qb"], v_qb=passives["v_a"])
    with pytest.raises(fit.FitError, match="dVBE"):
        fit.fit_passives(swapped)


def test_segment_with_falling_output_raises():
    params = known_params()
    segment = synthetic_segment(params, "cold")
    segment["out_small"], segment["out_large"] = segment["out_large"], segment["out_small"]
    with pytest.raises(fit.FitError, match="does not grow"):
        fit.fit_segment(segment, "cold")


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "text", "unordered"])
def test_bad_simulation_results_raise(damage):
    passives = synthetic_passives()
    values = passives["v_q3e"]
    if damage == "missing":
        passives["v_q3e"] = None
    elif damage == "short":
        passives["v_q3e"] = values[:10]
        passives["temp"] = TEMPS[:10]
    elif damage == "nan":
        passives["v_q3e"] = np.where(TEMPS == 50, np.nan, values)
    elif damage == "text":
        passives["v_q3e"] = ["garbled"] * TEMPS.size
    else:
        passives["temp"] = TEMPS[::-1]
    with pytest.raises(fit.FitError):
        fit.fit_passives(passives)


def test_mismatched_lengths_raise():
    passives = synthetic_passives()
    passives["v_tap2_0"] = passives["v_tap2_0"][:-1]
    with pytest.raises(fit.FitError):
        fit.fit_passives(passives)


def test_worst_gap_in_both_orders():
    small = np.array([0.1e-3, -0.2e-3, 0.05e-3])
    large = np.array([0.0, -0.4e-3, 0.3e-3])
    assert fit.worst_gap({"small": small, "large": large}) == ("large", pytest.approx(-0.4e-3))
    assert fit.worst_gap({"large": large, "small": small}) == ("large", pytest.approx(-0.4e-3))
    positive = np.array([0.5e-3, 0.0])
    assert fit.worst_gap({"large": large, "positive": positive})[0] == "positive"
    assert fit.worst_gap({"positive": positive, "large": large})[0] == "positive"


@pytest.mark.parametrize("gaps", [{}, {"empty": np.array([])}, {"nan": np.array([0.0, np.nan])}])
def test_worst_gap_rejects_bad_input(gaps):
    with pytest.raises(fit.FitError):
        fit.worst_gap(gaps)

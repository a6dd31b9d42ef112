"""Model parameter fit."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REF = 300.15
I_REF = 5e-6
LN8 = math.log(8)
# fewest temperatures that a fit accepts
LEAST_POINTS = 20
SLOPE_BITS = 4
SEGMENTS = ("cold", "hot")
# width of the rectifier's corner, well below a code step of 5 nA
KNEE = 0.1e-9
# least input difference at which a segment counts as conducting, so that its IMINUS copy is not clipped
CONDUCTING = 2e-9


class FitError(ValueError):
    pass


def thermal_voltage(temps_c):
    return BOLTZMANN * (np.asarray(temps_c, dtype=float) + KELVIN) / CHARGE


def checked(temps_c, values, name, low=-np.inf, high=np.inf):
    """Return both as float arrays after checking their length, order, finiteness and range."""
    if temps_c is None or values is None:
        raise FitError(f"{name}: missing")
    try:
        temps_c = np.asarray(temps_c, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if temps_c.ndim != 1 or values.shape != temps_c.shape:
        raise FitError(f"{name}: {values.size} values against {temps_c.size} temperatures")
    if temps_c.size < LEAST_POINTS:
        raise FitError(f"{name}: {temps_c.size} temperatures, fewer than {LEAST_POINTS}")
    if not (np.all(np.isfinite(temps_c)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: holds a non-finite value")
    if np.any(np.diff(temps_c) <= 0):
        raise FitError(f"{name}: temperatures do not rise")
    outside = (values < low) | (values > high)
    if np.any(outside):
        raise FitError(f"{name}: {values[outside][0]:.6g} at {temps_c[outside][0]:g} C, outside {low:g} to {high:g}")
    return temps_c, values


def checked_block(data, names, what):
    """Check every named sweep of one block simulation before any arithmetic on it."""
    missing = [name for name in names if data.get(name) is None]
    if "temp" not in data or missing:
        raise FitError(f"{what}: missing {', '.join(missing) or 'temp'}")
    for name in names:
        checked(data["temp"], data[name], f"{what} {name}")


def fit_tc(temps_c, values, name, low=0.0, high=np.inf, degree=2):
    """Fit value(T) = value0 (1 + tc1 dT + tc2 dT^2) about T_REF; return value0, tc1, tc2."""
    temps_c, values = checked(temps_c, values, name, low, high)
    delta = temps_c + KELVIN - T_REF
    second, first, constant = np.polyfit(delta, values, degree) if degree == 2 else (0.0, *np.polyfit(delta, values, 1))
    if constant == 0:
        raise FitError(f"{name}: zero at the reference temperature")
    return float(constant), float(first / constant), float(second / constant)


def tc_value(temps_c, value, tc1, tc2):
    delta = np.asarray(temps_c, dtype=float) + KELVIN - T_REF
    return value * (1 + tc1 * delta + tc2 * delta ** 2)


def fit_drift(temps_c, values, name, low, high):
    """Fit value(T) = value0 + drift1 dT + drift2 dT^2 about T_REF; return value0, drift1, drift2."""
    temps_c, values = checked(temps_c, values, name, low, high)
    second, first, constant = np.polyfit(temps_c + KELVIN - T_REF, values, 2)
    return float(constant), float(first), float(second)


def drift_value(temps_c, value, drift1, drift2):
    delta = np.asarray(temps_c, dtype=float) + KELVIN - T_REF
    return value + drift1 * delta + drift2 * delta ** 2


def vbe_shape(temps_c, vg0, eta, vbe_ref):
    """VBE at I_REF from Vg0, eta and its value at T_REF."""
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    return (vg0 - (vg0 - vbe_ref) * kelvin / T_REF
            - eta * thermal_voltage(temps_c) * np.log(kelvin / T_REF))


def fit_vbe(temps_c, vbe):
    """Fit VBE(T) at constant current; return vg0, eta, vbe_ref and the rms residual."""
    temps_c, vbe = checked(temps_c, vbe, "VBE", 0.2, 1.2)
    kelvin = temps_c + KELVIN
    ratio = kelvin / T_REF
    columns = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps_c) * np.log(ratio)])
    (vg0, vbe_ref, eta), *_ = np.linalg.lstsq(columns, vbe, rcond=None)
    residual = vbe - vbe_shape(temps_c, vg0, eta, vbe_ref)
    if not 0.9 < vg0 < 1.4:
        raise FitError(f"VBE: fitted Vg0 {vg0:.4f} V is not a bandgap voltage")
    return float(vg0), float(eta), float(vbe_ref), float(np.sqrt(np.mean(residual ** 2)))


def fit_vbe_ref(temps_c, vbe, vg0, eta):
    """Fit only the reference point of a second pnp that shares vg0 and eta."""
    temps_c, vbe = checked(temps_c, vbe, "VBE", 0.2, 1.2)
    kelvin = temps_c + KELVIN
    ratio = kelvin / T_REF
    rest = vbe - vg0 * (1 - ratio) + eta * thermal_voltage(temps_c) * np.log(ratio)
    return float(np.dot(rest, ratio) / np.dot(ratio, ratio))


def fit_dvbe_ratio(temps_c, dvbe):
    """Fit dVBE over VT ln 8 as ratio (1 + tc1 dT + tc2 dT^2); return ratio, tc1, tc2."""
    temps_c, dvbe = checked(temps_c, dvbe, "dVBE", 0.02, 0.1)
    return fit_tc(temps_c, dvbe / (thermal_voltage(temps_c) * LN8), "dVBE ratio", 0.8, 1.2)


def ptat_current(temps_c, params):
    """Current in R1 from dVBE with its growth with current, the amplifier offset and R1."""
    ratio = tc_value(temps_c, params["dvbe_ratio"], params["dvbe_ratio_tc1"], params["dvbe_ratio_tc2"])
    r1 = tc_value(temps_c, params["r1"], params["r1_tc1"], params["r1_tc2"])
    growth = tc_value(temps_c, params["dvbe_r"], params["dvbe_r_tc1"], params["dvbe_r_tc2"])
    offset = drift_value(temps_c, params["vos"], params["vos_tc1"], params["vos_tc2"])
    return (ratio * thermal_voltage(temps_c) * LN8 - growth * params["i_ref"] - offset) / (r1 - growth)


def emission(temps_c, params):
    return params["vbe_n"] * (1 + params["vbe_n_tc1"] * (np.asarray(temps_c) + KELVIN - T_REF))


def copy_current(temps_c, params, name, reference):
    return tc_value(temps_c, params[name], params[f"{name}_tc1"], params[f"{name}_tc2"]) * reference


def ctat_current(temps_c, params):
    """V(A) over R_c, with Q1 at its own branch current."""
    i_a = copy_current(temps_c, params, "a_copy", ptat_current(temps_c, params))
    vbe1 = (vbe_shape(temps_c, params["vg0"], params["eta"], params["vbe1_ref"])
            + emission(temps_c, params) * thermal_voltage(temps_c) * np.log(i_a / params["i_ref"]))
    rc = tc_value(temps_c, params["rc"], params["rc_tc1"], params["rc_tc2"])
    return (vbe1 + drift_value(temps_c, params["vos_ctat"], params["vos_ctat_tc1"], params["vos_ctat_tc2"])) / rc


def iconst_current(temps_c, params):
    """ICONST: its PTAT share of the current in R1 and its CTAT share of I_CTAT."""
    return (copy_current(temps_c, params, "iconst_ptat_copy", ptat_current(temps_c, params))
            + copy_current(temps_c, params, "iconst_ctat_copy", ctat_current(temps_c, params)))


def rectify(difference, knee):
    return 0.5 * (difference + np.sqrt(difference ** 2 + knee ** 2))


def segment_current(temps_c, params, segment, code):
    """Current that one segment injects into VREF at a code."""
    i_ptat = ptat_current(temps_c, params)
    i_ctat = ctat_current(temps_c, params)
    if segment == "cold":
        plus = copy_current(temps_c, params, "ccold_copy", i_ctat)
        minus = copy_current(temps_c, params, "pcold_copy", i_ptat)
    else:
        plus = copy_current(temps_c, params, "phot_copy", i_ptat)
        minus = copy_current(temps_c, params, "chot_copy", i_ctat)
    plus = copy_current(temps_c, params, f"{segment}_plus", plus)
    weight = sum(params[f"{segment}_weight{bit}"] for bit in range(SLOPE_BITS) if code >> bit & 1)
    gain = tc_value(temps_c, params[f"{segment}_gain"], params[f"{segment}_gain_tc1"], params[f"{segment}_gain_tc2"])
    return gain * weight * rectify(plus - minus, params["knee"])


def output_resistance(temps_c, params, slope):
    total = tc_value(temps_c, params["rout_fixed"], params["rout_fixed_tc1"], params["rout_fixed_tc2"])
    for bit in range(SLOPE_BITS):
        segment = tc_value(temps_c, params[f"rseg{bit}"], params["rseg_tc1"], params["rseg_tc2"])
        switch = tc_value(temps_c, params[f"ron{bit}"], params["ron_tc1"], params["ron_tc2"])
        total = total + (segment if slope >> bit & 1 else segment * switch / (segment + switch))
    return total


def model_vref(temps_c, params, slope, cold, hot):
    """The model's equations on arrays, as model/sapflat.va evaluates them."""
    i_q3 = (copy_current(temps_c, params, "out_copy", ptat_current(temps_c, params))
            + segment_current(temps_c, params, "cold", cold) + segment_current(temps_c, params, "hot", hot))
    vbe3 = (vbe_shape(temps_c, params["vg0"], params["eta"], params["vbe3_ref"])
            + emission(temps_c, params) * thermal_voltage(temps_c) * np.log(i_q3 / params["i_ref"]))
    return vbe3 + i_q3 * output_resistance(temps_c, params, slope)


def fit_passives(passives):
    """Fit the pnp, R1, R_c and R_out from the array and resistors at I_REF.

    passives holds temp, v_a, v_qb, v_b, v_q3e, v_rc, i_rc, current (the forced current) and, for each
    of the slope codes 0 and 15, v_vref_<code> and v_tap<n>_<code>.
    """
    names = ["v_a", "v_qb", "v_b", "v_q3e", "v_rc", "i_rc", "v_a_high", "v_qb_high", "v_q3e_high"]
    names += [f"v_{node}_{code}" for code in (0, 15) for node in ("vref", "tap4", "tap3", "tap2", "tap1", "tap0")]
    checked_block(passives, names, "pnp array and resistors")
    temps = passives["temp"]
    current = passives["current"]
    if not 0 < current < 1e-3:
        raise FitError(f"forced current {current:g} A is not a bias current")
    params = {"t_ref": T_REF, "i_ref": current}
    params["vg0"], params["eta"], params["vbe3_ref"], rms = fit_vbe(temps, passives["v_q3e"])
    params["vbe1_ref"] = fit_vbe_ref(temps, passives["v_a"], params["vg0"], params["eta"])
    dvbe = np.asarray(passives["v_a"], dtype=float) - np.asarray(passives["v_qb"], dtype=float)
    params["dvbe_ratio"], params["dvbe_ratio_tc1"], params["dvbe_ratio_tc2"] = fit_dvbe_ratio(temps, dvbe)

    # growth of VBE and dVBE with the emitter current, from a second current
    high = passives["current_high"]
    if not current < high < 2 * current:
        raise FitError(f"second current {high:g} A is not above the first {current:g} A")
    step = np.asarray(passives["v_q3e_high"], dtype=float) - np.asarray(passives["v_q3e"], dtype=float)
    slope = step / (thermal_voltage(temps) * math.log(high / current))
    delta = temps + KELVIN - T_REF
    _, slope = checked(temps, slope, "VBE emission coefficient", 0.9, 1.2)
    first, constant = np.polyfit(delta, slope, 1)
    params["vbe_n"], params["vbe_n_tc1"] = float(constant), float(first / constant)
    dvbe_high = np.asarray(passives["v_a_high"], dtype=float) - np.asarray(passives["v_qb_high"], dtype=float)
    growth = (dvbe_high - dvbe) / (high - current)
    params["dvbe_r"], params["dvbe_r_tc1"], params["dvbe_r_tc2"] = fit_tc(temps, growth, "dVBE growth", 0.0, 1e4)
    r1 = (np.asarray(passives["v_b"], dtype=float) - np.asarray(passives["v_qb"], dtype=float)) / current
    params["r1"], params["r1_tc1"], params["r1_tc2"] = fit_tc(temps, r1, "R1", 1e3, 1e6)
    rc = np.asarray(passives["v_rc"], dtype=float) / np.asarray(passives["i_rc"], dtype=float)
    params["rc"], params["rc_tc1"], params["rc_tc2"] = fit_tc(temps, rc, "R_c", 1e3, 1e8)

    def drop(code, top, bottom):
        return (np.asarray(passives[f"v_{top}_{code}"], dtype=float)
                - np.asarray(passives[f"v_{bottom}_{code}"], dtype=float)) / current

    fixed = drop(15, "vref", "tap4")
    params["rout_fixed"], params["rout_fixed_tc1"], params["rout_fixed_tc2"] = fit_tc(temps, fixed, "R_out fixed part", 1e3, 1e7)
    segments_total = 0
    switches_total = 0
    for bit in range(SLOPE_BITS):
        segment = drop(15, f"tap{bit + 1}", f"tap{bit}")
        shorted = drop(0, f"tap{bit + 1}", f"tap{bit}")
        checked(temps, segment, f"slope segment {bit}", 1.0, 1e6)
        checked(temps, shorted, f"slope segment {bit} with its switch on", 1e-3, 1e6)
        if np.any(shorted >= segment):
            raise FitError(f"slope segment {bit}: closing its switch does not lower it")
        switch = 1 / (1 / shorted - 1 / segment)
        params[f"rseg{bit}"] = fit_tc(temps, segment, f"slope segment {bit}", 1.0)[0]
        params[f"ron{bit}"] = fit_tc(temps, switch, f"slope switch {bit}", 1e-3)[0]
        segments_total = segments_total + segment
        switches_total = switches_total + switch
    _, params["rseg_tc1"], params["rseg_tc2"] = fit_tc(temps, segments_total, "slope segments")
    _, params["ron_tc1"], params["ron_tc2"] = fit_tc(temps, switches_total, "slope switches")
    return params, rms


def fit_core(core):
    """Fit the amplifier offsets and the mirror copy ratios from the biased core.

    core holds temp, v_a, v_b, v_rc and the currents i_a, i_b, i_out, i_pcold, i_phot, i_iptat,
    i_iconst_ptat (PTAT copies), i_rc, i_ccold, i_chot, i_iconst_ctat (CTAT copies), with the copies
    loaded by the segments and the bias outputs held where their next stages sit.
    """
    checked_block(core, ["v_a", "v_b", "v_rc", "i_a", "i_b", "i_out", "i_pcold", "i_phot", "i_rc", "i_ccold", "i_chot",
                         "i_iptat", "i_iconst_ptat", "i_iconst_ctat"], "core")
    temps = np.asarray(core["temp"], dtype=float)
    params = {}
    offset = np.asarray(core["v_a"], dtype=float) - np.asarray(core["v_b"], dtype=float)
    params["vos"], params["vos_tc1"], params["vos_tc2"] = fit_drift(temps, offset, "V(A) - V(B)", -0.05, 0.05)
    offset = np.asarray(core["v_rc"], dtype=float) - np.asarray(core["v_a"], dtype=float)
    params["vos_ctat"], params["vos_ctat_tc1"], params["vos_ctat_tc2"] = fit_drift(temps, offset, "V(RC) - V(A)", -0.05, 0.05)
    _, i_b = checked(temps, core["i_b"], "current in R1", 1e-7, 1e-4)
    _, i_rc = checked(temps, core["i_rc"], "current in R_c", 1e-8, 1e-4)
    currents = {}
    for name in ("a", "out", "pcold", "phot", "ccold", "chot", "iptat", "iconst_ptat", "iconst_ctat"):
        _, currents[name] = checked(temps, core[f"i_{name}"], f"{name} copy", 1e-9, 1e-4)

    # fit a segment's input copies only where it conducts
    # Beyond the breakpoint the IMINUS copy clips to the IPLUS copy, and only the conducting side
    # sets the segment's current.
    conducting = {"cold": currents["ccold"] - currents["pcold"] > CONDUCTING,
                  "hot": currents["phot"] - currents["chot"] > CONDUCTING}
    everywhere = np.ones(temps.size, dtype=bool)
    for name, reference, inside in (("a", i_b, everywhere), ("out", i_b, everywhere),
                                    ("pcold", i_b, conducting["cold"]), ("ccold", i_rc, conducting["cold"]),
                                    ("phot", i_b, conducting["hot"]), ("chot", i_rc, conducting["hot"]),
                                    ("iptat", i_b, everywhere), ("iconst_ptat", i_b, everywhere),
                                    ("iconst_ctat", i_rc, everywhere)):
        values = fit_tc(temps[inside], (currents[name] / reference)[inside], f"{name} copy ratio", 1e-3, 10)
        params[f"{name}_copy"], params[f"{name}_copy_tc1"], params[f"{name}_copy_tc2"] = values
    return params, conducting


def fit_segment(segment, name):
    """Fit one segment's gain, input mirror ratio and code weights from ideal input currents.

    segment holds temp, plus (IPLUS), minus_small and minus_large (IMINUS), out_small and out_large at
    code 15, and out_bit<n> at code 2^n with minus_large.
    """
    checked_block(segment, ["out_small", "out_large"] + [f"out_bit{bit}" for bit in range(SLOPE_BITS)],
                  f"{name} segment")
    temps = segment["temp"]
    plus = float(segment["plus"])
    small, large = float(segment["minus_small"]), float(segment["minus_large"])
    if not (0 < small < plus and 0 < large < plus and small != large):
        raise FitError(f"{name} segment: input currents {plus:g}, {small:g}, {large:g} A do not conduct")
    _, out_small = checked(temps, segment["out_small"], f"{name} segment output", 0, 1e-5)
    _, out_large = checked(temps, segment["out_large"], f"{name} segment output", 0, 1e-5)
    gain = (out_large - out_small) / (small - large)
    if np.any(gain <= 0):
        raise FitError(f"{name} segment: output does not grow with the input difference")
    ratio = (out_large / gain + large) / plus
    params = {}
    params[f"{name}_gain"], params[f"{name}_gain_tc1"], params[f"{name}_gain_tc2"] = fit_tc(temps, gain, f"{name} gain", 0.1, 2)
    params[f"{name}_plus"], params[f"{name}_plus_tc1"], params[f"{name}_plus_tc2"] = fit_tc(temps, ratio, f"{name} input ratio", 0.5, 2)
    for bit in range(SLOPE_BITS):
        _, out_bit = checked(temps, segment[f"out_bit{bit}"], f"{name} segment bit {bit}", 0, 1e-5)
        weight = out_bit / out_large
        checked(temps, weight, f"{name} segment weight {bit}", 0.2 * 2 ** bit / 15, 2 * 2 ** bit / 15)
        params[f"{name}_weight{bit}"] = float(np.mean(weight))
    return params


def fit_model(passives, core, segments):
    """Return the model's parameter set and the rms residual of the VBE fit."""
    params, rms = fit_passives(passives)
    params["knee"] = KNEE
    core_params, conducting = fit_core(core)
    params.update(core_params)
    for name in SEGMENTS:
        params.update(fit_segment(segments[name], name))

    # the model must not conduct where the circuit's copies clip
    temps = np.asarray(core["temp"], dtype=float)
    for name in SEGMENTS:
        current = segment_current(temps, params, name, 15)
        spurious = ~conducting[name] & (current > CONDUCTING)
        if np.any(spurious):
            raise FitError(f"{name} segment: the model conducts at {temps[spurious][0]:g} C, where the copies clip")
    return params, rms


def worst_gap(gaps):
    """Return the name and signed value of the largest gap over every code set and temperature."""
    if not gaps:
        raise FitError("no gaps to judge")
    worst_name, worst_value = None, 0.0
    for name, gap in gaps.items():
        gap = np.asarray(gap, dtype=float)
        if gap.size == 0 or not np.all(np.isfinite(gap)):
            raise FitError(f"{name}: empty or non-finite gap")
        value = float(gap[np.argmax(np.abs(gap))])
        if worst_name is None or abs(value) > abs(worst_value):
            worst_name, worst_value = name, value
    return worst_name, worst_value

"""Bias outputs against temperature (command bench bias_tc).

Sweeps the whole circuit at the register's reset codes from -40 to 105 C in 1 C steps, with both
outputs into their next stages (benches/bias_loads.spice), and prints ICONST's box TC and how
closely IPTAT follows absolute temperature. A plain deck cannot do this: in the HSPICE mode a
.dc temp sweep falls back to gmin stepping at every point, so this bench sweeps through the trim
search's session, which leaves that mode out.
"""

import os
import sys

import numpy as np

from sapflat.model import ALIVE_A, ICONST_VECTOR, IPTAT_VECTOR
from sapflat.tc import box_tc_ppm
from sapflat.trim import SimulationError, settings_from, sweeper, typical_codes

KELVIN = 273.15


def ptat_exponent(temps_c, current):
    """Exponent n of current = k T^n between the sweep's ends; 1 for a current proportional to T."""
    temps_k = np.asarray(temps_c, dtype=float) + KELVIN
    current = np.asarray(current, dtype=float)
    if temps_k.size < 2 or current.shape != temps_k.shape:
        raise ValueError("need at least two temperatures and one current for each")
    if np.any(current < ALIVE_A) or not np.all(np.isfinite(current)):
        raise ValueError("the current is off or not finite somewhere in the sweep")
    return float(np.log(current[-1] / current[0]) / np.log(temps_k[-1] / temps_k[0]))


def checked_output(temps_c, current, name):
    current = np.asarray(current, dtype=float)
    if current.shape != np.asarray(temps_c).shape or not np.all(np.isfinite(current)):
        raise SimulationError(f"{name}: the sweep's values are missing or not finite")
    if np.any(current < ALIVE_A):
        where = np.asarray(temps_c)[current < ALIVE_A][0]
        raise SimulationError(f"{name}: {current[current < ALIVE_A][0] * 1e6:.4f} uA at {where:g} C, the output is off")
    return current


def main():
    try:
        settings = settings_from(os.environ)
        codes = typical_codes()
        with sweeper(settings, "bias_tc", extra=(IPTAT_VECTOR, ICONST_VECTOR)) as sweep:
            print(f"bias_tc: {settings['corner']}: sweeping at codes {codes}", file=sys.stderr, flush=True)
            temps, _ = sweep(*codes)
            iptat = checked_output(temps, sweep.extra[IPTAT_VECTOR], "IPTAT")
            iconst = checked_output(temps, sweep.extra[ICONST_VECTOR], "ICONST")
        tc = box_tc_ppm(temps, iconst)
        exponent = ptat_exponent(temps, iptat)
    except (SimulationError, ValueError, OSError) as error:
        print(f"bias_tc: error: {error}", file=sys.stderr)
        return 1
    np.savetxt(settings["folder"] / "bias_tc.txt", np.column_stack([temps, iptat, iconst]),
               fmt="%.9g", header="temp_c iptat_a iconst_a")
    print(f"iconst_tc_ppm = {tc:.2f}")
    print(f"iconst_27c_ua = {np.interp(27.0, temps, iconst) * 1e6:.4f}")
    print(f"iconst_min_ua = {iconst.min() * 1e6:.4f}")
    print(f"iconst_max_ua = {iconst.max() * 1e6:.4f}")
    print(f"iptat_27c_ua = {np.interp(27.0, temps, iptat) * 1e6:.4f}")
    print(f"iptat_ptat_pct = {exponent * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

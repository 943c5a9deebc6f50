# ----------------------------------------------------------------------------
# measure/admittance.py   phase and C_eq of the multiplier admittance
# ----------------------------------------------------------------------------
"""Admittance Y = it / vd of the capacitance multiplier from AC sweeps.

vd is the voltage of terminal t1 minus t2 and it the current into t1, so a
capacitor reads +90 degrees. C_eq is Im(Y) / (2 pi f), interpolated on log
frequency at 1 kHz.
"""

import math
import sys

import numpy as np

from . import MeasureError, at_frequency, over_band, run
from .ngspice_data import COMPLEX, read_ac

BAND_LOW_HZ = 300.0
BAND_HIGH_HZ = 3000.0
CEQ_AT_HZ = 1000.0
PICO = 1e-12
DC_LEVELS_MV = (25, 60)


def load(path):
    """Frequency and admittance of one file."""
    frequency, vectors = read_ac(path, {"vd": COMPLEX, "it": COMPLEX})
    if np.any(vectors["vd"] == 0):
        raise MeasureError(f"{path}: vd is zero at some point")
    return frequency, vectors["it"] / vectors["vd"]


def phase_min(frequency, admittance):
    """Least phase of Y over the band, degrees."""
    # interpolate unwrapped, then fold each value into -180..180
    phase = np.degrees(np.unwrap(np.angle(admittance)))
    values = over_band(frequency, phase, BAND_LOW_HZ, BAND_HIGH_HZ)
    return float(np.min((values + 180.0) % 360.0 - 180.0))


def ceq(frequency, admittance):
    """Equivalent capacitance at 1 kHz, pF."""
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return at_frequency(frequency, capacitance, CEQ_AT_HZ) / PICO


def change_pct(plain, positive, negative):
    """Larger relative change of C_eq under DC bias, percent."""
    if plain <= 0:
        raise MeasureError(f"C_eq at k = 50 is {plain:g} pF, not positive")
    return 100 * max(abs(positive - plain), abs(negative - plain)) / plain


def measure(folder, args, report):
    # k = 50
    k50 = report.attempt(("phase_min_deg", "ceq_k50_pf"),
                         load, folder / "admittance_k50.dat")
    ceq_k50 = None
    if k50 is not None:
        report.put("phase_min_deg",
                   report.attempt("phase_min_deg", phase_min, *k50))
        ceq_k50 = report.attempt("ceq_k50_pf", ceq, *k50)
        report.put("ceq_k50_pf", ceq_k50)

    # k = 100
    k100 = report.attempt("ceq_k100_pf", load,
                          folder / "admittance_k100.dat")
    if k100 is not None:
        report.put("ceq_k100_pf", report.attempt("ceq_k100_pf", ceq, *k100))

    # DC bias pairs, each optional as a pair
    for level in DC_LEVELS_MV:
        dc_change(folder, report, level, ceq_k50)


def dc_change(folder, report, level, ceq_k50):
    """Change of C_eq at k = 50 under +level and -level mV of DC."""
    name = f"ceq_dc{level}_change_pct"
    paths = [folder / f"admittance_k50_dc{level}p.dat",
             folder / f"admittance_k50_dc{level}n.dat"]
    present = [path.exists() for path in paths]
    if not any(present):
        return
    if not all(present):
        missing = paths[present.index(False)]
        report.fail(name, f"{missing}: missing, its pair is present")
        return
    biased = []
    for path in paths:
        data = report.attempt(name, load, path)
        value = None if data is None else report.attempt(name, ceq, *data)
        biased.append(value)
    if None in biased:
        return
    if ceq_k50 is None:
        report.fail(name, "needs ceq_k50_pf")
        return
    report.put(name, report.attempt(name, change_pct, ceq_k50, *biased))


def main(argv=None):
    return run(measure, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main())

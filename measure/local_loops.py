# ----------------------------------------------------------------------------
# measure/local_loops.py   OTA2, OTA3, vref and conveyor stability figures
# ----------------------------------------------------------------------------
"""Stability of the multiplier's local loops and of its conveyor.

The OTA2 and OTA3 loop gains come from the local loop bench at k = 20 and
k = 100, with the terminals and vref at AC ground. Each margin is the least
over the unity-gain crossings of one file, as for the filter loop, and the
loop's figure is the least over the two codes.

vref is judged as the node equation of the multiplier's vref port against
the bias tree, with T = Y_m/Y_b. Neither side has a right-half-plane pole,
so the node is stable while |T| stays below 1. vref_t_max is the largest
|T| over the sweep and both codes.

The conveyor holds no loop of its own. Its X node with C_L obeys
(Y_x + Y_CL) v_x = Y_f v_y, read as the loop gain T = Y_x/Y_CL, whose
margin is conveyor_pm_deg. conveyor_x_real_min_us is the least Re(Y_x)
and conveyor_y_real_min_us the least real part of the admittance into Y
with C_L at X, both from 1 kHz to 100 MHz. Y is a follower's gate loaded
by C_L, whose real part turns negative. It loads vy inside the OTA2 loop,
whose margin includes it, so it is printed and not judged.
"""

import sys

import numpy as np

from . import MeasureError, over_band, run
from .loop import margin, margin_of_file
from .ngspice_data import COMPLEX, read_ac

CODES = (20, 100)
LOOPS = ("ota2", "ota3")
BAND_LOW_HZ = 1e3
BAND_HIGH_HZ = 100e6
MICRO = 1e-6


def gain_max_of_file(path):
    """Largest |t| over the sweep."""
    _, vectors = read_ac(path, {"t": COMPLEX})
    return float(np.max(np.abs(vectors["t"])))


def conveyor_x(path):
    """Margin of Y_x/Y_CL (deg) and least Re(Y_x) over the band (uS)."""
    frequency, vectors = read_ac(path, {"yx": COMPLEX, "ycl": COMPLEX})
    if np.any(vectors["ycl"] == 0):
        raise MeasureError(f"{path}: ycl is zero at some point")
    gain = vectors["yx"] / vectors["ycl"]
    real = over_band(frequency, vectors["yx"].real, BAND_LOW_HZ,
                     BAND_HIGH_HZ)
    return margin(frequency, gain), float(np.min(real)) / MICRO


def conveyor_y(path):
    """Least real part of the admittance into Y over the band, uS."""
    frequency, vectors = read_ac(path, {"yy": COMPLEX})
    real = over_band(frequency, vectors["yy"].real, BAND_LOW_HZ,
                     BAND_HIGH_HZ)
    return float(np.min(real)) / MICRO


def worst(report, name, values, pick):
    """Put pick(values), or fail when a code's value is missing."""
    if None in values:
        report.fail(name, "needs every code's figure")
    else:
        report.put(name, pick(values))


def measure(folder, args, report):
    # OTA2 and OTA3 loops
    for loop in LOOPS:
        margins = {}
        for code in CODES:
            margins[code] = report.attempt(
                f"{loop}_pm_k{code}_deg", margin_of_file,
                folder / f"{loop}_k{code}.dat")
        worst(report, f"{loop}_pm_deg", list(margins.values()), min)
        for code in CODES:
            report.put(f"{loop}_pm_k{code}_deg", margins[code])

    # vref node
    gains = [report.attempt(f"vref_t_k{code}", gain_max_of_file,
                            folder / f"vref_k{code}.dat")
             for code in CODES]
    worst(report, "vref_t_max", gains, max)

    # conveyor
    names = ("conveyor_pm_deg", "conveyor_x_real_min_us")
    found = report.attempt(names, conveyor_x, folder / "conveyor_x.dat")
    if found is not None:
        for name, value in zip(names, found):
            report.put(name, value)
    report.put("conveyor_y_real_min_us", report.attempt(
        "conveyor_y_real_min_us", conveyor_y, folder / "conveyor_y.dat"))


def main(argv=None):
    return run(measure, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main())

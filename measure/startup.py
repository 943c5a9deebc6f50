# ----------------------------------------------------------------------------
# measure/startup.py   start-up time of the filter outputs
# ----------------------------------------------------------------------------
"""Time from the start of the supply ramp until the outputs settle.

Final values are the means over the last 5% of the record. The outputs have
settled once vod stays within 1 mV of its final value and vcm within 15 mV.
A record that still moves by more than those bands in its last 5% has not
settled and yields no figure.
"""

import sys

import numpy as np

from . import MeasureError, last_exit, run, window_mean
from .ngspice_data import REAL, read_tran

WINDOW = 0.05
VOD_BAND_V = 1e-3
VCM_BAND_V = 15e-3
MILLI = 1e-3
# ngspice with XSPICE can store its first point a few ns after 0
START_TOLERANCE_S = 1e-6


def band_exits(time, positive, negative, tail_start, record):
    """Last exits of vod and vcm from their bands round their final values.

    An output that never leaves its band gives None.
    """
    tail = time >= tail_start
    instants = []
    for label, values, band in (("vod", positive - negative, VOD_BAND_V),
                                ("vcm", 0.5 * (positive + negative),
                                 VCM_BAND_V)):
        final = window_mean(time, values, tail_start)
        moves = float(np.ptp(values[tail]))
        if moves > band:
            raise MeasureError(
                f"{label} moves {moves:g} V in the last 5% of the {record}, "
                f"band is {band:g} V, not settled")
        instants.append(last_exit(time, values - final, band))
    return instants


def startup_time(time, positive, negative):
    """startup_ms of one record."""
    if not 0 <= time[0] <= START_TOLERANCE_S:
        raise MeasureError(
            f"record starts at {time[0]:g} s, not at the supply ramp (0 s)")
    tail_start = time[-1] - WINDOW * (time[-1] - time[0])
    instants = band_exits(time, positive, negative, tail_start, "record")
    if all(instant is None for instant in instants):
        raise MeasureError(
            "outputs never leave their bands, so the record does not show "
            "the start-up")
    return max(instant for instant in instants if instant is not None) / MILLI


def startup_of_file(path):
    time, vectors = read_tran(path, {"outp": REAL, "outn": REAL})
    return startup_time(time, vectors["outp"], vectors["outn"])


def measure(folder, args, report):
    report.put("startup_ms", report.attempt(
        "startup_ms", startup_of_file, folder / "startup.dat"))


def main(argv=None):
    return run(measure, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# measure/powerdown.py   outputs during power-down and after its release
# ----------------------------------------------------------------------------
"""Differential output during power-down and settling after the release.

pd_vod_max_mv is the largest |vod| from the pd edge to the release edge's
end. release_settle_ms runs from the release edge until the outputs stay
within the start-up bands of their final values, vod within 1 mV and vcm
within 15 mV, where the final values are the means over the last 5% of the
window from the release to --end. A window that still moves by more than
those bands in its last 5% has not settled and yields no figure.
"""

import sys

import numpy as np

from . import MeasureError, run
from .ngspice_data import REAL, read_tran
from .startup import WINDOW, band_exits

EDGE_S = 1e-6
MILLI = 1e-3


def powerdown_figures(time, positive, negative, down, length, end):
    """pd_vod_max_v and release_settle_s of one record."""
    release = down + length
    if not time[0] < down < release + EDGE_S < end <= time[-1]:
        raise MeasureError(
            f"power-down {down:g} s to {release:g} s and end {end:g} s "
            f"do not lie in order inside the record {time[0]:g} s to "
            f"{time[-1]:g} s")
    differential = positive - negative

    # during power-down
    inside = (time >= down) & (time <= release + EDGE_S)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 points during power-down")
    vod_max = float(np.max(np.abs(differential[inside])))

    # after the release
    window = (time >= release) & (time <= end)
    tail_start = end - WINDOW * (end - release)
    instants = band_exits(time[window], positive[window], negative[window],
                          tail_start, "window")
    settled = [instant for instant in instants if instant is not None]
    settle = max(settled) - release if settled else 0.0
    return vod_max, settle


def powerdown_of_file(path, down, length, end):
    time, vectors = read_tran(path, {"outp": REAL, "outn": REAL})
    return powerdown_figures(time, vectors["outp"], vectors["outn"],
                             down, length, end)


def options(arguments):
    arguments.add_argument("--down", type=float, required=True,
                           help="pd edge in seconds")
    arguments.add_argument("--length", type=float, required=True,
                           help="power-down length in seconds")
    arguments.add_argument("--end", type=float, required=True,
                           help="end of the settling window in seconds")


def measure(folder, args, report):
    names = ("pd_vod_max_mv", "release_settle_ms")
    result = report.attempt(names, powerdown_of_file,
                            folder / "powerdown.dat", args.down,
                            args.length, args.end)
    if result is not None:
        report.put(names[0], result[0] / MILLI)
        report.put(names[1], result[1] / MILLI)


def main(argv=None):
    return run(measure, argv, __doc__, options)


if __name__ == "__main__":
    sys.exit(main())

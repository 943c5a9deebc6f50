# ----------------------------------------------------------------------------
# measure/loop.py   phase margins, output node passivity and resonance
# ----------------------------------------------------------------------------
"""Phase margins of the filter and CMFB loops, and the output node.

The loop gain t is positive for negative feedback, so one dominant pole
reads about -90 degrees at crossing. The phase is unwrapped from the first
point of the sweep, which starts in -180..180. The margin at a crossing of
|t| = 1 is 180 + phase, and a loop's margin is the least over its crossings.

The output node admittance Y = it / vd between outp and outn is taken at
k = 20, 50 and 100. node_real_min_us is the least Re(Y) from 1 kHz to
20 MHz at k = 100, the code that the specification names, and each code's
least is printed beside it.

The quality factor of the resonance of Z = 1/Y above 100 kHz is the slope
of the phase of Z at the peak of |Z|, Q = -(1/2) d(phase)/d(ln f). For a
parallel RLC this is omega_0 R C exactly, and it needs no -3 dB points,
which a low and broad peak on the filter's own roll-off may lack. The
phase of Z turns fast near a sharp peak, but G and B of Y = G + jB do
not. So cubics in u = ln f are fitted to G and B on the five points around
the highest point of |Z|, and Q = (G dB/du - B dG/du) / (2 (G^2 + B^2))
at the least |Y| of the fitted cubics. The peak is the highest interior
local maximum of |Z| in the band. A node that has none, where |Z| falls or
stays flat through the band, has no resonance that rings. Its code reads
Q = 0, and its peak frequency is not printed. A figure fails when |Z| still
rises at the top of the sweep (the peak may lie above it), when the phase
of Z at the peak lies more than 45 degrees from zero (not a parallel
resonance, where Q has no meaning), or when Re(Y) at the peak is not
positive (an active node, which rings at any Q). node_q_max is the
largest Q of the three codes.
"""

import sys

import numpy as np
from numpy.polynomial import Polynomial

from . import MeasureError, over_band, run
from .ngspice_data import COMPLEX, read_ac

CODES = (20, 50, 100)
PASSIVE_LOW_HZ = 1e3
PASSIVE_HIGH_HZ = 20e6
PASSIVE_CODE = 100
PEAK_LOW_HZ = 100e3
PEAK_PHASE_MAX_DEG = 45.0
MICRO = 1e-6
KILO = 1e3


def crossings(frequency, gain):
    """Frequencies and unwrapped phases (degrees) where |gain| = 1."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("|t| is zero at some point")
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log(frequency)
    found = []
    for i in range(level.size):
        if level[i] == 0:
            found.append((frequency[i], phase[i]))
        elif i + 1 < level.size and level[i] * level[i + 1] < 0:
            # log |t| and phase, linear on log frequency
            fraction = level[i] / (level[i] - level[i + 1])
            at = log_f[i] + fraction * (log_f[i + 1] - log_f[i])
            found.append((float(np.exp(at)),
                          phase[i] + fraction * (phase[i + 1] - phase[i])))
    return found


def margin(frequency, gain):
    """Least phase margin over every unity-gain crossing, degrees."""
    found = crossings(frequency, gain)
    if not found:
        raise MeasureError("|t| never crosses 1")
    return min(180.0 + phase for _, phase in found)


def margin_of_file(path):
    frequency, vectors = read_ac(path, {"t": COMPLEX})
    return margin(frequency, vectors["t"])


def real_min(frequency, current, voltage):
    """Least Re(current / voltage) over the band, uS."""
    if np.any(voltage == 0):
        raise MeasureError("vd is zero at some point")
    conductance = (current / voltage).real
    values = over_band(frequency, conductance, PASSIVE_LOW_HZ,
                       PASSIVE_HIGH_HZ)
    return float(np.min(values)) / MICRO


def admittance_of_file(path):
    """Frequency and Y = it / vd of one file."""
    frequency, vectors = read_ac(path, {"it": COMPLEX, "vd": COMPLEX})
    if np.any(vectors["vd"] == 0):
        raise MeasureError(f"{path}: vd is zero at some point")
    return frequency, vectors["it"] / vectors["vd"]


# ------------------------------------------------------------- resonance

def peak_index(frequency, magnitude):
    """Grid index of the highest interior maximum above 100 kHz, or None."""
    if frequency[-1] <= PEAK_LOW_HZ:
        raise MeasureError(
            f"sweep ends at {frequency[-1]:g} Hz, below {PEAK_LOW_HZ:g} Hz")
    if magnitude[-1] > magnitude[-2]:
        raise MeasureError(
            f"|Z| still rises at {frequency[-1]:g} Hz, the top of the "
            "sweep, so a peak may lie above it")
    best = None
    for i in range(1, frequency.size - 1):
        if frequency[i - 1] < PEAK_LOW_HZ:
            continue
        if magnitude[i] > magnitude[i - 1] and \
                magnitude[i] >= magnitude[i + 1]:
            if best is None or magnitude[i] > magnitude[best]:
                best = i
    return best


def resonance(frequency, admittance):
    """Q and frequency (Hz) of the peak of |Z| above 100 kHz.

    Returns (0.0, None) when |Z| has no interior peak there.
    """
    if np.any(admittance == 0):
        raise MeasureError("Y is zero at some point")
    found = peak_index(frequency, 1 / np.abs(admittance))
    if found is None:
        return 0.0, None
    if found < 2 or found > frequency.size - 3:
        raise MeasureError(
            f"peak at {frequency[found]:g} Hz lacks two points on a side")

    # cubics in u = ln f, centred on the grid peak
    near = slice(found - 2, found + 3)
    u = np.log(frequency[near] / frequency[found])
    scale = np.max(np.abs(admittance[near]))
    g = Polynomial.fit(u, admittance[near].real / scale, 3)
    b = Polynomial.fit(u, admittance[near].imag / scale, 3)

    # least |Y| between the grid neighbours
    grid = np.linspace(u[1], u[3], 401)
    size = g(grid) ** 2 + b(grid) ** 2
    at = grid[int(np.argmin(size))]
    conductance, susceptance = g(at), b(at)
    if conductance <= 0:
        raise MeasureError(
            f"Re(Y) at the peak near {frequency[found]:g} Hz is not "
            "positive, the node is active")
    phase = -np.degrees(np.arctan2(susceptance, conductance))
    if abs(phase) > PEAK_PHASE_MAX_DEG:
        raise MeasureError(
            f"phase of Z at the peak near {frequency[found]:g} Hz is "
            f"{phase:.1f} deg, not a parallel resonance")
    slope = conductance * b.deriv()(at) - susceptance * g.deriv()(at)
    quality = slope / (2 * (conductance ** 2 + susceptance ** 2))
    return float(quality), float(frequency[found] * np.exp(at))


def measure(folder, args, report):
    margins = {}
    for code in CODES:
        name = f"loop_pm_k{code}_deg"
        margins[code] = report.attempt(name, margin_of_file,
                                       folder / f"loop_k{code}.dat")
    if None in margins.values():
        report.fail("loop_pm_deg", "needs every code's margin")
    else:
        report.put("loop_pm_deg", min(margins.values()))
    for code in CODES:
        report.put(f"loop_pm_k{code}_deg", margins[code])

    report.put("cmfb_pm_deg", report.attempt(
        "cmfb_pm_deg", margin_of_file, folder / "loop_cmfb.dat"))

    # output node, one file a code
    reals = {}
    peaks = {}
    for code in CODES:
        path = folder / f"passivity_k{code}.dat"
        real_name = f"node_real_min_k{code}_us"
        names = [real_name, f"node_q_k{code}"]
        if code == PASSIVE_CODE:
            names.insert(0, "node_real_min_us")
        loaded = report.attempt(names, admittance_of_file, path)
        if loaded is None:
            reals[code] = peaks[code] = None
            continue
        frequency, admittance = loaded
        reals[code] = report.attempt(
            real_name, real_min, frequency, admittance,
            np.ones(frequency.shape))
        peaks[code] = report.attempt(f"node_q_k{code}", resonance,
                                     frequency, admittance)
    report.put("node_real_min_us", reals[PASSIVE_CODE])
    for code in CODES:
        report.put(f"node_real_min_k{code}_us", reals[code])
    if any(peak is None for peak in peaks.values()):
        report.fail("node_q_max", "needs every code's Q")
    else:
        report.put("node_q_max", max(q for q, _ in peaks.values()))
    for code in CODES:
        if peaks[code] is None:
            continue
        quality, at = peaks[code]
        report.put(f"node_q_k{code}", quality)
        if at is not None:
            report.put(f"node_peak_k{code}_khz", at / KILO)


def main(argv=None):
    return run(measure, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main())

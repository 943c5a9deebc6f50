# ----------------------------------------------------------------------------
# measure/model_fit.py   fits behind the Verilog-A model's parameters
# ----------------------------------------------------------------------------
"""Small fits that turn block sweeps into parameters of the demkap model.

slope_at_zero and linear_range read DC sweeps. A tanh block
i = g v_l tanh(v / v_l) has the slope g at zero and saturates at g v_l,
so its linear range is the saturation current over the slope. The
saturation current is half the difference of the two ends of a sweep that
is symmetric about zero, and each end must be flat, within a tenth of the
slope at zero.

single_pole and pole_zero read AC sweeps. single_pole fits a/(1 + jf/f_p)
on the points whose magnitude is at least half the first point's.
pole_zero fits r (1 + jf/f_z)/(1 + jf/f_p) up to a given frequency by
least squares on log |Z| and the phase, so that every point weighs alike
whatever its magnitude. A zero that the fit puts more than ten times above
the band's top is not resolved, and fails.

damper takes a floating admittance Y at one frequency, removes a parallel
conductance and reads a series R and C from Z = 1/Y.
"""

import numpy as np

from . import MeasureError, at_frequency

FLAT_FRACTION = 0.1
MIN_POINTS = 5
ITERATIONS = 100
ZERO_START = 10.0
ZERO_LIMIT = 10.0
HALF = 0.5


# ------------------------------------------------------------- DC sweeps

def _sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("sweep and values differ in shape")
    if x.size < MIN_POINTS:
        raise MeasureError(f"{x.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep does not rise strictly")
    return x, y


def slope_at_zero(x, y, half_width):
    """dy/dx at x = 0 from a cubic on the points with |x| <= half_width."""
    x, y = _sweep(x, y)
    near = np.abs(x) <= half_width * (1 + 1e-9)
    if np.count_nonzero(near) < MIN_POINTS:
        raise MeasureError(
            f"fewer than {MIN_POINTS} points within {half_width:g} of zero")
    if x[near].min() >= 0 or x[near].max() <= 0:
        raise MeasureError("sweep does not reach both sides of zero")
    scale = np.max(np.abs(x[near]))
    cubic = np.polynomial.Polynomial.fit(x[near] / scale, y[near], 3,
                                         domain=[-1, 1])
    return float(cubic.deriv()(0.0) / scale)


def linear_range(x, y, half_width):
    """Slope at zero, saturation current and linear range of a tanh block.

    Returns (slope, saturation, range). The saturation current takes the
    sign of the slope, and the range is positive.
    """
    x, y = _sweep(x, y)
    if not np.isclose(x[0], -x[-1], rtol=1e-6, atol=1e-12):
        raise MeasureError(
            f"sweep {x[0]:g} to {x[-1]:g} is not symmetric about zero")
    slope = slope_at_zero(x, y, half_width)
    if slope == 0:
        raise MeasureError("slope at zero is 0")
    for name, end in (("low", slice(0, 2)), ("high", slice(-2, None))):
        end_slope = (y[end][1] - y[end][0]) / (x[end][1] - x[end][0])
        if abs(end_slope) > FLAT_FRACTION * abs(slope):
            raise MeasureError(
                f"{name} end of the sweep is not flat, slope {end_slope:g} "
                f"against {slope:g} at zero")
    saturation = (y[-1] - y[0]) / 2
    if saturation * slope <= 0:
        raise MeasureError(
            f"saturation {saturation:g} and slope {slope:g} differ in sign")
    return slope, float(saturation), float(saturation / slope)


# ------------------------------------------------------------- AC sweeps

def _ac(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise MeasureError("frequency and values differ in shape")
    if frequency.size < MIN_POINTS:
        raise MeasureError(
            f"{frequency.size} points, at least {MIN_POINTS} needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and rising")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return frequency, values


def complex_at(frequency, values, target):
    """Complex value at target, real and imaginary parts linear on log f."""
    frequency, values = _ac(frequency, values)
    return complex(at_frequency(frequency, values.real, target),
                   at_frequency(frequency, values.imag, target))


def single_pole(frequency, response):
    """Gain and pole frequency of a / (1 + jf/f_p)."""
    frequency, response = _ac(frequency, response)
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasureError("response is zero at the first point")
    fallen = np.nonzero(magnitude < HALF * magnitude[0])[0]
    if fallen.size == 0:
        raise MeasureError("response never falls to half, the pole lies "
                           "above the sweep")
    band = slice(0, fallen[0])
    if fallen[0] < MIN_POINTS:
        raise MeasureError(
            f"only {fallen[0]} points before the response falls to half")

    # a - b u = h with u = jf h and b = 1/f_p
    h = response[band]
    u = 1j * frequency[band] * h
    matrix = np.block([[np.ones((h.size, 1)), -u.real[:, None]],
                       [np.zeros((h.size, 1)), -u.imag[:, None]]])
    target = np.concatenate([h.real, h.imag])
    (gain, inverse), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if inverse <= 0:
        raise MeasureError("fitted pole is not in the left half plane")
    return float(gain), float(1 / inverse)


def pole_zero(frequency, impedance, high):
    """r, f_p and f_z of r (1 + jf/f_z) / (1 + jf/f_p) up to high."""
    frequency, impedance = _ac(frequency, impedance)
    band = frequency <= high * (1 + 1e-9)
    if np.count_nonzero(band) < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} points up to {high:g} Hz")
    f = frequency[band]
    z = impedance[band]
    if np.any(z == 0):
        raise MeasureError("impedance is zero at some point")

    # start from the first point and the half-power point
    fallen = np.nonzero(np.abs(z) < np.abs(z[0]) / np.sqrt(2))[0]
    if fallen.size == 0:
        raise MeasureError(
            f"|Z| never falls 3 dB below its first point up to {high:g} Hz")
    guess = np.log([np.abs(z[0]), f[fallen[0]], ZERO_START * f[fallen[0]]])

    def residual(logs):
        r, pole, zero = np.exp(logs)
        error = np.log(r * (1 + 1j * f / zero) / (1 + 1j * f / pole) / z)
        return np.concatenate([error.real, error.imag])

    def jacobian(logs):
        _, pole, zero = np.exp(logs)
        columns = [np.ones(f.size, dtype=complex),
                   (1j * f / pole) / (1 + 1j * f / pole),
                   -(1j * f / zero) / (1 + 1j * f / zero)]
        return np.array([np.concatenate([c.real, c.imag])
                         for c in columns]).T

    # Levenberg-Marquardt on log |Z| and phase, a fixed count of steps
    # A step that takes a frequency past the ceiling is refused, so that a
    # zero the band cannot hold stops there instead of overflowing.
    ceiling = np.log(ZERO_LIMIT * high) + np.log(ZERO_LIMIT)
    logs = guess
    damping = 1e-3
    cost = np.sum(residual(logs) ** 2)
    for _ in range(ITERATIONS):
        matrix = jacobian(logs)
        normal = matrix.T @ matrix
        gradient = matrix.T @ residual(logs)
        step = np.linalg.solve(
            normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(3),
            -gradient)
        if np.max((logs + step)[1:]) > ceiling:
            damping *= 3
            continue
        trial = np.sum(residual(logs + step) ** 2)
        if trial < cost:
            logs, cost, damping = logs + step, trial, damping / 3
        else:
            damping *= 3
    resistance, pole, zero = (float(value) for value in np.exp(logs))
    if zero <= pole:
        raise MeasureError(
            f"fitted zero {zero:g} Hz does not lie above the pole {pole:g} Hz")
    if zero > ZERO_LIMIT * high:
        raise MeasureError(
            f"fitted zero {zero:g} Hz lies far above the band's top "
            f"{high:g} Hz, the band does not resolve it")
    return resistance, pole, zero


def damper(frequency, admittance, conductance, at):
    """Series R and C of Y - conductance at the frequency at."""
    value = complex_at(frequency, admittance, at) - conductance
    if value == 0:
        raise MeasureError(f"admittance is zero at {at:g} Hz")
    impedance = 1 / value
    resistance = impedance.real
    if resistance <= 0 or impedance.imag >= 0:
        raise MeasureError(
            f"Z = {impedance:.4g} Ohm at {at:g} Hz is not a series R and C")
    return float(resistance), float(-1 / (2 * np.pi * at * impedance.imag))

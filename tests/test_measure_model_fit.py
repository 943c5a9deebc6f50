# ----------------------------------------------------------------------------
# tests/test_measure_model_fit.py   model fits on sweeps of known answer
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model_fit

ROOT = Path(__file__).resolve().parents[1]


def tanh_block(x, slope, linear_range, offset=0.0):
    return slope * linear_range * np.tanh(x / linear_range) + offset


def sweep(start=10.0, stop=1e7, per_decade=20):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop),
                       int(round(decades * per_decade)) + 1)


def lag_lead(frequency, resistance, pole, zero):
    return resistance * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)


# ------------------------------------------------------------- DC sweeps

def test_slope_of_a_cubic():
    x = np.linspace(-0.1, 0.1, 41)
    y = 1e-3 + 3e-6 * x + 4e-5 * x ** 3
    assert model_fit.slope_at_zero(x, y, 0.02) == pytest.approx(3e-6, rel=1e-9)
    assert model_fit.slope_at_zero(x, -y, 0.02) == \
        pytest.approx(-3e-6, rel=1e-9)


def test_slope_needs_both_sides():
    x = np.linspace(0.0, 0.1, 21)
    with pytest.raises(MeasureError, match="both sides"):
        model_fit.slope_at_zero(x, 2 * x, 0.05)
    with pytest.raises(MeasureError, match="points within"):
        model_fit.slope_at_zero(np.linspace(-1, 1, 9), np.zeros(9), 0.1)


@pytest.mark.parametrize("linear_range", [0.1, 0.2])
def test_linear_range_of_tanh(linear_range):
    x = np.linspace(-1.2, 1.2, 241)
    y = tanh_block(x, 3.3e-6, linear_range, offset=1e-8)
    slope, saturation, found = model_fit.linear_range(x, y, 0.02)
    assert slope == pytest.approx(3.3e-6, rel=1e-3)
    assert saturation == pytest.approx(3.3e-6 * linear_range, rel=1e-3)
    assert found == pytest.approx(linear_range, rel=2e-3)


def test_linear_range_of_falling_tanh():
    # OTA2's current falls with its gate, the range stays positive
    x = np.linspace(-1.2, 1.2, 241)
    slope, saturation, found = model_fit.linear_range(
        x, tanh_block(x, -6e-7, 0.15), 0.02)
    assert slope == pytest.approx(-6e-7, rel=1e-3)
    assert saturation == pytest.approx(-9e-8, rel=1e-3)
    assert found == pytest.approx(0.15, rel=2e-3)


def test_linear_range_fails_unsaturated_or_garbled():
    x = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError, match="not flat"):
        model_fit.linear_range(x, tanh_block(x, 1e-6, 0.4), 0.02)
    with pytest.raises(MeasureError, match="not symmetric"):
        model_fit.linear_range(x + 0.1, tanh_block(x, 1e-6, 0.05), 0.02)
    y = tanh_block(x, 1e-6, 0.05)
    y[50] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.linear_range(x, y, 0.02)
    y = tanh_block(x, 1e-6, 0.05)
    with pytest.raises(MeasureError, match="rise"):
        model_fit.linear_range(x[::-1], y[::-1], 0.02)


# ------------------------------------------------------------- AC sweeps

def test_single_pole_gain_and_frequency():
    frequency = sweep(1.0, 1e7)
    response = 0.826 / (1 + 1j * frequency / 55e3)
    gain, pole = model_fit.single_pole(frequency, response)
    assert gain == pytest.approx(0.826, rel=1e-9)
    assert pole == pytest.approx(55e3, rel=1e-9)
    gain, pole = model_fit.single_pole(frequency, -response)
    assert gain == pytest.approx(-0.826, rel=1e-9)
    # a second pole a decade up moves it little, a factor 2 shows
    gain, pole = model_fit.single_pole(
        frequency, response / (1 + 1j * frequency / 2e6))
    assert pole == pytest.approx(55e3, rel=0.05)


def test_single_pole_fails_without_a_fall():
    frequency = sweep(1.0, 1e4)
    with pytest.raises(MeasureError, match="above the sweep"):
        model_fit.single_pole(frequency, 1 / (1 + 1j * frequency / 55e3))


@pytest.mark.parametrize("pole, zero", [(65e3, 3.5e6), (49e3, 1.9e6)])
def test_pole_zero_recovered(pole, zero):
    frequency = sweep()
    impedance = lag_lead(frequency, 2.7e6, pole, zero)
    resistance, found_pole, found_zero = model_fit.pole_zero(
        frequency, impedance, 3e6)
    assert resistance == pytest.approx(2.7e6, rel=1e-6)
    assert found_pole == pytest.approx(pole, rel=1e-6)
    assert found_zero == pytest.approx(zero, rel=1e-6)


def test_pole_zero_fails_on_lead_lag_or_no_zero():
    frequency = sweep()
    # zero below the pole, a lead
    with pytest.raises(MeasureError):
        model_fit.pole_zero(frequency,
                            lag_lead(frequency, 2.7e6, 3.5e6, 65e3), 3e6)
    # a plain pole, whose zero the band cannot hold
    with pytest.raises(MeasureError, match="does not resolve"):
        model_fit.pole_zero(frequency,
                            2.7e6 / (1 + 1j * frequency / 65e3), 3e6)
    # no fall inside the band
    with pytest.raises(MeasureError, match="never falls"):
        model_fit.pole_zero(frequency,
                            lag_lead(frequency, 2.7e6, 65e3, 3.5e6), 1e4)
    garbled = lag_lead(frequency, 2.7e6, 65e3, 3.5e6)
    garbled[3] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.pole_zero(frequency, garbled, 3e6)


def test_damper_from_admittance():
    frequency = sweep(1.0, 1e7)
    omega = 2 * np.pi * frequency
    conductance = 5.6e-9
    admittance = conductance + 1 / (48.7e3 + 1 / (1j * omega * 7.8e-12))
    resistance, capacitance = model_fit.damper(frequency, admittance,
                                               conductance, 1e6)
    assert resistance == pytest.approx(48.7e3, rel=1e-3)
    assert capacitance == pytest.approx(7.8e-12, rel=1e-3)
    # an inductive branch is no series R and C
    inductive = 1 / (48.7e3 + 1j * omega * 1e-3)
    with pytest.raises(MeasureError, match="series R and C"):
        model_fit.damper(frequency, inductive, 0.0, 1e6)
    with pytest.raises(MeasureError, match="does not reach"):
        model_fit.damper(frequency, admittance, conductance, 1e8)


def test_complex_at_interpolates_on_log_frequency():
    frequency = np.array([100.0, 1e3, 1e4, 1e5, 1e6])
    values = np.array([1 + 2j, 2 + 4j, 3 + 6j, 4 + 8j, 5 + 10j])
    assert model_fit.complex_at(frequency, values, 10 ** 3.5) == \
        pytest.approx(2.5 + 5j)


# ------------------------------------------------------------- the command

def test_every_model_parameter_is_characterised():
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import characterise
    finally:
        sys.path.pop(0)
    source = (ROOT / "model" / "demkap.va").read_text()
    declared = set(re.findall(r"^\s*parameter\s+real\s+(\w+)", source, re.M))
    left_at_default = {"g_cm", "v_logic", "v_edge", "g_join", "g_leak"}
    assert set(characterise.PARAMETERS) == declared - left_at_default


def test_command_fails_without_its_run_folder():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "characterise.py")],
        capture_output=True, text=True, env=environment, cwd=ROOT,
        check=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr

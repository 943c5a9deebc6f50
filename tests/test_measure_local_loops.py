# ----------------------------------------------------------------------------
# tests/test_measure_local_loops.py   local loop figures of known responses
# ----------------------------------------------------------------------------
import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import local_loops
from measure.ngspice_data import write

ROOT = Path(__file__).resolve().parents[1]
UNITY_HZ = 1e5
CONDUCTANCE = 3e-6
CAPACITANCE = 10e-12
POLE_HZ = 2e5


def sweep(start=10.0, stop=1e9, per_decade=20):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def delayed_integrator(frequency, margin):
    """Unity gain at 100 kHz, where a delay sets the margin exactly."""
    delay = (90 - margin) / (360 * UNITY_HZ)
    return UNITY_HZ / (1j * frequency) * np.exp(-2j * np.pi * frequency
                                                * delay)


def conveyor_admittances(frequency):
    """Y_x = G/(1 + jf/f_p) and Y_CL = j omega C_L."""
    output = CONDUCTANCE / (1 + 1j * frequency / POLE_HZ)
    load = 2j * np.pi * frequency * CAPACITANCE
    return output, load


def conveyor_margin():
    """90 - atan(f_c/f_p), with |Y_x| = omega_c C_L solved by bisection."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        output, load = conveyor_admittances(np.array([middle]))
        if abs(output[0]) > abs(load[0]):
            low = middle
        else:
            high = middle
    return 90 - np.degrees(np.arctan(low / POLE_HZ))


def input_admittance(frequency):
    """Re = -0.2 uS x^2/(1 + x^2), x = f / 1 MHz, least at 100 MHz."""
    x = frequency / 1e6
    return -0.2e-6 * x * x / (1 + x * x) + 2j * np.pi * frequency * 5e-15


def write_set(folder, margins=None, gains=(0.2, 0.5)):
    margins = margins or {"ota2": (70, 80), "ota3": (85, 65)}
    frequency = sweep()
    for loop, values in margins.items():
        for code, margin in zip(local_loops.CODES, values):
            write(folder / f"{loop}_k{code}.dat", "frequency", frequency,
                  {"t": delayed_integrator(frequency, margin)})
    for code, gain in zip(local_loops.CODES, gains):
        # |t| peaks at gain near 1 MHz
        x = frequency / 1e6
        write(folder / f"vref_k{code}.dat", "frequency", frequency,
              {"t": gain * 2j * x / (1 + 2j * x - x * x)})
    output, load = conveyor_admittances(frequency)
    write(folder / "conveyor_x.dat", "frequency", frequency,
          {"yx": output, "ycl": load})
    write(folder / "conveyor_y.dat", "frequency", frequency,
          {"yy": input_admittance(frequency)})


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result


def measure(folder, capsys):
    status = local_loops.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


# ------------------------------------------------------------- known answers

def test_known_set(tmp_path, capsys):
    write_set(tmp_path)
    status, values, error = measure(tmp_path, capsys)
    assert status == 0, error
    assert values["ota2_pm_deg"] == pytest.approx(70, abs=0.05)
    assert values["ota2_pm_k100_deg"] == pytest.approx(80, abs=0.05)
    assert values["ota3_pm_deg"] == pytest.approx(65, abs=0.05)
    assert values["ota3_pm_k20_deg"] == pytest.approx(85, abs=0.05)
    assert values["vref_t_max"] == pytest.approx(0.5, rel=1e-3)
    assert values["conveyor_pm_deg"] == pytest.approx(conveyor_margin(),
                                                      abs=0.05)
    # G / (1 + (100 MHz / 200 kHz)^2) at the band's top
    assert values["conveyor_x_real_min_us"] == pytest.approx(
        3.0 / (1 + 500.0 ** 2), rel=1e-3)
    assert values["conveyor_y_real_min_us"] == pytest.approx(
        -0.2 * 1e4 / (1 + 1e4), rel=1e-3)


@pytest.mark.parametrize("first, second",
                         list(itertools.permutations((62, 75))))
def test_worst_code_picked(tmp_path, capsys, first, second):
    write_set(tmp_path, {"ota2": (first, second), "ota3": (second, first)})
    _, values, _ = measure(tmp_path, capsys)
    assert values["ota2_pm_deg"] == pytest.approx(62, abs=0.05)
    assert values["ota3_pm_deg"] == pytest.approx(62, abs=0.05)
    assert values["ota2_pm_k20_deg"] == pytest.approx(first, abs=0.05)
    assert values["ota3_pm_k20_deg"] == pytest.approx(second, abs=0.05)


@pytest.mark.parametrize("gains", list(itertools.permutations((0.1, 1.5))))
def test_largest_vref_gain_picked(tmp_path, capsys, gains):
    write_set(tmp_path, gains=gains)
    _, values, _ = measure(tmp_path, capsys)
    assert values["vref_t_max"] == pytest.approx(1.5, rel=1e-3)


def test_lagging_conveyor_margin():
    # a second pole at the crossing takes 45 degrees
    frequency = sweep()
    load = 2j * np.pi * frequency * CAPACITANCE
    crossing = CONDUCTANCE / (2 * np.pi * CAPACITANCE)
    output = CONDUCTANCE / (1 + 1j * frequency / crossing) * np.sqrt(2)
    assert local_loops.margin(frequency, output / load) == \
        pytest.approx(45, abs=0.1)


# ------------------------------------------------------------- undefined

def test_band_not_covered(tmp_path, capsys):
    write_set(tmp_path)
    frequency = sweep(10.0, 1e7)
    output, load = conveyor_admittances(frequency)
    write(tmp_path / "conveyor_x.dat", "frequency", frequency,
          {"yx": output, "ycl": load})
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    assert "conveyor_x_real_min_us" not in values
    assert "conveyor_pm_deg" not in values
    assert "does not cover" in error


def test_loop_without_crossing(tmp_path, capsys):
    write_set(tmp_path)
    frequency = sweep()
    write(tmp_path / "ota3_k100.dat", "frequency", frequency,
          {"t": np.full(frequency.shape, 0.5 + 0j)})
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    assert "ota3_pm_deg" not in values and "ota3_pm_k100_deg" not in values
    assert "ota3_pm_k20_deg" in values and "ota2_pm_deg" in values
    assert "never crosses" in error


# ------------------------------------------------------------- broken inputs

FILES = {"ota2_k20.dat": ["ota2_pm_k20_deg", "ota2_pm_deg"],
         "ota2_k100.dat": ["ota2_pm_k100_deg", "ota2_pm_deg"],
         "ota3_k20.dat": ["ota3_pm_k20_deg", "ota3_pm_deg"],
         "ota3_k100.dat": ["ota3_pm_k100_deg", "ota3_pm_deg"],
         "vref_k20.dat": ["vref_t_max"],
         "vref_k100.dat": ["vref_t_max"],
         "conveyor_x.dat": ["conveyor_pm_deg", "conveyor_x_real_min_us"],
         "conveyor_y.dat": ["conveyor_y_real_min_us"]}


@pytest.mark.parametrize("name", sorted(FILES))
@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
def test_bad_file_fails(tmp_path, capsys, name, fault):
    write_set(tmp_path)
    path = tmp_path / name
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines(keepends=True)
        lines[20] = lines[20].replace("e", "#", 1)
        path.write_text("".join(lines))
    status, values, error = measure(tmp_path, capsys)
    assert status != 0
    for figure in FILES[name]:
        assert figure not in values
    assert str(path) in error
    printed = {figure for names in FILES.values() for figure in names
               if figure not in FILES[name]}
    assert printed <= set(values)


def test_module_entry_point(tmp_path):
    write_set(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.local_loops"],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ota3_pm_deg"] == pytest.approx(65,
                                                                  abs=0.05)

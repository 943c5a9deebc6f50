# ----------------------------------------------------------------------------
# tests/test_measure_admittance.py   phase and C_eq of known R-C admittances
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import admittance
from measure.ngspice_data import write

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(1, 5, 81)


def series(frequency, capacitance, resistance):
    """Admittance of C in series with R."""
    omega = 2 * np.pi * frequency
    return 1 / (resistance + 1 / (1j * omega * capacitance))


def parallel(frequency, capacitance, conductance):
    return conductance + 2j * np.pi * frequency * capacitance


def write_admittance(path, values, frequency=FREQUENCY):
    # drive of 1 V at -30 degrees, so that vd is not real
    voltage = np.full(frequency.shape, np.exp(-1j * np.pi / 6))
    write(path, "frequency", frequency,
          {"vd": voltage, "it": values * voltage})


def write_set(folder):
    write_admittance(folder / "admittance_k50.dat",
                     series(FREQUENCY, 500e-12, 10e3))
    write_admittance(folder / "admittance_k100.dat",
                     series(FREQUENCY, 1000e-12, 5e3))


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result


def measure(folder, capsys):
    status = admittance.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def series_ceq_pf(capacitance, resistance, frequency=1000.0):
    x = 2 * math.pi * frequency * resistance * capacitance
    return capacitance / (1 + x * x) * 1e12


# ------------------------------------------------------------- known answers

def test_series_rc(tmp_path, capsys):
    write_set(tmp_path)
    status, values, _ = measure(tmp_path, capsys)
    assert status == 0
    assert list(values) == ["phase_min_deg", "ceq_k50_pf", "ceq_k100_pf"]
    # least at the upper edge, 3 kHz
    expected = 90 - math.degrees(math.atan(2 * math.pi * 3e3 * 10e3 * 500e-12))
    assert values["phase_min_deg"] == pytest.approx(expected, abs=0.02)
    assert values["ceq_k50_pf"] == pytest.approx(
        series_ceq_pf(500e-12, 10e3), rel=1e-4)
    assert values["ceq_k100_pf"] == pytest.approx(
        series_ceq_pf(1000e-12, 5e3), rel=1e-4)


def test_parallel_rc_least_at_lower_edge():
    values = parallel(FREQUENCY, 500e-12, 1e-7)
    expected = math.degrees(math.atan(2 * math.pi * 300 * 500e-12 / 1e-7))
    assert admittance.phase_min(FREQUENCY, values) == pytest.approx(
        expected, abs=0.05)
    assert admittance.ceq(FREQUENCY, values) == pytest.approx(500, rel=1e-6)


def test_swapped_sign_reads_negative(tmp_path, capsys):
    write_set(tmp_path)
    write_admittance(tmp_path / "admittance_k50.dat",
                     -series(FREQUENCY, 500e-12, 10e3))
    _, values, _ = measure(tmp_path, capsys)
    assert values["phase_min_deg"] < -80
    assert values["ceq_k50_pf"] < 0


def test_band_not_covered(tmp_path, capsys):
    write_set(tmp_path)
    band = np.logspace(np.log10(500), 4, 30)
    write_admittance(tmp_path / "admittance_k50.dat",
                     series(band, 500e-12, 10e3), band)
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    assert "phase_min_deg" not in values
    assert values["ceq_k50_pf"] == pytest.approx(
        series_ceq_pf(500e-12, 10e3), rel=1e-4)
    assert "phase_min_deg" in error


# ------------------------------------------------------------- DC bias pair

@pytest.mark.parametrize("level", [25, 60])
@pytest.mark.parametrize("positive, negative", [(510e-12, 480e-12),
                                                (480e-12, 510e-12),
                                                (520e-12, 495e-12)])
def test_dc_change_takes_larger(tmp_path, capsys, level, positive, negative):
    write_admittance(tmp_path / "admittance_k50.dat",
                     parallel(FREQUENCY, 500e-12, 0))
    write_admittance(tmp_path / "admittance_k100.dat",
                     parallel(FREQUENCY, 1000e-12, 0))
    write_admittance(tmp_path / f"admittance_k50_dc{level}p.dat",
                     parallel(FREQUENCY, positive, 0))
    write_admittance(tmp_path / f"admittance_k50_dc{level}n.dat",
                     parallel(FREQUENCY, negative, 0))
    status, values, _ = measure(tmp_path, capsys)
    assert status == 0
    expected = 100 * max(abs(positive - 500e-12),
                         abs(negative - 500e-12)) / 500e-12
    assert values[f"ceq_dc{level}_change_pct"] == pytest.approx(expected,
                                                               rel=1e-5)
    other = 85 - level
    assert f"ceq_dc{other}_change_pct" not in values


def test_dc_levels_kept_apart(tmp_path, capsys):
    write_admittance(tmp_path / "admittance_k50.dat",
                     parallel(FREQUENCY, 500e-12, 0))
    write_admittance(tmp_path / "admittance_k100.dat",
                     parallel(FREQUENCY, 1000e-12, 0))
    for level, value in ((25, 505e-12), (60, 540e-12)):
        for sign in "pn":
            write_admittance(tmp_path / f"admittance_k50_dc{level}{sign}.dat",
                             parallel(FREQUENCY, value, 0))
    status, values, _ = measure(tmp_path, capsys)
    assert status == 0
    assert values["ceq_dc25_change_pct"] == pytest.approx(1.0, rel=1e-4)
    assert values["ceq_dc60_change_pct"] == pytest.approx(8.0, rel=1e-4)


@pytest.mark.parametrize("present", ["admittance_k50_dc25p.dat",
                                     "admittance_k50_dc60n.dat"])
def test_dc_pair_half_present_fails(tmp_path, capsys, present):
    write_set(tmp_path)
    write_admittance(tmp_path / present, parallel(FREQUENCY, 510e-12, 0))
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    level = present[len("admittance_k50_dc"):][:2]
    assert f"ceq_dc{level}_change_pct" not in values
    assert "ceq_k50_pf" in values
    assert "its pair is present" in error


@pytest.mark.parametrize("broken", ["admittance_k50_dc25p.dat",
                                    "admittance_k50_dc25n.dat"])
def test_dc_file_empty_fails(tmp_path, capsys, broken):
    write_set(tmp_path)
    for name in ("admittance_k50_dc25p.dat", "admittance_k50_dc25n.dat"):
        write_admittance(tmp_path / name, parallel(FREQUENCY, 510e-12, 0))
    (tmp_path / broken).write_text("")
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    assert "ceq_dc25_change_pct" not in values
    assert broken in error


# ------------------------------------------------------------- broken inputs

FILES = {"admittance_k50.dat": ["phase_min_deg", "ceq_k50_pf"],
         "admittance_k100.dat": ["ceq_k100_pf"]}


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
        lines[30] = lines[30].replace("e", "x", 1)
        path.write_text("".join(lines))
    status, values, error = measure(tmp_path, capsys)
    assert status != 0
    for figure in FILES[name]:
        assert figure not in values
        assert figure in error
    for other, names in FILES.items():
        if other != name:
            assert all(figure in values for figure in names)


def test_module_entry_point(tmp_path):
    write_set(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.admittance"],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert "ceq_k50_pf" in figures(result.stdout)

# ----------------------------------------------------------------------------
# tests/test_measure_loop.py   margins, passivity and Q of known responses
# ----------------------------------------------------------------------------
import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.ngspice_data import write

ROOT = Path(__file__).resolve().parents[1]
UNITY_HZ = 1e4


def sweep(start=10.0, stop=1e6, per_decade=50):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def delayed_integrator(frequency, margin):
    """Unity gain at 10 kHz, where a delay sets the margin exactly."""
    delay = (90 - margin) / (360 * UNITY_HZ)
    return UNITY_HZ / (1j * frequency) * np.exp(-2j * np.pi * frequency
                                                * delay)


def two_crossings(first, second):
    """|t| rises through 1 at 100 Hz and falls through it at 10 kHz.

    log |t| and the phase are linear in log f on each side of 1 kHz, so the
    interpolation is exact. first and second are the margins at the
    crossings.
    """
    x = np.arange(1.005, 5.0, 0.01)
    level = np.where(x < 3, x - 2, 4 - x)
    phase = (first - 180) + (second - first) * (x - 2) / 2
    return 10 ** x, 10 ** level * np.exp(1j * np.radians(phase))


def write_gain(path, margin=None, data=None):
    frequency, gain = data if data else (sweep(), None)
    if gain is None:
        gain = delayed_integrator(frequency, margin)
    write(path, "frequency", frequency, {"t": gain})


def write_passivity(path, frequency=None, admittance=None):
    frequency = sweep(10.0, 1e8, 20) if frequency is None else frequency
    if admittance is None:
        admittance = passive(frequency)
    voltage = np.full(frequency.shape, 0.5 + 0.5j)
    write(path, "frequency", frequency,
          {"it": admittance * voltage, "vd": voltage})


def passive(frequency, scale=1.0):
    """Re(Y) = 1 uS + 10 uS / (1 + (f / 10 MHz)^2), least at 20 MHz.

    A parallel L and C at 1 MHz add a resonance that leaves Re(Y) as it
    is, and scale multiplies the whole admittance.
    """
    tank = 1j * 20e-6 * (frequency / 1e6 - 1e6 / frequency)
    return scale * (1e-6 + 10e-6 / (1 + 1j * frequency / 1e7) + tank)


def parallel_rlc(frequency, quality, centre=1.07e6, resistance=1e5):
    """Y of R, L and C in parallel, Q = omega_0 R C."""
    x = frequency / centre
    return (1 + 1j * quality * (x - 1 / x)) / resistance


def write_set(folder, margins=(70, 55, 65), cmfb=62, scales=(1, 2, 4)):
    for code, margin in zip(loop.CODES, margins):
        write_gain(folder / f"loop_k{code}.dat", margin)
    write_gain(folder / "loop_cmfb.dat", cmfb)
    for code, scale in zip(loop.CODES, scales):
        frequency = sweep(10.0, 1e8, 20)
        write_passivity(folder / f"passivity_k{code}.dat", frequency,
                        passive(frequency, scale))


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result


def measure(folder, capsys):
    status = loop.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


# ------------------------------------------------------------- known answers

@pytest.mark.parametrize("margin", [60, 35, -30])
def test_single_crossing(margin):
    frequency = sweep()
    # -30 puts the phase at -210, which wrapped would read +150
    assert loop.margin(frequency, delayed_integrator(frequency, margin)) == \
        pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("first, second", [(80, 35), (35, 80)])
def test_two_crossings_least_taken(first, second):
    frequency, gain = two_crossings(first, second)
    found = loop.crossings(frequency, gain)
    assert [f for f, _ in found] == pytest.approx([100.0, 1e4], rel=1e-6)
    assert loop.margin(frequency, gain) == pytest.approx(35, abs=1e-6)


@pytest.mark.parametrize("margins", list(itertools.permutations((70, 55,
                                                                  65))))
def test_worst_code_picked(tmp_path, capsys, margins):
    write_set(tmp_path, margins)
    status, values, _ = measure(tmp_path, capsys)
    assert status == 0
    assert values["loop_pm_deg"] == pytest.approx(55, abs=0.05)
    for code, margin in zip(loop.CODES, margins):
        assert values[f"loop_pm_k{code}_deg"] == pytest.approx(margin,
                                                               abs=0.05)
    assert values["cmfb_pm_deg"] == pytest.approx(62, abs=0.05)


def test_passivity_band(tmp_path, capsys):
    write_set(tmp_path)
    status, values, _ = measure(tmp_path, capsys)
    assert status == 0
    # 1 + 10 / (1 + 2^2) uS at 20 MHz, lower above the band
    for code, scale in zip(loop.CODES, (1, 2, 4)):
        assert values[f"node_real_min_k{code}_us"] == \
            pytest.approx(3.0 * scale, rel=2e-3)
    # the locked row's code, k = 100
    assert values["node_real_min_us"] == pytest.approx(12.0, rel=2e-3)


def test_passivity_lower_edge():
    # series R-C: Re(Y) rises with frequency, least at 1 kHz
    frequency = sweep(10.0, 1e8, 20)
    resistance, capacitance = 1e5, 1e-9
    admittance = 1 / (resistance + 1 / (2j * np.pi * frequency * capacitance))
    x = 2 * np.pi * 1e3 * resistance * capacitance
    expected = x * x / (1 + x * x) / resistance / 1e-6
    assert loop.real_min(frequency, admittance, np.ones(frequency.shape)) == \
        pytest.approx(expected, rel=1e-2)
    # sign swapped, active
    assert loop.real_min(frequency, -admittance,
                         np.ones(frequency.shape)) < 0


# ------------------------------------------------------------- undefined

def test_no_crossing(tmp_path, capsys):
    write_set(tmp_path)
    frequency = sweep()
    write_gain(tmp_path / "loop_k50.dat",
               data=(frequency, np.full(frequency.shape, 10 + 0j)))
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    assert "loop_pm_k50_deg" not in values and "loop_pm_deg" not in values
    assert "loop_pm_k20_deg" in values and "cmfb_pm_deg" in values
    assert "never crosses" in error


def test_passivity_band_not_covered(tmp_path, capsys):
    write_set(tmp_path)
    frequency = sweep(10.0, 1e7, 20)
    write_passivity(tmp_path / "passivity_k100.dat", frequency,
                    passive(frequency))
    status, values, _ = measure(tmp_path, capsys)
    assert status == 1
    assert "node_real_min_us" not in values
    assert "node_real_min_k100_us" not in values
    assert "node_real_min_k50_us" in values


# ------------------------------------------------------------- resonance

@pytest.mark.parametrize("quality", [0.7, 2.0, 5.0, 20.0])
@pytest.mark.parametrize("per_decade", [20, 50])
def test_quality_of_parallel_rlc(quality, per_decade):
    frequency = sweep(1e3, 1e8, per_decade)
    found, centre = loop.resonance(frequency,
                                   parallel_rlc(frequency, quality))
    assert found == pytest.approx(quality, rel=5e-3)
    assert centre == pytest.approx(1.07e6, rel=1e-3)


def test_quality_ignores_scale_and_drive():
    frequency = sweep(1e3, 1e8, 20)
    admittance = parallel_rlc(frequency, 5.0, resistance=1e3)
    found, _ = loop.resonance(frequency, admittance * 1e-4)
    assert found == pytest.approx(5.0, rel=0.02)


def test_quality_of_highest_peak():
    # a broad peak at 300 kHz under a sharper and higher one at 3 MHz
    frequency = sweep(1e3, 1e8, 20)
    low = parallel_rlc(frequency, 1.0, centre=3e5, resistance=1e4)
    high = parallel_rlc(frequency, 4.0, centre=3e6, resistance=1e5)
    impedance = 1 / low + 1 / high
    found, centre = loop.resonance(frequency, 1 / impedance)
    assert centre == pytest.approx(3e6, rel=0.02)
    assert found == pytest.approx(4.0, rel=0.05)


def test_no_peak_reads_zero():
    # R parallel C: |Z| falls through the band
    frequency = sweep(1e3, 1e8, 20)
    admittance = 1e-5 + 2j * np.pi * frequency * 1e-12
    assert loop.resonance(frequency, admittance) == (0.0, None)


def test_peak_below_band_reads_zero():
    # resonance at 20 kHz, |Z| falls through 100 kHz and above
    frequency = sweep(1e3, 1e8, 20)
    admittance = parallel_rlc(frequency, 5.0, centre=2e4)
    assert loop.resonance(frequency, admittance) == (0.0, None)


def test_rising_at_top_fails():
    # resonance at 300 MHz, above the sweep
    frequency = sweep(1e3, 1e8, 20)
    with pytest.raises(loop.MeasureError, match="still rises"):
        loop.resonance(frequency, parallel_rlc(frequency, 2.0, centre=3e8))


def test_active_peak_fails():
    frequency = sweep(1e3, 1e8, 20)
    admittance = parallel_rlc(frequency, 3.0) - 2e-5
    with pytest.raises(loop.MeasureError, match="active"):
        loop.resonance(frequency, admittance)


@pytest.mark.parametrize("qualities", list(itertools.permutations((2, 5,
                                                                    3))))
def test_worst_quality_picked(tmp_path, capsys, qualities):
    write_set(tmp_path)
    frequency = sweep(1e3, 1e8, 20)
    for code, quality in zip(loop.CODES, qualities):
        write_passivity(tmp_path / f"passivity_k{code}.dat", frequency,
                        parallel_rlc(frequency, quality))
    status, values, _ = measure(tmp_path, capsys)
    assert status == 0
    assert values["node_q_max"] == pytest.approx(5.0, rel=0.02)
    for code, quality in zip(loop.CODES, qualities):
        assert values[f"node_q_k{code}"] == pytest.approx(quality, rel=0.02)
        assert values[f"node_peak_k{code}_khz"] == pytest.approx(1070,
                                                                 rel=1e-3)
    # Re(Y) of the RLC is 1/R everywhere
    assert values["node_real_min_us"] == pytest.approx(10.0, rel=1e-6)


def test_code_without_peak(tmp_path, capsys):
    write_set(tmp_path)
    frequency = sweep(1e3, 1e8, 20)
    write_passivity(tmp_path / "passivity_k20.dat", frequency,
                    parallel_rlc(frequency, 3.0))
    write_passivity(tmp_path / "passivity_k50.dat", frequency,
                    1e-5 + 2j * np.pi * frequency * 1e-12)
    status, values, error = measure(tmp_path, capsys)
    assert status == 0, error
    assert values["node_q_k50"] == 0
    assert "node_peak_k50_khz" not in values
    assert values["node_q_max"] == pytest.approx(3.0, rel=0.02)


def test_code_with_failed_quality(tmp_path, capsys):
    write_set(tmp_path)
    frequency = sweep(1e3, 1e8, 20)
    write_passivity(tmp_path / "passivity_k50.dat", frequency,
                    parallel_rlc(frequency, 2.0, centre=3e8))
    status, values, error = measure(tmp_path, capsys)
    assert status == 1
    assert "node_q_k50" not in values and "node_q_max" not in values
    assert "node_q_k20" in values and "node_real_min_k50_us" in values
    assert "still rises" in error


# ------------------------------------------------------------- broken inputs

FILES = {"loop_k20.dat": ["loop_pm_k20_deg", "loop_pm_deg"],
         "loop_k50.dat": ["loop_pm_k50_deg", "loop_pm_deg"],
         "loop_k100.dat": ["loop_pm_k100_deg", "loop_pm_deg"],
         "loop_cmfb.dat": ["cmfb_pm_deg"],
         "passivity_k20.dat": ["node_real_min_k20_us", "node_q_k20",
                               "node_peak_k20_khz", "node_q_max"],
         "passivity_k50.dat": ["node_real_min_k50_us", "node_q_k50",
                               "node_peak_k50_khz", "node_q_max"],
         "passivity_k100.dat": ["node_real_min_us", "node_real_min_k100_us",
                                "node_q_k100", "node_peak_k100_khz",
                                "node_q_max"]}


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
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["loop_pm_deg"] == pytest.approx(55, abs=0.05)

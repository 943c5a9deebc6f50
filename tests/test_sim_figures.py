# ----------------------------------------------------------------------------
# tests/test_sim_figures.py   figures picked from captured signoff sim output
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "mk" / "sim_figures.py"
CAPTURED = (Path(__file__).parent / "cases" / "signoff_sim_tt.txt").read_text()


def pick(text, bench, *names, corner="tt"):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), bench, corner, *names],
        input=text, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


# ------------------------------------------------------------- captured runs

@pytest.mark.parametrize("bench, names, lines", [
    ("fc", ["fc_k20_hz", "fc_k50_hz", "fc_k100_hz", "fc_ratio"],
     ["fc_k20_hz = 2192.5", "fc_k50_hz = 943.23", "fc_k100_hz = 481.62",
      "fc_ratio = 4.5522"]),
    ("admittance", ["ceq_k50_pf", "ceq_k100_pf", "phase_min_deg"],
     ["ceq_k50_pf = 500.41", "ceq_k100_pf = 983.94",
      "phase_min_deg = 83.128"]),
    ("offset", ["offset_mv", "offset_k100_mv"],
     ["offset_mv = 4.7292", "offset_k100_mv = 9.3987"]),
    ("step", ["settle_ms", "overshoot_pct"],
     ["settle_ms = 1.5028", "overshoot_pct = 0.0040312"]),
    ("power", ["power_uw"], ["power_uw = 34.24"]),
])
def test_captured_figures(bench, names, lines):
    status, out, _ = pick(CAPTURED, bench, *names)
    assert status == 0
    assert out.splitlines() == lines


def test_order_follows_request():
    _, out, _ = pick(CAPTURED, "fc", "fc_k100_hz", "fc_k20_hz")
    assert out.splitlines() == ["fc_k100_hz = 481.62", "fc_k20_hz = 2192.5"]


def test_negative_and_exponent_values():
    status, out, _ = pick(CAPTURED, "power", "ivdd", "vddc_na")
    assert status == 0
    assert out.splitlines() == ["ivdd = -1.0376e-05", "vddc_na = 0.00027118"]


# ------------------------------------------------------------- no figure

def test_missing_figure_fails():
    status, out, err = pick(CAPTURED, "fc", "fc_k50_hz", "fc_k200_hz")
    assert status == 1
    assert out == ""
    assert "fc_k200_hz" in err


def test_two_values_fail():
    # vend is printed at k = 50 and at k = 100
    status, out, _ = pick(CAPTURED, "offset", "vend")
    assert status == 1
    assert out == ""


def test_missing_bench_fails():
    text = CAPTURED.replace("step tt: ", "step slow: ")
    status, out, _ = pick(text, "step", "settle_ms")
    assert status == 1
    assert out == ""


def test_other_corner_fails():
    status, _, _ = pick(CAPTURED, "fc", "fc_k50_hz", corner="slow")
    assert status == 1


def test_mismatch_line_is_not_nominal():
    text = ("offset tt mismatch: offset_mv=-42.106..123.93(sigma 34.535), "
            "offset_k100_mv=-604.14..843.03(sigma 301.66)\n")
    status, out, _ = pick(text, "offset", "offset_mv")
    assert status == 1
    assert out == ""


def test_repeated_line_fails():
    line = "power tt: power_uw=34.24\n"
    status, _, _ = pick(line + line, "power", "power_uw")
    assert status == 1


@pytest.mark.parametrize("value", ["34.24uW", "nan", "", "34.24.1"])
def test_garbled_value_fails(value):
    status, out, _ = pick(f"power tt: power_uw={value}\n", "power", "power_uw")
    assert status == 1
    assert out == ""


def test_empty_input_fails():
    status, _, _ = pick("", "fc", "fc_k50_hz")
    assert status == 1

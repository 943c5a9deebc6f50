# ----------------------------------------------------------------------------
# test_run_crossings.py   crossings report on canned signoff output
# ----------------------------------------------------------------------------

import importlib.util
import stat
import textwrap
from pathlib import Path

import pytest

SCRIPT = next(parent / "signoff/crossings/run_crossings.py"
              for parent in Path(__file__).resolve().parents
              if (parent / "signoff/crossings/run_crossings.py").is_file())
SPEC = importlib.util.spec_from_file_location("run_crossings", SCRIPT)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

CORNERS = ["tt", "hot", "cold"]


def result_of(text, bench="fc"):
    result = crossings.BenchResult(bench, "blocks")
    crossings.parse_output(result, text, CORNERS)
    return result


def test_figures_per_corner():
    result = result_of(
        "fc tt: fc_k50_hz=943.2, fc_ratio=4.55\n"
        "fc hot: fc_k50_hz=1100, fc_ratio=4.61\n"
        "fc cold: fc_k50_hz=853.9, fc_ratio=4.52\n"
        "row corner_k50, met on the schematic: 1100 Hz (at least 750, "
        "at most 1250) at hot; 3 values from 853.9 to 1100\n"
        "Not a sign-off. Schematic of bias; runs in build/x\n")
    assert result.figures["hot"] == {"fc_k50_hz": "1100", "fc_ratio": "4.61"}
    assert result.figures["cold"]["fc_k50_hz"] == "853.9"
    assert result.rows == [("corner_k50", "met on the schematic",
                            "1100 Hz (at least 750, at most 1250) at hot; "
                            "3 values from 853.9 to 1100")]
    assert not result.unparsed
    assert crossings.corner_problems(result, CORNERS) == {}


def test_error_line_is_no_figure():
    result = result_of(
        "fc tt: fc_k50_hz=943.2\n"
        "fc hot: ngspice: Error: time reversal (0.1->0.2), timestep = 1e-18\n"
        "fc cold: fc_k50_hz=853.9\n")
    problems = crossings.corner_problems(result, CORNERS)
    assert list(problems) == ["hot"]
    assert "time reversal" in problems["hot"][0]
    assert "hot" not in result.figures or not result.figures["hot"]


def test_missing_corner_and_missing_figure():
    result = result_of(
        "fc tt: fc_k50_hz=943.2, fc_ratio=4.55\n"
        "fc cold: fc_k50_hz=853.9\n")
    problems = crossings.corner_problems(result, CORNERS)
    assert problems["hot"] == ["signoff printed no line for this corner"]
    assert problems["cold"] == ["no fc_ratio"]
    assert "tt" not in problems


def test_garbled_lines():
    result = result_of(
        "fc tt: fc_k50_hz=abc\n"
        "fc nowhere: fc_k50_hz=1\n"
        "something else\n"
        "fc hot: fc_k50_hz=1.0..2.0\n"
        "fc cold: fc_k50_hz=1..2..3\n")
    assert result.messages["tt"] == ["fc_k50_hz=abc"]
    assert result.figures["hot"] == {"fc_k50_hz": "1.0..2.0"}
    assert result.messages["cold"] == ["fc_k50_hz=1..2..3"]
    assert result.unparsed == ["fc nowhere: fc_k50_hz=1", "something else"]


FAKE = """\
#!/usr/bin/env python3
import sys
bench = sys.argv[3]
assert sys.argv[4] == "--corner" and sys.argv[5] == "tt,hot,cold", sys.argv
if bench == "fc":
    print("fc tt: fc_k50_hz=943.2")
    print("fc hot: fc_k50_hz=1100")
    print("fc cold: fc_k50_hz=853.9")
    print("row corner_k50, met on the schematic: 1100 Hz at hot")
elif bench == "cccii":
    print("cccii tt: ax=0.82")
    print("cccii hot: ngspice: Error: timestep too small")
    print("cccii cold: ax=0.81")
    print("row conveyor_gain, not measured: 1 of 3 runs gave no value")
    sys.exit(1)
elif bench == "loop":
    print("loop tt: loop_pm_deg=91")
    print("loop hot: loop_pm_deg=92")
    print("loop cold: loop_pm_deg=90")
    sys.exit(1)
else:
    print("SIGNOFF ERROR: there is no bench " + bench)
    sys.exit(2)
"""


def make_project(tmp_path):
    (tmp_path / "signoff/crossings").mkdir(parents=True)
    (tmp_path / "signoff/base.toml").write_text(textwrap.dedent("""\
        [[corner]]
        name = "tt"
        process = "tt"
        vdd = 3.3
        temp = 27
        params = {vddc = 1.2}

        [[spec]]
        name = "corner_k50"
        figure = "fc.fc_k50_hz"
        corners = ["tt"]

        [[spec]]
        name = "conveyor_gain"
        figure = "cccii.ax"
        """))
    (tmp_path / "signoff/crossings/x.toml").write_text(textwrap.dedent("""\
        include = "signoff/base.toml"

        [[corner]]
        name = "hot"
        process = "ff"
        vdd = 3.0
        temp = 70
        res = "bcs"
        cap = "bcs"
        hbt = "bcs"
        params = {vddc = 1.08}

        [[corner]]
        name = "cold"
        process = "ss"
        vdd = 3.6
        temp = 0
        params = {vddc = 1.32}
        """))
    fake = tmp_path / "fake_signoff"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return fake


def test_whole_run_writes_document_and_fails(tmp_path, capsys):
    fake = make_project(tmp_path)
    status = crossings.main([
        "--root", str(tmp_path), "--config", "signoff/crossings/x.toml",
        "--doc", "doc/c.md", "--signoff", str(fake), "--run", "C9",
        "--bench", "fc", "--bench", "cccii", "--bench", "loop",
        "--bench", "linearity"])
    assert status == 1
    doc = (tmp_path / "doc/c.md").read_text()
    assert "generated by `make crossings`" in doc.splitlines()[1]
    assert "run C9" in doc
    assert "| fc | fc_k50_hz | 1100 | corner_k50 |" in doc
    assert "cccii gave no full set of figures at hot" in doc
    assert "conveyor_gain (cccii) was not measured" in doc
    assert "| corner_k50 | met on the schematic (specified at tt only) |" in doc
    assert "| hot | crossing | ff | 3.0 V | 1.08 V | 70 °C | bcs |" in doc
    assert "| tt | locked |" in doc
    assert "| cccii | core (conveyor) | 2 of 3 |" in doc
    assert "cccii failed" not in doc
    assert "loop failed, signoff sim exited with 1" in doc
    assert "| linearity | ota_wide | 0 of 3 |" in doc
    assert "linearity failed, signoff sim exited with 2" in doc


def test_clean_run_passes(tmp_path):
    fake = make_project(tmp_path)
    status = crossings.main([
        "--root", str(tmp_path), "--config", "signoff/crossings/x.toml",
        "--doc", "doc/c.md", "--signoff", str(fake), "--bench", "fc"])
    assert status == 0
    doc = (tmp_path / "doc/c.md").read_text()
    assert "Every row was met in this run." in doc
    assert "Every bench printed its figures at every corner." in doc


def test_missing_signoff_fails(tmp_path):
    make_project(tmp_path)
    status = crossings.main([
        "--root", str(tmp_path), "--config", "signoff/crossings/x.toml",
        "--doc", "doc/c.md", "--signoff", str(tmp_path / "none"),
        "--bench", "fc"])
    assert status == 1
    assert "signoff could not start" in (tmp_path / "doc/c.md").read_text()


def test_unreadable_configuration(tmp_path):
    assert crossings.main(["--root", str(tmp_path),
                           "--config", "signoff/none.toml"]) == 2

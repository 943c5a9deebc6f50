# ----------------------------------------------------------------------------
# test_rule_margins.py   rule margins on small drawn cases
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rule_margins  # noqa: E402

UM = 1000
NUMBERS = rule_margins.layer_numbers(
    rule_margins.read_layer_map(rule_margins.kit_layer_file()))


def box(x0, y0, x1, y1):
    return db.Box(int(x0 * UM), int(y0 * UM), int(x1 * UM), int(y1 * UM))


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, rectangle in shapes:
        cell.shapes(layout.layer(*NUMBERS[name])).insert(rectangle)
    layout.write(str(path))
    return str(path)


def tie(x0, y0):
    return [(rule_margins.ACTIV, box(x0, y0, x0 + 1, y0 + 1)),
            (rule_margins.PSD, box(x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2)),
            (rule_margins.CONT, box(x0 + 0.4, y0 + 0.4, x0 + 0.56, y0 + 0.56))]


def nplus(x0, y0, width=1, height=1):
    return [(rule_margins.ACTIV, box(x0, y0, x0 + width, y0 + height))]


def metal(name, x0, y0, x1, y1):
    return [(rule_margins.METALS[name], box(x0, y0, x1, y1))]


def figures(tmp_path, shapes):
    return rule_margins.measure(write(tmp_path / "cell.gds", shapes))


# ---------------------------------------------------------------- layer map

def test_kit_map_numbers():
    assert NUMBERS[rule_margins.ACTIV] == (1, 0)
    assert NUMBERS[rule_margins.CONT] == (6, 0)
    assert NUMBERS[rule_margins.PSD] == (14, 0)
    assert NUMBERS[rule_margins.NWELL] == (31, 0)
    assert [NUMBERS[name] for name in rule_margins.METALS.values()] == [
        (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)]


def layer_file(path, entries):
    body = "".join(f" <properties>\n  <name>{name}</name>\n  <source>{source}</source>\n"
                   " </properties>\n" for name, source in entries)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n'
                    f"{body}</layer-properties>\n")
    return path


def kit_entries(leave_out=()):
    return [(name, f"{layer}/{datatype}@1") for name, (layer, datatype) in NUMBERS.items()
            if name not in leave_out]


def test_map_without_a_layer_fails(tmp_path):
    gds = write(tmp_path / "cell.gds", nplus(0, 0) + tie(15, 0))
    layers = layer_file(tmp_path / "short.lyp", kit_entries([rule_margins.METALS["topmetal2"]]))
    with pytest.raises(rule_margins.MarginError, match="lacks TopMetal2.drawing"):
        rule_margins.measure(gds, layers=layers)


def test_map_with_shifted_layer_moves_the_figure(tmp_path):
    # Metal1 read from 9/0, where nothing is drawn, finds no line
    gds = write(tmp_path / "cell.gds", metal("metal1", 0, 0, 5, 0.5) + nplus(45, 0) + tie(50, 0))
    entries = [(name, "9/0" if name == rule_margins.METALS["metal1"] else source)
               for name, source in kit_entries()]
    result = rule_margins.measure(gds, layers=layer_file(tmp_path / "moved.lyp", entries))
    assert result["metal1_wide_lines"] == 0
    assert "metal1_wide_margin_um" not in result


@pytest.mark.parametrize("text", ["<layer-properties>", "<layer-properties/>",
                                  "<layer-properties><properties><name>Activ.drawing</name>"
                                  "<source>one/0</source></properties></layer-properties>"])
def test_unreadable_map_fails(tmp_path, text):
    path = tmp_path / "bad.lyp"
    path.write_text(text)
    with pytest.raises(rule_margins.MarginError):
        rule_margins.read_layer_map(path)


def test_missing_map_fails(tmp_path):
    with pytest.raises(rule_margins.MarginError):
        rule_margins.read_layer_map(tmp_path / "none.lyp")


# ---------------------------------------------------------------- LU.b

def test_latchup_far_corner_sets_margin(tmp_path):
    # N+ from x = 0 to 1, tie from x = 15: the far edge is 15 um away
    result = figures(tmp_path, nplus(0, 0) + tie(15, 0))
    assert result["lub_margin_um"] == pytest.approx(5.0, abs=0.02)


def test_latchup_diagonal_is_euclidean(tmp_path):
    # 12 um across and 16 um down to the tie's corner: 20 um, margin 0
    result = figures(tmp_path, nplus(0, 0, 0.1, 0.1) + tie(12, 16))
    assert result["lub_margin_um"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_worst_area_wins(tmp_path, order):
    near, far = nplus(10, 0), nplus(-15, 0)
    areas = near + far if order == 0 else far + near
    result = figures(tmp_path, areas + tie(12, 0))
    # far area's left edge at -15, tie from 12: 27 um
    assert result["lub_margin_um"] == pytest.approx(-7.0, abs=0.02)


def test_latchup_ignores_nplus_in_well(tmp_path):
    shapes = (nplus(0, 0) + [(rule_margins.NWELL, box(-1, -1, 2, 2))]
              + nplus(8, 0) + tie(15, 0))
    result = figures(tmp_path, shapes)
    assert result["lub_margin_um"] == pytest.approx(13.0, abs=0.02)


def test_latchup_uncontacted_tap_is_no_tie(tmp_path):
    shapes = nplus(0, 0) + tie(30, 0) + [
        (rule_margins.ACTIV, box(3, 0, 4, 1)), (rule_margins.PSD, box(2.8, -0.2, 4.2, 1.2))]
    result = figures(tmp_path, shapes)
    assert result["lub_margin_um"] == pytest.approx(-10.0, abs=0.02)


def test_latchup_without_tie_fails(tmp_path):
    with pytest.raises(rule_margins.MarginError):
        figures(tmp_path, nplus(0, 0))


# ---------------------------------------------------------------- wide lines

def test_metal1_wide_line_spacing(tmp_path):
    shapes = metal("metal1", 0, 0, 5, 0.5) + metal("metal1", 0, 0.75, 5, 1.0) + tie(50, 0) + nplus(45, 0)
    result = figures(tmp_path, shapes)
    assert result["metal1_wide_margin_um"] == pytest.approx(0.03, abs=0.002)
    assert result["metal1_wide_lines"] >= 1


def test_metal1_violation_is_negative(tmp_path):
    shapes = metal("metal1", 0, 0, 5, 0.5) + metal("metal1", 0, 0.7, 5, 0.9) + tie(50, 0) + nplus(45, 0)
    result = figures(tmp_path, shapes)
    assert result["metal1_wide_margin_um"] == pytest.approx(-0.02, abs=0.002)
    assert result["metal1_wide_violations"] == 1


def test_narrow_lines_are_not_judged(tmp_path):
    shapes = metal("metal1", 0, 0, 5, 0.28) + metal("metal1", 0, 0.48, 5, 0.7) + tie(50, 0) + nplus(45, 0)
    result = figures(tmp_path, shapes)
    assert result["metal1_wide_lines"] == 0
    assert result["metal1_wide_violations"] == 0
    assert "metal1_wide_margin_um" not in result


def test_short_run_is_not_judged(tmp_path):
    # 0.8 um of parallel run, under the rule's 1 um
    shapes = metal("metal2", 0, 0, 5, 0.5) + metal("metal2", 4.2, 0.6, 9, 0.8) + tie(50, 0) + nplus(45, 0)
    result = figures(tmp_path, shapes)
    assert result["metal2_wide_margin_um"] == pytest.approx(rule_margins.LOOK_UM)


@pytest.mark.parametrize("order", [0, 1])
def test_metal2_very_wide_rule_wins(tmp_path, order):
    big = metal("metal2", 0, 0, 12, 12) + metal("metal2", 0, 12.5, 12, 13)
    small = metal("metal2", 30, 0, 35, 0.5) + metal("metal2", 30, 0.8, 35, 1.0)
    shapes = (big + small if order == 0 else small + big) + tie(60, 0) + nplus(55, 0)
    result = figures(tmp_path, shapes)
    assert result["metal2_wide_margin_um"] == pytest.approx(-0.1, abs=0.002)
    assert result["metal2_wide_violations"] == 1
    assert "metal1_wide_margin_um" not in result


def test_topmetal2_rule(tmp_path):
    shapes = (metal("topmetal2", 0, 0, 60, 6) + metal("topmetal2", 0, 10, 60, 16)
              + tie(80, 0) + nplus(75, 0))
    result = figures(tmp_path, shapes)
    assert result["topmetal2_wide_margin_um"] == pytest.approx(-1.0, abs=0.002)
    assert result["topmetal2_wide_violations"] == 1


def test_no_topmetal2_judged_by_its_count(tmp_path):
    result = figures(tmp_path, nplus(0, 0) + tie(15, 0))
    assert result["topmetal2_wide_lines"] == 0
    assert result["topmetal2_wide_violations"] == 0
    assert "topmetal2_wide_margin_um" not in result


# ---------------------------------------------------------------- bad input

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rule_margins.py"), *arguments],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert "lub_margin_um" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds")
    result = run(str(path))
    assert result.returncode != 0
    assert "lub_margin_um" not in result.stdout


def test_prints_every_figure(tmp_path):
    path = write(tmp_path / "cell.gds", nplus(0, 0) + tie(15, 0))
    result = run(path)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    # no wide line, so counts alone for each of the six metals
    assert names[0] == "lub_margin_um"
    assert len(names) == 13
    assert not [name for name in names if name.endswith("_wide_margin_um")]


# ---------------------------------------------------------------- netlist match

def labelled(path, names):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for name in names:
        cell.shapes(layout.layer(8, 25)).insert(db.Text(name, db.Trans(0, 0)))
    layout.write(str(path))
    return str(path)


def test_netlist_of_this_layout_passes(tmp_path):
    gds = labelled(write(tmp_path / "cell.gds", nplus(0, 0) + tie(15, 0)), ["a", "vss"])
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a vss\nR1 a vss 1k\n.ends top\n")
    result = run(gds, "--netlist", str(netlist))
    assert result.returncode == 0
    assert "lub_margin_um = 4.99" in result.stdout


def test_netlist_of_another_cell_fails(tmp_path):
    gds = labelled(write(tmp_path / "cell.gds", nplus(0, 0) + tie(15, 0)), ["a", "vss"])
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a vss\n.ends other\n")
    result = run(gds, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "lub_margin_um" not in result.stdout


def test_netlist_port_without_label_fails(tmp_path):
    gds = labelled(write(tmp_path / "cell.gds", nplus(0, 0) + tie(15, 0)), ["a"])
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top a vss\n.ends top\n")
    result = run(gds, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "vss" in result.stderr


def test_missing_netlist_fails(tmp_path):
    gds = write(tmp_path / "cell.gds", nplus(0, 0) + tie(15, 0))
    result = run(gds, "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode != 0

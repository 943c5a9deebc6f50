# ----------------------------------------------------------------------------
# tests/test_offset_budget.py   mismatch switch, entries and copied tables
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location(
    "offset_budget", ROOT / "mk" / "offset_budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim"}
KNOWN = {"pair", "top"}


def case_lines(name="budget_netlist.sp"):
    return (CASES / name).read_text().splitlines(keepends=True)


def switched(lines):
    return budget.switch_off(lines, KIT, KNOWN, "case")


# ------------------------------------------------------------- mismatch switch

def test_every_kit_device_switched_once():
    lines, count = switched(case_lines())
    assert count == 6
    text = "".join(lines)
    assert text.count("mm_ok=0") == 6
    assert "XMN0  ib   ib  vss vss sg13_hv_nmos w=1u l=20u mm_ok=0   ; I_B diode\n" in text
    assert "XM1   d1   inp sa  vss sg13_hv_nmos w=10u l=1u mm_ok=0\n" in text
    assert "l={ldeg} mm_ok=0\n" in text
    assert "XCB   b    vss cap_cmim w=3u l=3u mm_ok=0" in text


def test_continued_instance_switched_on_its_last_line():
    lines, _ = switched(case_lines())
    assert "+     sg13_hv_pmos w=2u\n" in lines
    assert "+     l=4u mm_ok=0    ; continued\n" in lines


def test_project_instances_and_elements_untouched():
    original = case_lines()
    lines, _ = switched(original)
    for before, after in zip(original, lines):
        if before.startswith(("Xp ", "Cw_", "meas", "*", ".")):
            assert before == after


def test_spaced_parameters_and_dollar_comment():
    lines, _ = switched(case_lines())
    assert "XRE   t1  e   vss RPPD w = 2u l = 380u mm_ok=0 $ spaced parameters\n" in lines


def test_existing_switch_fails():
    lines = ["XM1 d g s b sg13_hv_nmos w=1u l=1u mm_ok=1\n"]
    with pytest.raises(budget.BudgetError, match="already carries mm_ok"):
        switched(lines)


def test_unknown_subcircuit_fails():
    lines = ["XQ1 c b e 0 npn_unknown\n"]
    with pytest.raises(budget.BudgetError, match="neither the kit's"):
        switched(lines)


@pytest.mark.parametrize("line", ["M1 d g s b nmos w=1u l=1u\n",
                                  "Q1 c b e pnp\n"])
def test_plain_device_element_fails(line):
    with pytest.raises(budget.BudgetError, match="not a subcircuit instance"):
        switched([line])


def test_orphan_continuation_fails():
    with pytest.raises(budget.BudgetError, match="nothing to continue"):
        switched(["+ w=1u\n"])


def test_owners_of_kit_devices():
    found = budget.kit_instances(case_lines(), KIT, KNOWN, "case")
    owners = [owner for _, owner in found]
    assert owners == ["pair"] * 5 + ["top"]


def test_kit_devices_from_model_files(tmp_path):
    (tmp_path / "a.lib").write_text(
        ".subckt with_switch d g s b\n.param mm_ok=1\nR1 d s 1k\n.ends\n"
        ".subckt without_switch d s\nR1 d s 1k\n.ends without_switch\n")
    assert budget.kit_devices(tmp_path) == {"with_switch"}
    with pytest.raises(budget.BudgetError):
        budget.kit_devices(tmp_path / "missing")
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(budget.BudgetError, match="no subcircuit"):
        budget.kit_devices(empty)


# ------------------------------------------------------------- entries

def tiny_project(root):
    (root / "signoff").mkdir()
    (root / "records" / "views").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches").mkdir()
    (root / "records" / "views" / "schematic.toml").write_text(
        'include = "signoff/limits.toml"\n'
        '[[cell]]\nname = "pair"\nschematic = "spice/pair.sp"\n'
        '[[cell]]\nname = "load"\nschematic = "spice/load.sp"\n'
        '[[spec]]\nname = "own"\nfigure = "offset.offset_k100_mv"\n'
        'samples = 30\n')
    (root / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "sigma"\nfigure = "offset.offset_mv"\nsamples = 30\n'
        '[[spec]]\nname = "other"\nfigure = "fc.fc_k50_hz"\nsamples = 5\n')
    (root / "spice" / "load.sp").write_text(
        "* ---\n* load.sp   mirror load\n* ---\n"
        ".subckt load a b\nXM1 a a b b sg13_hv_pmos w=1u l=1u\n.ends load\n")
    (root / "spice" / "pair.sp").write_text(
        "* ---\n* pair.sp   input pair\n* ---\n"
        ".subckt pair a b\nXM1 a a b b sg13_hv_nmos w=1u l=1u\n.ends pair\n")
    (root / "spice" / "top.sp").write_text(
        ".subckt top a b\nXp a b pair\nXl a b load\nXR a b 0 rhigh w=1u l=9u\n"
        ".ends top\n")
    (root / "spice" / "wires.sp").write_text(
        ".subckt wires a b\nR1 a b 1\n.ends wires\n")
    (root / "benches" / "offset.sp").write_text(
        "Xmain title line\nXt a 0 top\n.control\nmeas tran x find v(a) at=1m\n.endc\n")


def test_entries_found_from_the_files(tmp_path):
    tiny_project(tmp_path)
    project = budget.Project.read(tmp_path, KIT)
    assert sorted(project.devices) == ["spice/load.sp", "spice/pair.sp",
                                       "spice/top.sp"]
    plan = budget.entries(project)
    assert [entry.name for entry in plan] == ["all", "pair", "load", "top",
                                              "none"]
    assert plan[1].about == "input pair"
    assert plan[0].keep == frozenset(project.devices)
    assert plan[-1].keep == frozenset()


def test_entry_copy_switches_other_files(tmp_path):
    tiny_project(tmp_path)
    (tmp_path / "measure").mkdir()
    project = budget.Project.read(tmp_path, KIT)
    entry = budget.entries(project)[1]
    copy = tmp_path / "copy"
    budget.prepare(project, entry, copy)
    assert "mm_ok" not in (copy / "spice" / "pair.sp").read_text()
    assert "l=1u mm_ok=0\n" in (copy / "spice" / "load.sp").read_text()
    assert "l=9u mm_ok=0\n" in (copy / "spice" / "top.sp").read_text()
    assert "mm_ok" not in (tmp_path / "spice" / "load.sp").read_text()


# ------------------------------------------------------------- tables

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output offset sigma at k = 50 | at most 20 | 10.9 | mV | tt | -21.4 | 25.2 | met |
"""
VALUES = "row,where,value,unit,netlist\noffset_sigma,tt,10.9,mV,schematic\n"


PRINTED = "offset tt mismatch: offset_mv=-21.4..25.2(sigma 10.9)\n"


def spec_folder(root, table=TABLE, values=VALUES):
    spec = root / "spec"
    spec.mkdir()
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    (root / "sim.log").write_text(PRINTED)
    return spec


def test_tables_copied_as_signoff_wrote_them(tmp_path):
    spec = spec_folder(tmp_path)
    tables = tmp_path / "doc" / "tables"
    assert budget.collect(spec, tmp_path / "sim.log", tables, "ota") == (TABLE, PRINTED)
    assert (tables / "ota.table.md").read_text() == TABLE
    assert (tables / "ota.values.csv").read_text() == VALUES
    assert (tables / "ota.log").read_text() == PRINTED


@pytest.mark.parametrize("table, values", [
    (None, VALUES), (TABLE, None), ("\n".join(TABLE.splitlines()[:2]) + "\n", VALUES),
    ("", VALUES)])
def test_missing_or_empty_table_fails(tmp_path, table, values):
    spec = spec_folder(tmp_path, table, values)
    with pytest.raises(budget.BudgetError):
        budget.collect(spec, tmp_path / "sim.log", tmp_path / "tables", "ota")


def test_missing_output_fails(tmp_path):
    spec = spec_folder(tmp_path)
    with pytest.raises(budget.BudgetError, match="none.log not found"):
        budget.collect(spec, tmp_path / "none.log", tmp_path / "tables", "ota")


def test_record_holds_each_table_whole(tmp_path):
    tiny_project(tmp_path)
    project = budget.Project.read(tmp_path, KIT)
    plan = budget.entries(project)
    other = TABLE.replace("10.9", "4.2")
    text = budget.document([(plan[0], TABLE, PRINTED), (plan[1], other, "")],
                           "B9", "make offset-budget", "abc1234", True,
                           Path("doc/offset_budget"))
    assert TABLE in text and other in text
    assert "```\n" + PRINTED + "```\n" in text
    assert "commit abc1234, with changes not yet committed" in text
    assert "### 3.2 pair" in text
    assert "| pair | input pair | spice/pair.sp |" in text
    assert "| all | every block | every file |" in text

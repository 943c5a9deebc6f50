# ----------------------------------------------------------------------------
# tests/test_offset_budget.py   mismatch switch, seed logs and summary checks
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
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


# ------------------------------------------------------------- seed logs

NAMES = (budget.K50, budget.K100)


def test_captured_seed_log():
    # ngspice 45 log of one seed, both codes settled
    text = (CASES / "offset_run.log").read_text()
    figures = budget.figures_of_log(text, NAMES, "case")
    assert figures == {budget.K50: pytest.approx(123.9348),
                       budget.K100: pytest.approx(756.1368)}


def test_unsettled_code_has_no_figure():
    text = (CASES / "offset_run.log").read_text().replace(
        "offset_k100_mv = 7.5613680000e+02",
        "k = 100 operating point not settled, drift 0.003 V")
    figures = budget.figures_of_log(text, NAMES, "case")
    assert budget.K100 not in figures
    assert figures[budget.K50] == pytest.approx(123.9348)


def test_repeated_or_garbled_figure_fails():
    text = (CASES / "offset_run.log").read_text()
    with pytest.raises(budget.BudgetError, match="twice"):
        budget.figures_of_log(text + "offset_mv = 1.0\n", NAMES, "case")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.figures_of_log("offset_mv = 1.0.2\n", NAMES, "case")
    with pytest.raises(budget.BudgetError):
        budget.figures_of_log("offset_mv = nan\n", NAMES, "case")


def seed_folders(tmp_path, values):
    for seed, (k50, k100) in enumerate(values, start=1):
        folder = tmp_path / f"tt_sample_{seed}"
        folder.mkdir()
        (folder / "run.sp").write_text(f"* run\n.option seed={seed} reltol=1e-4\n")
        lines = []
        if k50 is not None:
            lines.append(f"offset_mv = {k50:.10e}")
        if k100 is not None:
            lines.append(f"offset_k100_mv = {k100:.10e}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_sample_folders_by_seed(tmp_path):
    seed_folders(tmp_path, [(1.0, 2.0), (-3.0, None), (5.0, 900.0)])
    figures = budget.sample_figures(tmp_path, 3, NAMES)
    assert figures[2] == {budget.K50: -3.0}
    assert figures[3][budget.K100] == 900.0
    with pytest.raises(budget.BudgetError, match="expected 1 to 4"):
        budget.sample_figures(tmp_path, 4, NAMES)


def test_wrong_seed_in_deck_fails(tmp_path):
    seed_folders(tmp_path, [(1.0, 2.0), (3.0, 4.0)])
    (tmp_path / "tt_sample_2" / "run.sp").write_text(".option seed=1\n")
    with pytest.raises(budget.BudgetError, match="seed 2"):
        budget.sample_figures(tmp_path, 2, NAMES)


# ------------------------------------------------------------- summary line

def test_captured_summary_single_values():
    text = (CASES / "signoff_sim_offset_mismatch.txt").read_text()
    printed = budget.summary(text, NAMES)
    assert printed == {budget.K50: ("1.0402", "1.0402", None),
                       budget.K100: ("2.0578", "2.0578", None)}


def test_summary_range_and_sigma():
    text = ("offset tt mismatch: offset_mv=-42.106..123.93(sigma 34.535), "
            "offset_k100_mv=-604.14..843.03(sigma 301.66)\n")
    printed = budget.summary(text, NAMES)
    assert printed[budget.K50] == ("-42.106", "123.93", "34.535")
    assert printed[budget.K100] == ("-604.14", "843.03", "301.66")


def test_summary_missing_fails():
    with pytest.raises(budget.BudgetError, match="mismatch:"):
        budget.summary("offset tt: offset_mv=1.0\n", NAMES)


def figures_of(values):
    return {seed: {budget.K50: value} for seed, value in
            enumerate(values, start=1)}


VALUES = [-42.10573, 15.35099, 123.9348, 7.404117]


def test_summary_agrees_with_seed_logs():
    # ranges to 5 significant digits, sigma to 3, as signoff prints them
    sigma = f"{np.std(VALUES, ddof=1):.3g}"
    printed = {budget.K50: ("-42.106", "123.93", sigma)}
    budget.check_summary(printed, figures_of(VALUES), "case")


def test_run_line_agrees():
    # ends of a 30-seed k = 100 line, made-up seeds between
    values = [-45.82038, 30.08594, 12.5, -3.25, 7.0]
    sigma = f"{np.std(values, ddof=1):.3g}"
    budget.check_summary({budget.K100: ("-45.82", "30.086", sigma)},
                         {n: {budget.K100: v} for n, v in enumerate(values)},
                         "case")


def test_summary_disagreeing_fails():
    sigma = float(np.std(VALUES, ddof=1))
    with pytest.raises(budget.BudgetError, match="spans"):
        budget.check_summary({budget.K50: ("-42.106", "15.351", f"{sigma:.3g}")},
                             figures_of(VALUES), "case")
    with pytest.raises(budget.BudgetError, match="spans"):
        budget.check_summary({budget.K50: ("42.106", "123.93", f"{sigma:.3g}")},
                             figures_of(VALUES), "case")
    with pytest.raises(budget.BudgetError, match="sigma"):
        budget.check_summary({budget.K50: ("-42.106", "123.93", f"{2 * sigma:.3g}")},
                             figures_of(VALUES), "case")
    with pytest.raises(budget.BudgetError, match="sigma"):
        budget.check_summary({budget.K50: ("-42.106", "123.93", f"{sigma + 0.1:.4g}")},
                             figures_of(VALUES), "case")
    with pytest.raises(budget.BudgetError, match="no offset_mv"):
        budget.check_summary({}, figures_of(VALUES), "case")
    with pytest.raises(budget.BudgetError, match="no seed log"):
        budget.check_summary({budget.K50: ("1.0", "1.0", None)},
                             {1: {}}, "case")


# ------------------------------------------------------------- table

def result(name, values50, values100):
    figures = {}
    for seed, (k50, k100) in enumerate(zip(values50, values100), start=1):
        figures[seed] = {key: value for key, value in
                         ((budget.K50, k50), (budget.K100, k100))
                         if value is not None}
    return budget.Result(budget.Entry(name, name, frozenset()), figures, 1.0)


def test_table_counts_railed_and_missing_seeds():
    rows = budget.table([
        result("all", [10.0, -10.0, 30.0], [600.0, None, -20.0]),
        result("ota", [6.0, -6.0, None], [10.0, -501.0, 30.0]),
    ]).splitlines()
    assert rows[2].startswith("| all | all | 20.00 | 100% | 10.00 | none | ")
    assert "| \u221220.00 to 600.00 | 2 (railed 1, no figure 2) |" in rows[2]
    assert rows[3].startswith("| ota | ota | 8.49 | 18% | 0.00 | 3 | ")
    assert rows[3].endswith("| \u2212501.00 to 30.00 | 1 (railed 2) |")


def test_entry_without_figures_shows_no_figure():
    rows = budget.table([result("all", [None, None], [None, None])])
    assert "| all | all | no figure | no figure | no figure | 1, 2 | " \
           "no figure | 2 (no figure 1, 2) |" in rows


def test_summary_garbled_item_is_no_figure():
    text = "offset tt mismatch: offset_mv=12.3mV, offset_k100_mv=4.5\n"
    printed = budget.summary(text, NAMES)
    assert budget.K50 not in printed
    assert printed[budget.K100] == ("4.5", "4.5", None)


def test_superposition_of_the_same_draws():
    generator = np.random.default_rng(3)
    ota, cccii = generator.normal(0, 5, 30), generator.normal(0, 7, 30)
    base = [1.9] * 30
    entries = [result(name, list(values + 1.9), [None] * 30) for name, values
               in (("all", ota + cccii), ("ota", ota), ("cccii", cccii))]
    none = result("none", base, [None] * 30)
    r = budget.superposition(entries[0], entries[1:], none)
    assert r == pytest.approx(1.0)
    shuffled = result("cccii", list(generator.permutation(cccii) + 1.9),
                      [None] * 30)
    other = result("ota", list(generator.permutation(ota) + 1.9), [None] * 30)
    assert abs(budget.superposition(entries[0], [other, shuffled], none)) < 0.6


# ------------------------------------------------------------- entries

def tiny_project(root):
    (root / "signoff" / "views").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches").mkdir()
    (root / "signoff" / "views" / "schematic.toml").write_text(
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
    assert budget.seed_count(tmp_path) == 30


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


def test_unequal_sample_counts_fail(tmp_path):
    tiny_project(tmp_path)
    limits = tmp_path / "signoff" / "limits.toml"
    limits.write_text(limits.read_text().replace("samples = 30", "samples = 20"))
    with pytest.raises(budget.BudgetError, match="sample counts"):
        budget.seed_count(tmp_path)

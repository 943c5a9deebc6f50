# ----------------------------------------------------------------------------
# test_run_flow.py   flow figures from canned timing and route output
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = next(parent / "flow/run_flow.py"
              for parent in Path(__file__).resolve().parents
              if (parent / "flow/run_flow.py").is_file())
SPEC = importlib.util.spec_from_file_location("run_flow", SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

# slow worse in setup, fast worse in hold; groups in both orders
TIMING = """\
(openroad -exit -no_init timing.tcl)
slack slow setup 78.1747 k_clamped/D setup
slack slow setup 12.5000 hold_count[2]/RESET_B recovery
slack slow hold 0.6579 hold_done/RESET_B removal
slack slow hold 0.2758 ready_sync/D hold
slack fast setup 79.2488 k_clamped/D setup
slack fast setup 79.4782 hold_count[2]/RESET_B recovery
slack fast hold -0.0420 ready_sync/D hold
slack fast hold 0.2747 hold_done/RESET_B removal
"""


def figure_map(lines):
    return dict(line.split(" = ") for line in lines)


# ------------------------------------------------------------- slacks

def test_worst_group_per_corner():
    slacks = flow.parse_slacks(TIMING)
    assert slacks[("slow", "setup")] == 12.5
    assert slacks[("slow", "hold")] == 0.2758
    assert slacks[("fast", "setup")] == 79.2488
    assert slacks[("fast", "hold")] == -0.042


def test_worst_corner_and_sign():
    values = figure_map(flow.figures(flow.parse_slacks(TIMING), 0))
    assert values["setup_slack_ns"] == "12.5000"
    assert values["hold_slack_ns"] == "-0.0420"
    assert values["setup_slack_fast_ns"] == "79.2488"
    assert values["hold_slack_slow_ns"] == "0.2758"
    assert values["route_violations"] == "0"


def test_worst_corner_other_order():
    swapped = (TIMING.replace("slow", "@").replace("fast", "slow")
               .replace("@", "fast"))
    values = figure_map(flow.figures(flow.parse_slacks(swapped), 3))
    assert values["setup_slack_ns"] == "12.5000"
    assert values["hold_slack_ns"] == "-0.0420"
    assert values["hold_slack_fast_ns"] == "0.2758"
    assert values["route_violations"] == "3"


def test_three_lines_first():
    lines = flow.figures(flow.parse_slacks(TIMING), 0)
    assert [line.split(" = ")[0] for line in lines[:3]] == [
        "setup_slack_ns", "hold_slack_ns", "route_violations"]


@pytest.mark.parametrize("dropped", ["slack fast hold", "slack slow setup"])
def test_missing_check_fails(dropped):
    text = "\n".join(line for line in TIMING.splitlines()
                     if not line.startswith(dropped))
    with pytest.raises(flow.FlowError, match="no (setup|hold) path"):
        flow.parse_slacks(text)


@pytest.mark.parametrize("value", ["INF", "nan", "0.12ns", "-"])
def test_garbled_slack_fails(value):
    text = TIMING.replace("0.2758", value)
    with pytest.raises(flow.FlowError, match="reads"):
        flow.parse_slacks(text)


def test_unknown_corner_fails():
    with pytest.raises(flow.FlowError, match="unknown corner"):
        flow.parse_slacks(TIMING + "slack typ setup 50.0 k[0] output setup\n")


def test_timing_error_gives_nothing():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("timing error: no such file 6_final.spef\n")


# ------------------------------------------------------------- route

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 22.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0198] Complete detail routing.
"""


def test_last_log_line_counts():
    assert flow.violations_from_log(ROUTE_LOG) == 4
    rising = ROUTE_LOG.replace("= 4.", "= 0.").replace("= 22.", "= 7.")
    assert flow.violations_from_log(rising) == 0


def test_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="Number of violations"):
        flow.violations_from_log("[INFO DRT-0194] Start detail routing.\n")


def test_json_count():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 22,
                       "detailedroute__route__drc_errors": 2})
    assert flow.violations_from_json(text) == 2


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__wirelength": 2421}',
    '{"detailedroute__route__drc_errors": "N/A"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": ',
])
def test_bad_json_fails(text):
    with pytest.raises(flow.FlowError):
        flow.violations_from_json(text)


def test_sources_agree(tmp_path):
    log = tmp_path / "5_2_route.log"
    metrics = tmp_path / "5_2_route.json"
    log.write_text(ROUTE_LOG)
    metrics.write_text('{"detailedroute__route__drc_errors": 4}')
    assert flow.route_violations(metrics, log) == 4
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError, match="metrics give 0"):
        flow.route_violations(metrics, log)


def test_one_source_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    metrics = tmp_path / "5_2_route.json"
    log.write_text(ROUTE_LOG)
    with pytest.raises(flow.FlowError, match="5_2_route.json missing"):
        flow.route_violations(metrics, log)
    log.unlink()
    metrics.write_text('{"detailedroute__route__drc_errors": 3}')
    with pytest.raises(flow.FlowError, match="5_2_route.log missing"):
        flow.route_violations(metrics, log)


@pytest.mark.parametrize("json_text, log_text", [
    ('{"detailedroute__route__drc_errors": ', ROUTE_LOG),
    ('{"detailedroute__route__drc_errors": 4}',
     "[INFO DRT-0194] Start detail routing.\n"),
])
def test_unreadable_source_fails(tmp_path, json_text, log_text):
    log = tmp_path / "5_2_route.log"
    metrics = tmp_path / "5_2_route.json"
    log.write_text(log_text)
    metrics.write_text(json_text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, log)


def test_no_source_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "a.json", tmp_path / "a.log")


# ------------------------------------------------------------- derates

SDC = """\
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_derates_kept():
    flow.check_derates(SDC)


@pytest.mark.parametrize("old, new", [
    ("-early 0.9500", "-early 0.9000"),
    ("-late 1.0500", "-late 1.0000"),
    ("set_timing_derate -late 1.0500\n", ""),
])
def test_derate_lost_fails(old, new):
    with pytest.raises(flow.FlowError, match="set_timing_derate"):
        flow.check_derates(SDC.replace(old, new))


# ------------------------------------------------------------- output load

SHIFTER = """\
.subckt inverter in out vdd vss
XMN0 out in vss vss sg13_hv_nmos w=50u l=1u
.ends inverter
.subckt level_shifter in out vddc vdd vss
XMN0  inb  in   vss  vss  sg13_hv_nmos w=1u   l=0.5u
XMP0  inb  in   vddc vddc
+     sg13_hv_pmos w=2u l=0.5u
XMN2  b    inb  vss  vss  sg13_hv_nmos w=8u   l=4u
XCB   b    vss  cap_cmim w=3u l=3u
.ends level_shifter
"""


# 0.5 um2 of nmos at 4.65 fF/um2, 1 um2 of pmos at 4.97 fF/um2 and 10 fF of
# route, the inverter and the inb gate left out
SHIFTER_LOAD_FF = 17.295


def test_load_from_input_gates():
    assert flow.shifter_load_ff(SHIFTER) == pytest.approx(SHIFTER_LOAD_FF)


@pytest.mark.parametrize("nmos, pmos", [
    ("w=1e-6   l=0.5e-6", "w=2e-6 l=5e-7"),
    ("w=1000n  l=500n", "w=2U l=0.5U"),
    ("w=1.0u   l=.5u", "w=2E-6 l=500N"),
])
def test_load_in_any_spice_notation(nmos, pmos):
    text = (SHIFTER.replace("w=1u   l=0.5u", nmos)
            .replace("w=2u l=0.5u", pmos))
    assert text != SHIFTER
    assert flow.shifter_load_ff(text) == pytest.approx(SHIFTER_LOAD_FF)


@pytest.mark.parametrize("size", ["w={wn}", "w=1um", "w=1x", "w=u"])
def test_unreadable_size_fails(size):
    with pytest.raises(flow.FlowError, match="no readable w and l"):
        flow.shifter_load_ff(SHIFTER.replace("w=1u ", size + " ", 1))


def test_load_without_shifter_fails():
    with pytest.raises(flow.FlowError):
        flow.shifter_load_ff(SHIFTER.replace("level_shifter", "other"))


def test_load_without_input_gate_fails():
    with pytest.raises(flow.FlowError):
        flow.shifter_load_ff(SHIFTER.replace(" in ", " a ")
                             .replace("level_shifter a", "level_shifter in"))

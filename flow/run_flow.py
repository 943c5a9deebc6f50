#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py   OpenROAD flow of demkap_ctrl and its timing figures
# ----------------------------------------------------------------------------
"""Run the stock ORFS flow of demkap_ctrl and print its sign-off figures.

Started from the project's root. The ORFS Makefile runs from synthesis
through finish with flow/config.mk, working in build/flow/, so that nothing
is written under $FLOW_HOME. The routed block is then timed afresh in one
openroad session: 6_final.odb, its SDC and its SPEF at each Liberty corner
of config.mk. The flow's JSON metrics give the worst over both corners only,
so each corner is read by find_timing_paths -corner.

Printed figures, one "name = number" line each:
    setup_slack_ns, hold_slack_ns    worst over the slow and fast corners
    route_violations                 left after detailed routing
    setup_slack_CORNER_ns, hold_slack_CORNER_ns

Hold covers removal and setup covers recovery, so the asynchronous reset
is in both. Any failed stage, missing file or unread figure prints nothing
and exits with 1.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "demkap_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
ROUTE_KEY = "detailedroute__route__drc_errors"

# output load: one level shifter input and its route
# 3.9 eps0 over toxo in the kit's sg13g2_moshv_parm.lib, 7.4256 nm for the
# hv nmos and 6.945 nm for the hv pmos. Overlap is left out, the route
# covers it.
GATE_FF_PER_UM2 = {"sg13_hv_nmos": 4.65, "sg13_hv_pmos": 4.97}
ROUTE_FF = 10.0
SHIFTER = "level_shifter"

# SPICE scale suffixes, case-insensitive, m is milli
SPICE_SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
                "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}

# One line per corner and check. Recovery counts as setup, removal as hold.
TIMING_TCL = """\
# timing of the routed block at each Liberty corner, written by run_flow.py
if {[catch {
  define_corners {*}$::env(CORNERS)
  foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
      read_liberty -corner $corner $lib
    }
  }
  read_db $::env(RESULTS_DIR)/6_final.odb
  read_sdc $::env(RESULTS_DIR)/6_final.sdc
  foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
  }
  set_propagated_clock [all_clocks]
  foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
      set ends [find_timing_paths -corner $corner -path_delay $delay \\
                  -group_path_count 1 -sort_by_slack]
      foreach end $ends {
        puts "slack $corner $check [sta::format_time [$end slack] 4]\\
              [get_full_name [$end pin]] [$end check_role]"
      }
    }
  }
} message]} {
  puts "timing error: $message"
  exit 1
}
"""


class FlowError(Exception):
    """A stage, file or figure that yields no result."""


# ------------------------------------------------------------- parsing

def parse_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns per corner from the timing log.

    Each 'slack CORNER CHECK VALUE ...' line is one path group's worst
    path. A corner and check without a line, or a value that is not a
    finite number, fails.
    """
    pattern = re.compile(r"^slack\s+(\S+)\s+(setup|hold)\s+(\S+)", re.M)
    worst = {}
    for corner, check, value in pattern.findall(text):
        if corner not in corners:
            raise FlowError(f"timing names an unknown corner {corner}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} reads '{value}'")
        if not math.isfinite(slack):
            raise FlowError(f"{check} slack at {corner} reads '{value}'")
        key = (corner, check)
        worst[key] = min(slack, worst.get(key, slack))
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in worst:
                raise FlowError(f"no {check} path timed at {corner}")
    return worst


def violations_from_json(text):
    """Route violation count from the route stage's JSON metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}")
    if ROUTE_KEY not in metrics:
        raise FlowError(f"route metrics lack {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_KEY} reads '{value}'")
    return value


def violations_from_log(text):
    """Route violation count from the last 'Number of violations' line."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("route log has no 'Number of violations' line")
    return int(counts[-1])


def route_violations(json_path, log_path):
    """Violation count from the metrics and the log, which must agree.

    Both files must be present and readable, so that a route stage that
    stopped early never passes on the one file it left.
    """
    metrics = violations_from_json(read_text(json_path))
    log = violations_from_log(read_text(log_path))
    if metrics != log:
        raise FlowError(f"route metrics give {metrics} violations"
                        f" and the log {log}")
    return metrics


def check_derates(text):
    """The SDC as the flow wrote it keeps the 5% early and late derates."""
    for kind, factor in DERATES.items():
        found = re.findall(
            rf"^\s*set_timing_derate\s+-{kind}\s+([0-9.]+)\s*$", text, re.M)
        if not found or not math.isclose(float(found[-1]), factor):
            raise FlowError(f"final SDC lacks set_timing_derate -{kind}"
                            f" {factor}")


def spice_um(text):
    """A SPICE length such as 0.5u, 500n or 5e-7, in um.

    Only a number and one scale suffix are read. A parameter expression or
    any other letter fails rather than being ignored as ngspice would.
    """
    match = re.fullmatch(
        r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?",
        text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    number, scale = match.groups()
    return float(number) * SPICE_SCALES[scale or ""] * 1e6


def shifter_load_ff(netlist):
    """Load in fF of one level shifter input, from its gates in a netlist.

    Sums W x L times the oxide capacitance of every hv MOS in the
    level_shifter subcircuit whose gate is the subcircuit's first port.
    A missing subcircuit or gate, or a size that is no SPICE number, fails.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    port = None
    load = 0.0
    gates = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 2:
            inside = words[1] == SHIFTER
            port = words[2] if inside else None
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith(("X", "M")):
            continue
        if len(words) < 6 or words[5] not in GATE_FF_PER_UM2:
            continue
        if words[2] != port:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = spice_um(sizes["w"])
            length = spice_um(sizes["l"])
        except (KeyError, ValueError):
            raise FlowError(f"{SHIFTER} gate {words[0]} has no readable"
                            " w and l")
        load += width * length * GATE_FF_PER_UM2[words[5]]
        gates += 1
    if gates == 0:
        raise FlowError(f"no {SHIFTER} gate on its input in the netlist")
    return load + ROUTE_FF


def figures(slacks, violations, corners=CORNERS):
    """Figure lines, worst over the corners first."""
    lines = []
    for check in ("setup", "hold"):
        worst = min(slacks[(corner, check)] for corner in corners)
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    lines.append(f"route_violations = {violations}")
    for corner in corners:
        for check in ("setup", "hold"):
            lines.append(f"{check}_slack_{corner}_ns ="
                         f" {slacks[(corner, check)]:.4f}")
    return lines


# ------------------------------------------------------------- running

def read_text(path):
    """A file's text, or a FlowError naming it."""
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path.read_text(errors="replace")


def run_make(flow_home, arguments, work, log_path):
    """One ORFS make call in the work folder, its output to a log."""
    command = ["make", "-f", str(flow_home / "Makefile")] + arguments
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make {arguments[-1]} exited {result.returncode},"
                        f" see {log_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args()

    root = Path(args.root).resolve()
    config = root / "flow" / "config.mk"
    run_folder = os.environ.get("SIGNOFF_DIR")
    work = Path(run_folder) / "flow" if run_folder else root / "build" / "flow"
    netlist = Path(os.environ.get("SIGNOFF_NETLIST")
                   or root / "spice" / "level_shifter.sp")
    load_ff = shifter_load_ff(read_text(netlist))
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder")
    if not config.is_file():
        raise FlowError(f"{config} missing")

    # Fresh work folder, so that no result of an earlier run is read.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # NUM_CORES=1: the machine's cores are shared.
    common = [f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
              f"PROJECT_ROOT={root}", "NUM_CORES=1",
              f"OUTPUT_LOAD_PF={load_ff / 1000.0:.5f}"]
    run_make(flow_home, common + ["finish"], work, work / "flow.log")

    stem = f"{PLATFORM}/{DESIGN}/{VARIANT}"
    results = work / "results" / stem
    logs = work / "logs" / stem
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} missing")
    check_derates(read_text(results / "6_final.sdc"))
    violations = route_violations(logs / "5_2_route.json",
                                  logs / "5_2_route.log")

    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    run_make(flow_home, common + [f"RUN_SCRIPT={script}",
                                  "RUN_LOG_NAME_STEM=7_timing", "run"],
             work, work / "timing.log")
    slacks = parse_slacks(read_text(work / "timing.log"))

    print("\n".join(figures(slacks, violations)))
    print(f"output_load_ff = {load_ff:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"run_flow: {error}\n")
        sys.exit(1)

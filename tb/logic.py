# ----------------------------------------------------------------------------
# tb/logic.py   demkap_ctrl logic bench, reset test and co-simulation
# ----------------------------------------------------------------------------
"""The command bench 'logic', started from the project root.

It compiles rtl/demkap_ctrl.sv, the two Icarus benches under tb/ and the
filter model into the run folder, runs the reset test, the cycle bench and
the co-simulation tb/logic_cosim.sp there, judges the co-simulation's record
and prints

    failures = N
    unknown_outputs = M

N counts the failed checks of the cycle bench and of the co-simulation, M
the unknown output bits that the reset test sampled. Each check's line goes
to logic_checks.log in the run folder and to stderr. A missing tool, a
failed compile or run, an error line in a simulator log or a record that
cannot be read stops the bench with exit 1 and no figure.

The Icarus benches keep the module's default acquisition count of 4096
cycles. The co-simulation compiles the logic with COSIM_ACQUIRE_CYCLES, so
that each acquisition lasts 10 us of the analog run.

The co-simulation takes the kit's header and the level shifter's netlist
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Run outside the sign-off, it
writes its own header for the kit's typical corner, takes
spice/level_shifter.sp and loads the kit's compiled models itself.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.ngspice_data import read_tran  # noqa: E402

RTL = Path("rtl/demkap_ctrl.sv")
RESET_TEST = Path("tb/demkap_ctrl_reset_tb.sv")
CYCLE_BENCH = Path("tb/demkap_ctrl_tb.sv")
DECK = Path("tb/logic_cosim.sp")
MODEL = Path("model/demkap.va")
LEVEL_SHIFTER = Path("spice/level_shifter.sp")
TOOLS = ("iverilog", "vvp", "openvaf", "ngspice")
IVERILOG_FLAGS = ("-g2012", "-Wall")

US = 1e-6
PF = 1e-12

# typical corner for runs outside the sign-off
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OWN_HEADER = """* typical corner, written by tb/logic.py outside the sign-off
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.option reltol=1e-4
.temp 27
.param vdd=3.3
.param vddc=1.2
"""
OWN_SPICEINIT = """set num_threads=1
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
"""

# ---------------------------------------------------------------- deck facts
# These follow tb/logic_cosim.sp and rtl/demkap_ctrl.sv.
LOW = 0.3
HIGH = 0.7
PERIOD = 100e-9
FIRST_EDGE = 50e-9
HOLD_CYCLES = 512
COSIM_ACQUIRE_CYCLES = 100
ADC_DELAY = 1e-9
# d_cosim delay, then half of the dac_bridge edge
OUTPUT_PATH = 1.0 * US + 0.5 * US
STOP = 390 * US
CODE_PINS = ("k3", "k2", "k1", "k0")
SHIFTED_PINS = ("s3", "s2", "s1", "s0")

# stimulus schedule in us, as the deck's sources draw it
RESET_EDGES = ((3.0, "rise"), (215.0, "fall"), (217.0, "rise"),
               (380.0, "fall"))
READY_EDGES = ((5.0, "rise"), (100.0, "fall"), (105.0, "rise"),
               (125.0, "fall"), (130.0, "rise"), (190.0, "fall"),
               (192.0, "rise"))
LOADS = ((62.0, 0), (67.0, 1), (72.0, 11), (77.0, 15), (82.0, 2),
         (87.0, 10), (92.0, 7), (140.0, 8), (200.0, 15), (298.0, 8))
LOAD_WIDTH = 0.1
# acquire pulses one period wide, as the loads
ACQUIRE_STARTS = (280.0, 295.0, 300.0, 340.0)
# pd pulses as (start, width), the first inside one clock period
PD_PULSES = ((315.0, 0.03), (384.0, 5.0))
# inputs off the output ramp by VIN_PD inside the long pd pulse
VIN_PD = 10e-3
VIN_PD_WINDOW = (384.3, 388.7)
CODE_SETUP = 1.0
CODE_BEFORE_LOADS = 9

# ---------------------------------------------------------------- tolerances
EDGE_TOLERANCE = 10e-9
# under a fifth of a clock period, so that one cycle more or less fails
TIME_TOLERANCE = 20e-9
CEQ_TOLERANCE = 0.05
# pins settle 0.5 us after a code's expected crossing
SETTLE = 0.6 * US

MODEL_PARAMETERS = ("ax", "alpha", "cl", "beta2", "beta5", "beta10", "cd",
                    "gm_in", "gm_fb", "g_out", "g_par", "g_join", "g_leak")
ERROR_LINE = re.compile(r"error|reversal|abort|too small|fatal",
                        re.IGNORECASE)


class BenchError(Exception):
    """A tool, run or log that leaves the bench without figures."""


class CheckError(Exception):
    """A window or an edge that a check cannot read."""


# ---------------------------------------------------------------- tools

def run_tool(command, log, folder):
    """Run command in folder, keep its output in log, fail on exit."""
    with open(log, "w", encoding="utf-8") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{command[0]} exited {status}, see {log}")
    return log.read_text(encoding="utf-8", errors="replace")


def build(folder):
    """Compile the logic, both Icarus benches and the model."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")
    for path in (RTL, RESET_TEST, CYCLE_BENCH, DECK, MODEL, LEVEL_SHIFTER):
        if not path.is_file():
            raise BenchError(f"missing file: {path}")
    rtl = str(ROOT / RTL)
    run_tool(["iverilog", *IVERILOG_FLAGS,
              f"-Pdemkap_ctrl.ACQUIRE_CYCLES={COSIM_ACQUIRE_CYCLES}",
              "-s", "demkap_ctrl", "-o", "demkap_ctrl.vvp", rtl],
             folder / "iverilog_logic.log", folder)
    run_tool(["iverilog", *IVERILOG_FLAGS, "-s", "demkap_ctrl_reset_tb",
              "-o", "demkap_ctrl_reset_tb.vvp", str(ROOT / RESET_TEST), rtl],
             folder / "iverilog_reset_tb.log", folder)
    run_tool(["iverilog", *IVERILOG_FLAGS, "-s", "demkap_ctrl_tb",
              "-o", "demkap_ctrl_tb.vvp", str(ROOT / CYCLE_BENCH), rtl],
             folder / "iverilog_tb.log", folder)
    run_tool(["openvaf", str(ROOT / MODEL), "-o", "demkap.osdi"],
             folder / "openvaf.log", folder)


def one_figure(text, name, log):
    """Integer printed once as 'name = N' in a log."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{log}: {len(found)} lines '{name} = N', "
                         "expected 1")
    return int(found[0])


def reset_test(folder):
    """Unknown output bits that the reset test sampled."""
    log = folder / "reset_tb.log"
    text = run_tool(["vvp", "-n", "demkap_ctrl_reset_tb.vvp"], log, folder)
    return read_reset_test(text, log)


def read_reset_test(text, log):
    if "reset test done" not in text:
        raise BenchError(f"{log}: the reset test did not finish")
    if one_figure(text, "samples", log) == 0:
        raise BenchError(f"{log}: no sample taken")
    return one_figure(text, "unknown_outputs", log)


def cycle_bench(folder):
    """Check lines and failure count of the cycle bench."""
    log = folder / "tb.log"
    text = run_tool(["vvp", "-n", "demkap_ctrl_tb.vvp"], log, folder)
    return read_cycle_bench(text, log)


def read_cycle_bench(text, log):
    if "logic test done" not in text:
        raise BenchError(f"{log}: the cycle bench did not finish")
    lines = re.findall(r"^check (\S+) (pass|fail)\b(.*)$", text,
                       re.MULTILINE)
    if not lines:
        raise BenchError(f"{log}: no check line")
    failures = one_figure(text, "failures", log)
    failed = sum(1 for _, result, _ in lines if result == "fail")
    if failed != failures:
        raise BenchError(f"{log}: {failed} failed check lines but "
                         f"failures = {failures}")
    results = [(f"cycle {name}", result == "pass", detail.strip(" ()"))
               for name, result, detail in lines]
    return results


def setup(folder):
    """logic_setup.inc for the deck, from the sign-off or of its own."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be "
                         "set together")
    if not header:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise BenchError("outside the sign-off PDK_ROOT must be set")
        models = Path(kit) / KIT_MODELS
        osdi = Path(kit) / KIT_OSDI
        for path in (models / "cornerMOShv.lib", models / "cornerCAP.lib",
                     osdi / "psp103.osdi", osdi / "psp103_nqs.osdi"):
            if not path.is_file():
                raise BenchError(f"missing kit file: {path}")
        header = folder / "logic_header.spice"
        header.write_text(OWN_HEADER.format(models=models), encoding="ascii")
        (folder / ".spiceinit").write_text(OWN_SPICEINIT.format(osdi=osdi),
                                           encoding="ascii")
        netlist = ROOT / LEVEL_SHIFTER
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing file: {path}")
    (folder / "logic_setup.inc").write_text(
        f".include {header}\n.include {netlist}\n", encoding="ascii")


def cosimulate(folder):
    """Run the deck, and return its record and the model's parameters."""
    log = folder / "logic_cosim.log"
    data = folder / "logic_cosim.dat"
    if data.exists():
        data.unlink()
    setup(folder)
    text = run_tool(["ngspice", "-b", str(ROOT / DECK)], log, folder)
    return read_cosim(text, log, data)


def read_cosim(text, log, data):
    """Parameters from the log and the record, or BenchError."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"{log}: run void, '{line.strip()}'")
    parameters = {}
    for name in MODEL_PARAMETERS:
        found = re.findall(rf"^model_{name} = (\S+)\s*$", text,
                           re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: {len(found)} lines "
                             f"'model_{name} = value', expected 1")
        try:
            parameters[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{log}: model_{name} = {found[0]} "
                             "is no number") from None
    need = {name: "real" for name in
            ("vdd", "vddc", "rst_n", "ready", "load", "code3", "code2",
             "code1", "code0", "acquire", "pd", *CODE_PINS, "clamped",
             *SHIFTED_PINS, "v(inp)", "v(inn)", "v(outp)", "v(outn)",
             "i(voutp)", "i(voutn)")}
    try:
        time, vectors = read_tran(data, need, min_rows=200)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if abs(time[-1] - STOP) > 1e-9:
        raise BenchError(f"{data}: ends at {time[-1] / US:g} us, "
                         f"not {STOP / US:g} us")
    return Record(time, vectors, parameters), parameters


# ---------------------------------------------------------------- model

def per_code(code, at2, at5, at10):
    """Piecewise-linear value over codes 0, 2, 5 and 10, as in the model."""
    if code <= 2:
        return at2 * code / 2.0
    if code <= 5:
        return at2 + (at5 - at2) * (code - 2) / 3.0
    return at5 + (at10 - at5) * (code - 5) / 5.0


def multiplier_ceq(code, parameters):
    """ax alpha beta(code) C_L, the multiplier's C_eq at a code."""
    beta = per_code(code, parameters["beta2"], parameters["beta5"],
                    parameters["beta10"])
    return parameters["ax"] * parameters["alpha"] * beta * parameters["cl"]


def clamp(code):
    return min(max(code, 2), 10)


def first_edge_after(time):
    """First rising clock edge after an input reaches the logic."""
    count = math.floor((time + ADC_DELAY - FIRST_EDGE) / PERIOD) + 1
    return FIRST_EDGE + count * PERIOD


def second_edge_after(time):
    """Second rising clock edge after an input reaches the logic."""
    return first_edge_after(time) + PERIOD


# ---------------------------------------------------------------- record

class Record:
    """The co-simulation's vectors, read in windows and at edges."""

    def __init__(self, time, vectors, parameters):
        self.time = time
        self.v = vectors
        self.parameters = parameters
        self.supply = {}
        for name in ("vdd", "vddc"):
            supply = vectors[name]
            if not supply.min() > 0.99 * supply.max() > 0:
                raise BenchError(f"{name} from {supply.min():g} V to "
                                 f"{supply.max():g} V, not steady")
            self.supply[name] = float(supply.mean())
        self.vddc = self.supply["vddc"]
        self.vd = vectors["v(outp)"] - vectors["v(outn)"]
        self.vin = vectors["v(inp)"] - vectors["v(inn)"]
        # current into outp and out of outn, averaged
        self.current = (-vectors["i(voutp)"] + vectors["i(voutn)"]) / 2
        self.conductance = (parameters["gm_fb"] - parameters["gm_in"]
                            + parameters["g_out"] + parameters["g_par"])
        # in power-down, the join and half of each output's leak
        self.conductance_pd = (parameters["g_par"] + parameters["g_join"]
                               + parameters["g_leak"] / 2)

    def window(self, start, stop, least=3):
        keep = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(keep) < least:
            raise CheckError(f"fewer than {least} points from "
                             f"{start / US:.3f} us to {stop / US:.3f} us")
        return keep

    def level(self, name, start, stop):
        """0 or 1 held over the window, else CheckError."""
        values = self.v[name][self.window(start, stop)]
        supply = self.supply["vdd" if name in SHIFTED_PINS else "vddc"]
        if np.all(values < LOW * supply):
            return 0
        if np.all(values > HIGH * supply):
            return 1
        raise CheckError(f"{name} from {values.min():.3f} V to "
                         f"{values.max():.3f} V between {start / US:.2f} us "
                         f"and {stop / US:.2f} us, no steady bit")

    def code(self, start, stop, pins=CODE_PINS):
        value = 0
        for name in pins:
            value = 2 * value + self.level(name, start, stop)
        return value

    def ceq(self, start, stop, power_down=False):
        """Multiplier C_eq at each point of the window.

        The damper's C_d and the model's floating conductances are taken
        out with the parameters in force, those of power-down if asked.
        """
        keep = self.window(start, stop)
        slope = np.polyfit(self.time[keep], self.vd[keep], 1)[0]
        if not slope > 0:
            raise CheckError(f"ramp slope {slope:g} V/s is not positive")
        conductance = self.conductance_pd if power_down else self.conductance
        reading = (self.current[keep]
                   - conductance * self.vd[keep]) / slope
        return reading - self.parameters["cd"]

    def crossings(self, name, start, stop):
        """Times where a vector crosses half of vddc inside start..stop."""
        keep = self.window(start, stop, least=2)
        t = self.time[keep]
        x = self.v[name][keep] - self.vddc / 2
        result = []
        for i in np.nonzero(x[:-1] * x[1:] < 0)[0]:
            result.append(float(t[i] + x[i] / (x[i] - x[i + 1])
                                * (t[i + 1] - t[i])))
        for i in np.nonzero(x == 0)[0]:
            result.append(float(t[i]))
        return sorted(result)

    def first_change(self, names, start, stop):
        """Earliest crossing of half of vddc by any of the vectors."""
        found = [t for name in names
                 for t in self.crossings(name, start, stop)]
        if not found:
            raise CheckError(f"no edge of {', '.join(names)} between "
                             f"{start / US:.2f} us and {stop / US:.2f} us")
        return min(found)

    def edge(self, name, scheduled):
        """Crossing of an input at its scheduled time."""
        found = self.crossings(name, scheduled - 0.1 * US,
                               scheduled + 0.1 * US)
        near = [t for t in found if abs(t - scheduled) <= EDGE_TOLERANCE]
        if len(near) != 1:
            raise CheckError(f"{name} has {len(near)} edges within "
                             f"{EDGE_TOLERANCE * 1e9:g} ns of "
                             f"{scheduled / US:g} us")
        return near[0]


# ---------------------------------------------------------------- checks

class Check:
    """Named conditions, each with what was seen."""

    def __init__(self, name, record):
        self.name = name
        self.record = record
        self.notes = []
        self.ok = True

    def expect(self, condition, note):
        self.notes.append(note if condition else f"FAILED {note}")
        self.ok = self.ok and bool(condition)

    def fail(self, note):
        self.expect(False, note)

    def state(self, start, stop, code, clamped=None, power_down=False):
        """Code, C_eq and k_clamped unless None, steady over a window."""
        record = self.record
        span = f"{start / US:.2f} us to {stop / US:.2f} us"
        seen = record.code(start, stop)
        self.expect(seen == code, f"code {seen}, expected {code}, {span}")
        shifted = record.code(start, stop, SHIFTED_PINS)
        self.expect(shifted == code, f"shifted code {shifted}")
        if clamped is not None:
            flag = record.level("clamped", start, stop)
            self.expect(flag == clamped,
                        f"k_clamped {flag}, expected {clamped}, {span}")
        self.ceq(start, stop, code, power_down)

    def ceq(self, start, stop, code, power_down=False):
        parameters = self.record.parameters
        # no multiplier current in power-down
        expected = 0.0 if power_down else multiplier_ceq(code, parameters)
        scale = expected if expected else multiplier_ceq(5, parameters)
        tolerance = CEQ_TOLERANCE * scale
        values = self.record.ceq(start, stop, power_down)
        worst = values[np.argmax(np.abs(values - expected))]
        self.expect(abs(worst - expected) <= tolerance,
                    f"C_eq {values.min() / PF:.1f} pF to "
                    f"{values.max() / PF:.1f} pF, expected "
                    f"{expected / PF:.1f} pF +- {tolerance / PF:.1f} pF")

    def change_at(self, names, start, stop, expected, label):
        seen = self.record.first_change(names, start, stop)
        self.expect(abs(seen - expected) <= TIME_TOLERANCE,
                    f"{label} at {seen / US:.3f} us, expected "
                    f"{expected / US:.3f} us +- "
                    f"{TIME_TOLERANCE * 1e9:g} ns")
        return seen

    def result(self):
        return (f"cosim {self.name}", self.ok, "; ".join(self.notes))


def run_check(name, record, body):
    """One check; a window it cannot read fails it."""
    check = Check(name, record)
    try:
        body(check)
    except CheckError as error:
        check.fail(str(error))
    return check.result()


def code_at(record, time):
    """k_code at one instant, each bit a clear level."""
    value = 0
    for bit in ("code3", "code2", "code1", "code0"):
        level = float(np.interp(time, record.time, record.v[bit]))
        if LOW * record.vddc <= level <= HIGH * record.vddc:
            raise CheckError(f"{bit} at {level:.3f} V at {time / US:g} us")
        value = 2 * value + int(level > HIGH * record.vddc)
    return value


def stimulus(check):
    """The deck's sources against the schedule above."""
    record = check.record
    for name, edges in (("rst_n", RESET_EDGES), ("ready", READY_EDGES)):
        count = len(record.crossings(name, 0.0, STOP))
        check.expect(count == len(edges),
                     f"{name} has {count} edges, schedule {len(edges)}")
        for scheduled, _ in edges:
            record.edge(name, scheduled * US)
    count = len(record.crossings("load", 0.0, STOP))
    check.expect(count == 2 * len(LOADS),
                 f"k_load has {count} edges, schedule {2 * len(LOADS)}")
    for start, code in LOADS:
        record.edge("load", start * US)
        record.edge("load", (start + LOAD_WIDTH) * US)
        seen = code_at(record, (start + LOAD_WIDTH / 2) * US)
        check.expect(seen == code,
                     f"k_code {seen} at the load at {start:g} us, "
                     f"schedule {code}")
    seen = code_at(record, (LOADS[0][0] - CODE_SETUP) * US)
    check.expect(seen == CODE_BEFORE_LOADS,
                 f"k_code {seen} before the loads, "
                 f"schedule {CODE_BEFORE_LOADS}")
    count = len(record.crossings("acquire", 0.0, STOP))
    check.expect(count == 2 * len(ACQUIRE_STARTS),
                 f"acquire has {count} edges, "
                 f"schedule {2 * len(ACQUIRE_STARTS)}")
    for start in ACQUIRE_STARTS:
        record.edge("acquire", start * US)
        record.edge("acquire", (start + LOAD_WIDTH) * US)
    count = len(record.crossings("pd", 0.0, STOP))
    check.expect(count == 2 * len(PD_PULSES),
                 f"pd has {count} edges, schedule {2 * len(PD_PULSES)}")
    for start, width in PD_PULSES:
        record.edge("pd", start * US)
        record.edge("pd", (start + width) * US)


def hold_end(record, ready_rise_us):
    """Expected pin crossing at the end of a hold from a ready edge."""
    rise = record.edge("ready", ready_rise_us * US)
    return (second_edge_after(rise) + HOLD_CYCLES * PERIOD + OUTPUT_PATH)


def release_hold_end(record, release_us):
    """Expected pin crossing at the end of a hold from a reset release."""
    release = record.edge("rst_n", release_us * US)
    return (second_edge_after(release) + HOLD_CYCLES * PERIOD + OUTPUT_PATH)


def reset_state(check):
    check.state(2.0 * US, 3.0 * US, 0, 0)


def hold_length(check):
    record = check.record
    end = hold_end(record, 5.0)
    check.state(5.5 * US, end - SETTLE, 0, 0)
    check.change_at(CODE_PINS, 5.5 * US, 61.5 * US, end, "hold end")
    check.state(end + SETTLE, 61.5 * US, 5, 0)


def load_check(start, code):
    def body(check):
        check.state((start + 2.5) * US, (start + 4.5) * US, clamp(code),
                    int(code != clamp(code)))
    return body


def ready_fall(check):
    record = check.record
    fall = record.edge("ready", 100.0 * US)
    expected = second_edge_after(fall) + PERIOD + OUTPUT_PATH
    check.change_at(CODE_PINS, 97.0 * US, 105.0 * US, expected,
                    "code 0 after ready fell")
    check.state(expected + SETTLE, 105.5 * US, 0, 0)


def ready_fall_mid_hold(check):
    record = check.record
    first_end = hold_end(record, 105.0)
    end = hold_end(record, 130.0)
    check.expect(first_end < end - 10 * US,
                 f"a hold from the rise at 105 us would end at "
                 f"{first_end / US:.2f} us, inside the window of code 0")
    check.state(105.5 * US, end - SETTLE, 0, 0)
    check.change_at(CODE_PINS, 105.5 * US, 191.0 * US, end,
                    "hold end after the second rise")


def load_during_hold(check):
    record = check.record
    end = hold_end(record, 130.0)
    check.state(141.0 * US, end - SETTLE, 0, 0)
    check.state(end + SETTLE, 191.0 * US, 8, 0)


def reset_mid_hold(check):
    record = check.record
    first_end = hold_end(record, 192.0)
    end = release_hold_end(record, 217.0)
    check.expect(first_end < end - 10 * US,
                 f"the interrupted hold would end at "
                 f"{first_end / US:.2f} us, inside the window of code 0")
    # the clamped load inside the hold shows at once
    check.state(203.0 * US, 215.0 * US, 0, 1)
    reset = record.edge("rst_n", 215.0 * US)
    check.change_at(("clamped",), 203.0 * US, 217.0 * US,
                    reset + ADC_DELAY + OUTPUT_PATH, "k_clamped low")
    check.state(192.5 * US, end - SETTLE, 0)
    check.change_at(CODE_PINS, 192.5 * US, 279.9 * US, end,
                    "hold end after release")
    check.state(end + SETTLE, 279.9 * US, 5, 0)


def acquisition(check):
    record = check.record
    edge = first_edge_after(record.edge("acquire", 280.0 * US))
    start = edge + OUTPUT_PATH
    end = edge + COSIM_ACQUIRE_CYCLES * PERIOD + OUTPUT_PATH
    check.change_at(CODE_PINS, 279.9 * US, 284.0 * US, start,
                    "code 2 after acquire")
    check.state(start + SETTLE, end - SETTLE, 2, 0)
    check.change_at(CODE_PINS, start + SETTLE, 294.9 * US, end,
                    "stored code after acquisition")
    check.state(end + SETTLE, 294.9 * US, 5, 0)


def acquire_load_restart(check):
    record = check.record
    first = first_edge_after(record.edge("acquire", 295.0 * US))
    again = first_edge_after(record.edge("acquire", 300.0 * US))
    load = record.edge("load", 298.0 * US)
    start = first + OUTPUT_PATH
    end = again + COSIM_ACQUIRE_CYCLES * PERIOD + OUTPUT_PATH
    first_end = first + COSIM_ACQUIRE_CYCLES * PERIOD + OUTPUT_PATH
    check.expect(first < load < again < first_end - 2 * US,
                 "load and second pulse inside the first acquisition, "
                 f"which alone would end at {first_end / US:.2f} us")
    check.change_at(CODE_PINS, 294.9 * US, 299.0 * US, start,
                    "code 2 after acquire")
    check.state(start + SETTLE, end - SETTLE, 2, 0)
    check.change_at(CODE_PINS, start + SETTLE, 314.9 * US, end,
                    "loaded code after the restarted acquisition")
    check.state(end + SETTLE, 314.9 * US, 8, 0)


def pd_short_end(record):
    """Edge that ends the hold after the short pd pulse."""
    start, width = PD_PULSES[0]
    fall = record.edge("pd", (start + width) * US)
    return second_edge_after(fall) + HOLD_CYCLES * PERIOD


def pd_short_pulse(check):
    record = check.record
    start, width = PD_PULSES[0]
    rise = record.edge("pd", start * US)
    fall = record.edge("pd", (start + width) * US)
    check.expect(first_edge_after(rise) > fall + ADC_DELAY,
                 f"pd pulse of {(fall - rise) * 1e9:.1f} ns between two "
                 "clock edges")
    zero = rise + ADC_DELAY + OUTPUT_PATH
    end = pd_short_end(record) + OUTPUT_PATH
    check.change_at(CODE_PINS, 314.9 * US, 318.0 * US, zero,
                    "code 0 after the pd pulse")
    check.state(zero + SETTLE, end - SETTLE, 0, 0)
    check.change_at(CODE_PINS, zero + SETTLE, 371.0 * US, end,
                    "hold end after the pd pulse")


def acquire_in_hold(check):
    record = check.record
    request = record.edge("acquire", 340.0 * US)
    hold_end = pd_short_end(record)
    check.expect(320.0 * US < request < hold_end - 10 * US,
                 f"acquire at {request / US:.2f} us inside the hold that "
                 f"ends at {hold_end / US:.2f} us")
    start = hold_end + OUTPUT_PATH
    end = hold_end + COSIM_ACQUIRE_CYCLES * PERIOD + OUTPUT_PATH
    check.state(start + SETTLE, end - SETTLE, 2, 0)
    check.change_at(CODE_PINS, start + SETTLE, 379.9 * US, end,
                    "stored code after acquisition")
    check.state(end + SETTLE, 379.9 * US, 8, 0)


def reset_at_once(check):
    record = check.record
    reset = record.edge("rst_n", 380.0 * US)
    check.change_at(CODE_PINS, 379.9 * US, 383.9 * US,
                    reset + ADC_DELAY + OUTPUT_PATH, "code 0 after reset")
    check.state(382.1 * US, 383.9 * US, 0, 0)


def model_power_down(check):
    record = check.record
    start, width = PD_PULSES[1]
    record.edge("pd", start * US)
    record.edge("pd", (start + width) * US)
    inside = (VIN_PD_WINDOW[0] * US + SETTLE, VIN_PD_WINDOW[1] * US - SETTLE)
    keep = record.window(*inside)
    offset = record.vin[keep] - record.vd[keep]
    check.expect(np.all(np.abs(offset - VIN_PD) < 0.01 * VIN_PD),
                 f"input {offset.min() * 1e3:.2f} mV to "
                 f"{offset.max() * 1e3:.2f} mV off the output ramp, "
                 f"deck {VIN_PD * 1e3:g} mV")
    check.state(*inside, 0, 0, power_down=True)


LOAD_NAMES = {0: "clamp_low_code0", 1: "clamp_low_code1",
              11: "clamp_high_code11", 15: "clamp_high_code15",
              2: "no_clamp_code2", 10: "no_clamp_code10",
              7: "load_after_hold"}


def cosim_checks(record):
    results = [run_check("stimulus", record, stimulus),
               run_check("reset_state", record, reset_state),
               run_check("hold_length", record, hold_length)]
    for start, code in LOADS:
        if start < 100.0:
            results.append(run_check(LOAD_NAMES[code], record,
                                     load_check(start, code)))
    results += [run_check("ready_fall", record, ready_fall),
                run_check("ready_fall_mid_hold", record, ready_fall_mid_hold),
                run_check("load_during_hold", record, load_during_hold),
                run_check("reset_mid_hold", record, reset_mid_hold),
                run_check("acquisition", record, acquisition),
                run_check("acquire_load_restart", record,
                          acquire_load_restart),
                run_check("pd_short_pulse", record, pd_short_pulse),
                run_check("acquire_in_hold", record, acquire_in_hold),
                run_check("reset_at_once", record, reset_at_once),
                run_check("model_power_down", record, model_power_down)]
    return results


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(folder).resolve()
        if not folder.is_dir():
            raise BenchError(f"run folder {folder} is not a directory")
        build(folder)
        unknown = reset_test(folder)
        results = cycle_bench(folder)
        record, _ = cosimulate(folder)
        results += cosim_checks(record)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = sum(1 for _, ok, _ in results if not ok)
    lines = [f"{name:<30} {'pass' if ok else 'fail'}  {detail}"
             for name, ok, detail in results]
    lines.append(f"failed checks = {failures}")
    lines.append(f"unknown output bits in the reset test = {unknown}")
    (folder / "logic_checks.log").write_text("\n".join(lines) + "\n",
                                             encoding="utf-8")
    for line in lines:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

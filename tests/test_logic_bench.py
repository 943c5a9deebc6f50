# ----------------------------------------------------------------------------
# tests/test_logic_bench.py   logic bench checks on made-up co-simulation records
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.ngspice_data import write

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench",
                                              ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

US = 1e-6
VDD = 3.3
VDDC = 1.2
EDGE = 5e-9
PARAMETERS = {"ax": 0.8, "alpha": 2.0, "cl": 10e-12, "beta2": 10.0,
              "beta5": 25.0, "beta10": 50.0, "cd": 10e-12, "gm_in": 3.1e-6,
              "gm_fb": 3.3e-6, "g_out": 20e-9, "g_par": 5e-9,
              "g_join": 10e-6, "g_leak": 1e-9}


# ---------------------------------------------------------------- stimulus

def pwl(edges, start):
    """Breakpoints of a 0/1 input with 5 ns edges."""
    points = [(0.0, start)]
    level = start
    for time, value in edges:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    return points


def inputs():
    """The deck's sources, as tb/logic.py schedules them."""
    signals = {}
    signals["rst_n"] = pwl([(t * US, int(d == "rise"))
                            for t, d in logic.RESET_EDGES], 0)
    signals["ready"] = pwl([(t * US, int(d == "rise"))
                            for t, d in logic.READY_EDGES], 0)
    load = []
    for start, _ in logic.LOADS:
        load += [(start * US, 1), ((start + logic.LOAD_WIDTH) * US, 0)]
    signals["load"] = pwl(load, 0)
    acquire = []
    for start in logic.ACQUIRE_STARTS:
        acquire += [(start * US, 1), ((start + logic.LOAD_WIDTH) * US, 0)]
    signals["acquire"] = pwl(acquire, 0)
    pd = []
    for start, width in logic.PD_PULSES:
        pd += [(start * US, 1), ((start + width) * US, 0)]
    signals["pd"] = pwl(pd, 0)
    for bit in range(4):
        edges = [((start - logic.CODE_SETUP) * US, (code >> bit) & 1)
                 for start, code in logic.LOADS]
        signals[f"code{bit}"] = pwl(edges,
                                    (logic.CODE_BEFORE_LOADS >> bit) & 1)
    return signals




# ---------------------------------------------------------------- logic

SEQUENCE_CLEAR = {"meta": 0, "sync": 0, "count": 0, "done": 0, "k": 0,
                  "request": 0, "acquiring": 0, "acquire_count": 0}


def reference_logic(signals, code_max=10, hold_cycles=512, async_reset=True,
                    reset_code=5, acquire_cycles=logic.COSIM_ACQUIRE_CYCLES,
                    acquire_restarts=True, load_ends_acquisition=False,
                    keep_request=True, async_pd=True, pd_restarts=True):
    """Output changes of demkap_ctrl as (time, k, k_clamped) events.

    The keywords other than signals plant one slip each. pd_restarts False
    clears k alone on pd and leaves the hold and acquisition running.
    """
    state = dict(SEQUENCE_CLEAR, stored=reset_code, clamped=0)
    events = [(0.0, 0, 0)]
    resets = [t * US + EDGE / 2 + logic.ADC_DELAY
              for t, d in logic.RESET_EDGES if d == "fall"]
    pd_rises = [start * US + EDGE / 2 + logic.ADC_DELAY
                for start, _ in logic.PD_PULSES]
    edges = logic.FIRST_EDGE + logic.PERIOD * np.arange(
        math.ceil((logic.STOP - logic.FIRST_EDGE) / logic.PERIOD))
    levels = {}
    for name, points in signals.items():
        times, values = zip(*points)
        levels[name] = np.interp(edges, times, values) > 0.5

    def clear_sequence():
        if pd_restarts:
            state.update(SEQUENCE_CLEAR)
        else:
            state["k"] = 0

    for index, edge in enumerate(edges):
        for reset in resets:
            if async_reset and edge - logic.PERIOD < reset <= edge:
                state.update(SEQUENCE_CLEAR, stored=reset_code, clamped=0)
                events.append((reset, 0, 0))
        for rise in pd_rises:
            if async_pd and edge - logic.PERIOD < rise <= edge:
                if state["k"]:
                    events.append((rise, 0, state["clamped"]))
                clear_sequence()
        high = {name: levels[name][index] for name in signals}
        old = dict(state)
        if not high["rst_n"]:
            state.update(SEQUENCE_CLEAR, stored=reset_code, clamped=0)
        else:
            if high["load"]:
                code = sum(int(high[f"code{bit}"]) << bit for bit in range(4))
                limited = min(max(code, 2), code_max)
                state["stored"] = limited
                state["clamped"] = int(limited != code)
            if high["pd"]:
                clear_sequence()
            if not high["pd"] or not pd_restarts:
                sequence(state, old, high, hold_cycles, acquire_cycles,
                         acquire_restarts, load_ends_acquisition,
                         keep_request)
            if high["pd"]:
                state["k"] = 0
        if (state["k"], state["clamped"]) != (old["k"], old["clamped"]):
            events.append((edge, state["k"], state["clamped"]))
    return events


def sequence(state, old, high, hold_cycles, acquire_cycles, acquire_restarts,
             load_ends_acquisition, keep_request):
    """One clock edge of the synchroniser, hold and acquisition."""
    state["meta"] = int(high["ready"])
    state["sync"] = old["meta"]
    if not old["sync"]:
        state.update(count=0, done=0, k=0, request=0, acquiring=0,
                     acquire_count=0)
    elif not old["done"]:
        state["count"] = old["count"] + 1
        if old["count"] == hold_cycles - 1:
            state.update(done=1, request=0)
            if high["acquire"] or old["request"]:
                state.update(acquiring=1, k=2)
            else:
                state["k"] = old["stored"]
        elif high["acquire"] and keep_request:
            state["request"] = 1
    elif high["acquire"] and (acquire_restarts or not old["acquiring"]):
        state.update(acquiring=1, acquire_count=0, k=2)
    elif old["acquiring"]:
        if load_ends_acquisition and high["load"]:
            state.update(acquiring=0, acquire_count=0)
        elif old["acquire_count"] == acquire_cycles - 1:
            state.update(acquiring=0, acquire_count=0, k=old["stored"])
        else:
            state["acquire_count"] = old["acquire_count"] + 1
    else:
        state["k"] = old["stored"]


def output_points(events, extract, high):
    """dac_bridge output: 1 us late, then a 1 us ramp."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, k, clamped in events:
        value = high * extract(k, clamped)
        if value != level:
            points += [(time + 1 * US, level), (time + 2 * US, value)]
            level = value
    return points


# ---------------------------------------------------------------- record

def record_files(folder, events, current_scale=1.0, unknown_window=None,
                 model_pd=True):
    """Data file and log of a made-up co-simulation.

    model_pd False leaves the model's currents on while pd is high.
    """
    signals = inputs()
    pins = {}
    for bit in range(4):
        pins[f"k{bit}"] = output_points(events, lambda k, c, b=bit:
                                        (k >> b) & 1, VDDC)
        pins[f"s{bit}"] = output_points(events, lambda k, c, b=bit:
                                        (k >> b) & 1, VDD)
    pins["clamped"] = output_points(events, lambda k, c: c, VDDC)

    grid = set(np.arange(0, logic.STOP, 100e-9).tolist() + [logic.STOP])
    for points in list(signals.values()) + list(pins.values()):
        grid.update(t for t, _ in points if t <= logic.STOP)
    time = np.array(sorted(grid))

    columns = {"vdd": np.full(time.size, VDD),
               "vddc": np.full(time.size, VDDC)}
    for name in ("rst_n", "ready", "load", "code3", "code2", "code1",
                 "code0", "acquire", "pd"):
        times, values = zip(*signals[name])
        columns[name] = VDDC * np.interp(time, times, values)
    for name in ("k3", "k2", "k1", "k0", "clamped", "s3", "s2", "s1", "s0"):
        times, values = zip(*pins[name])
        columns[name] = np.interp(time, times, values)
    if unknown_window:
        inside = (time > unknown_window[0]) & (time < unknown_window[1])
        columns["k1"][inside] = VDDC / 2

    slope = 24e-3 / logic.STOP
    vd = -12e-3 + slope * time
    code = sum((columns[f"k{bit}"] > VDDC / 2).astype(int) << bit
               for bit in range(4))
    multiplier = np.array([logic.multiplier_ceq(c, PARAMETERS)
                           for c in code])
    start, stop = logic.VIN_PD_WINDOW
    offset = np.where((time >= start * US + EDGE) & (time <= stop * US),
                      logic.VIN_PD, 0.0)
    vin = vd + offset
    conductance = (PARAMETERS["gm_fb"] - PARAMETERS["gm_in"]
                   + PARAMETERS["g_out"] + PARAMETERS["g_par"])
    running = ((multiplier + PARAMETERS["cd"]) * slope + conductance * vd
               - PARAMETERS["gm_in"] * offset)
    joined = (PARAMETERS["cd"] * slope
              + (PARAMETERS["g_par"] + PARAMETERS["g_join"]
                 + PARAMETERS["g_leak"] / 2) * vd)
    power_down = columns["pd"] > VDDC / 2
    if model_pd:
        current = np.where(power_down, joined, running)
    else:
        current = running
    current = current_scale * current
    columns["v(inp)"] = vin / 2
    columns["v(inn)"] = -vin / 2
    columns["v(outp)"] = vd / 2
    columns["v(outn)"] = -vd / 2
    columns["i(voutp)"] = -current
    columns["i(voutn)"] = current
    data = folder / "logic_cosim.dat"
    write(data, "time", time, columns)
    text = "".join(f"model_{name} = {value:e}\n"
                   for name, value in PARAMETERS.items())
    return text, data


def run_checks(folder, events, **options):
    text, data = record_files(folder, events, **options)
    record, _ = logic.read_cosim(text, folder / "logic_cosim.log", data)
    return {name.split()[1]: ok for name, ok, _ in
            logic.cosim_checks(record)}


def failed(results):
    return sorted(name for name, ok in results.items() if not ok)


# ---------------------------------------------------------------- tests

def test_expected_ceq_from_parameters():
    assert logic.multiplier_ceq(5, PARAMETERS) == pytest.approx(400e-12)
    assert logic.multiplier_ceq(2, PARAMETERS) == pytest.approx(160e-12)
    assert logic.multiplier_ceq(7, PARAMETERS) == pytest.approx(560e-12)
    assert logic.multiplier_ceq(10, PARAMETERS) == pytest.approx(800e-12)
    assert logic.multiplier_ceq(0, PARAMETERS) == 0.0


def test_second_edge_after_input():
    assert logic.second_edge_after(5.0 * US) == pytest.approx(5.15 * US)
    assert logic.second_edge_after(5.06 * US) == pytest.approx(5.25 * US)


def test_first_edge_after_input():
    assert logic.first_edge_after(280.0 * US) == pytest.approx(280.05 * US)
    assert logic.first_edge_after(315.03 * US) == pytest.approx(315.05 * US)


def test_clean_logic_passes_every_check(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs()))
    assert len(results) == 20
    assert failed(results) == []


def test_clamp_upper_bound_off_by_one(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs(), code_max=11))
    assert failed(results) == ["clamp_high_code11", "clamp_high_code15"]


@pytest.mark.parametrize("cycles", [511, 513])
def test_hold_one_cycle_off(tmp_path, cycles):
    results = run_checks(tmp_path,
                         reference_logic(inputs(), hold_cycles=cycles))
    assert "hold_length" in failed(results)
    assert "ready_fall_mid_hold" in failed(results)
    assert "reset_mid_hold" in failed(results)


def test_synchronous_reset(tmp_path):
    results = run_checks(tmp_path,
                         reference_logic(inputs(), async_reset=False))
    assert failed(results) == ["reset_at_once", "reset_mid_hold"]


def test_stored_code_not_reset(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs(), reset_code=9))
    assert "hold_length" in failed(results)
    assert "reset_mid_hold" in failed(results)


@pytest.mark.parametrize("cycles", [99, 101])
def test_acquisition_one_cycle_off(tmp_path, cycles):
    results = run_checks(tmp_path, reference_logic(inputs(),
                                                   acquire_cycles=cycles))
    assert failed(results) == ["acquire_in_hold", "acquire_load_restart",
                               "acquisition"]


def test_acquisition_at_half_count(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs(),
                                                   acquire_cycles=50))
    assert failed(results) == ["acquire_in_hold", "acquire_load_restart",
                               "acquisition"]


def test_second_pulse_does_not_restart(tmp_path):
    results = run_checks(tmp_path,
                         reference_logic(inputs(), acquire_restarts=False))
    assert failed(results) == ["acquire_load_restart"]


def test_load_ends_acquisition(tmp_path):
    results = run_checks(tmp_path,
                         reference_logic(inputs(),
                                         load_ends_acquisition=True))
    assert failed(results) == ["acquire_load_restart"]


def test_request_in_hold_dropped(tmp_path):
    results = run_checks(tmp_path,
                         reference_logic(inputs(), keep_request=False))
    assert failed(results) == ["acquire_in_hold"]


def test_short_pd_pulse_lost(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs(), async_pd=False))
    assert "pd_short_pulse" in failed(results)


def test_pd_without_restart(tmp_path):
    results = run_checks(tmp_path,
                         reference_logic(inputs(), pd_restarts=False))
    assert "pd_short_pulse" in failed(results)


def test_model_ignores_pd(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs()), model_pd=False)
    assert failed(results) == ["model_power_down"]


@pytest.mark.parametrize("scale", [-1.0, 0.5, 2.0])
def test_ceq_sign_and_scale(tmp_path, scale):
    results = run_checks(tmp_path, reference_logic(inputs()),
                         current_scale=scale)
    assert "load_after_hold" in failed(results)
    assert "hold_length" in failed(results)


def test_unknown_pin_fails(tmp_path):
    results = run_checks(tmp_path, reference_logic(inputs()),
                         unknown_window=(83 * US, 86 * US))
    assert failed(results) == ["no_clamp_code2"]


def test_error_line_voids_run(tmp_path):
    text, data = record_files(tmp_path, reference_logic(inputs()))
    for line in ("Error: incomplete or empty netlist",
                 "time reversal (2.1e-05 < 2.2e-05) in Icarus Shim VPI",
                 "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(logic.BenchError):
            logic.read_cosim(text + line + "\n", tmp_path / "x.log", data)


def test_missing_parameter_fails(tmp_path):
    text, data = record_files(tmp_path, reference_logic(inputs()))
    text = "\n".join(line for line in text.splitlines()
                     if not line.startswith("model_cd"))
    with pytest.raises(logic.BenchError):
        logic.read_cosim(text, tmp_path / "x.log", data)


def test_short_or_garbled_record_fails(tmp_path):
    text, data = record_files(tmp_path, reference_logic(inputs()))
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_cosim(text, tmp_path / "x.log", data)
    data.write_text("\n".join(lines[:5] + ["garbled"] + lines[6:]) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_cosim(text, tmp_path / "x.log", data)
    data.unlink()
    with pytest.raises(logic.BenchError):
        logic.read_cosim(text, tmp_path / "x.log", data)


def test_reset_test_log():
    good = "samples = 12\nunknown_outputs = 3\nreset test done\n"
    assert logic.read_reset_test(good, "log") == 3
    for text in ("samples = 12\nunknown_outputs = 3\n",
                 "samples = 0\nunknown_outputs = 0\nreset test done\n",
                 "samples = 12\nreset test done\n",
                 "samples = 12\nunknown_outputs = x\nreset test done\n"):
        with pytest.raises(logic.BenchError):
            logic.read_reset_test(text, "log")


def test_cycle_bench_log():
    good = ("check a pass (k = 5)\ncheck b fail (k = 4)\n"
            "failures = 1\nlogic test done\n")
    results = logic.read_cycle_bench(good, "log")
    assert [(name, ok) for name, ok, _ in results] == [
        ("cycle a", True), ("cycle b", False)]
    for text in (good.replace("failures = 1", "failures = 0"),
                 good.replace("logic test done", ""),
                 "failures = 0\nlogic test done\n"):
        with pytest.raises(logic.BenchError):
            logic.read_cycle_bench(text, "log")

# ----------------------------------------------------------------------------
# measure/retune.py   kick of the outputs at a select code step
# ----------------------------------------------------------------------------
"""Kick of the differential output at each code step of a record.

A code step moves the settled output by design, since the filter's own
offset follows beta. The reference is therefore the first-order path from
the settled value before the step to the settled value after it,

    path(t) = v_after + (v_before - v_after) exp(-(t - t_step)/tau).

v_before is the mean over the last 20 us before the step. v_after and tau
come from a fit of v_after + A exp(-(t - t_step)/tau) to the tail, from
50 us after the step to the end of its window, the next step unless the
bench names another end, with A free, so that a kick that
decays with the filter's own time constant stays out of tau. The kick is
the largest |vod - path| within 300 us of the step. The common-mode
excursion is the largest |vcm - vcm before| in the same window.
"""

import sys

import numpy as np

from . import MeasureError, run, window_mean
from .ngspice_data import REAL, read_tran

BEFORE_S = 20e-6
TAIL_START_S = 50e-6
KICK_WINDOW_S = 300e-6
# tau grid, log spaced
TAU_MIN_S = 2e-6
TAU_MAX_S = 5e-3
TAU_POINTS = 400
MILLI = 1e-3


def fit_tail(time, values, start):
    """v_after, amplitude and tau of a first-order fit from start on.

    For each tau of a log grid the final value and the amplitude follow by
    linear least squares, and the tau with the least residual wins.
    """
    if time.size < 8:
        raise MeasureError(f"tail from {start:g} s has {time.size} points, "
                           "at least 8 needed")
    weights = np.gradient(time)
    best = None
    for tau in np.geomspace(TAU_MIN_S, TAU_MAX_S, TAU_POINTS):
        decay = np.exp(-(time - start) / tau)
        basis = np.column_stack([np.ones_like(time), decay])
        weighted = basis * np.sqrt(weights)[:, None]
        target = values * np.sqrt(weights)
        solution, *_ = np.linalg.lstsq(weighted, target, rcond=None)
        residual = float(np.sum(weights * (basis @ solution - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(solution[0]), float(solution[1]), tau)
    return best[1], best[2], best[3]


def step_kick(time, vod, vcm, step, following):
    """kick_v, cm_excursion_v and tau_s of the step at time step.

    following is the time of the next step or the record's end.
    """
    if not time[0] < step - BEFORE_S:
        raise MeasureError(
            f"step at {step:g} s leaves no {BEFORE_S:g} s before it "
            f"in the record from {time[0]:g} s")
    if following - step < KICK_WINDOW_S + TAIL_START_S:
        raise MeasureError(
            f"step at {step:g} s has {following - step:g} s to the next, "
            f"less than the {KICK_WINDOW_S:g} s window and the tail")
    before = window_mean(time, vod, step - BEFORE_S, step)
    cm_before = window_mean(time, vcm, step - BEFORE_S, step)

    # tail fit
    tail = (time >= step + TAIL_START_S) & (time <= following)
    after, _, tau = fit_tail(time[tail], vod[tail], step + TAIL_START_S)

    # deviation from the first-order path
    window = (time >= step) & (time <= step + KICK_WINDOW_S)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no points within the window of step {step:g} s")
    t = time[window]
    path = after + (before - after) * np.exp(-(t - step) / tau)
    kick = float(np.max(np.abs(vod[window] - path)))
    excursion = float(np.max(np.abs(vcm[window] - cm_before)))
    return kick, excursion, tau


def kicks(time, positive, negative, steps, ends=None):
    """Per-step (kick_v, cm_excursion_v, tau_s) in step order.

    ends gives the end of each step's window, by default the next step and
    the record's end after the last.
    """
    if not steps:
        raise MeasureError("no step times given")
    if list(steps) != sorted(steps):
        raise MeasureError("step times do not rise")
    if steps[-1] >= time[-1]:
        raise MeasureError(
            f"step at {steps[-1]:g} s at or past the record's end "
            f"{time[-1]:g} s")
    if ends is None:
        ends = list(steps[1:]) + [float(time[-1])]
    if len(ends) != len(steps):
        raise MeasureError(
            f"{len(ends)} window ends for {len(steps)} steps")
    for step, end, following in zip(steps, ends,
                                    list(steps[1:]) + [float(time[-1])]):
        if not step < end <= following:
            raise MeasureError(
                f"window end {end:g} s of the step at {step:g} s lies "
                f"outside the step and the next one at {following:g} s")
    vod = positive - negative
    vcm = 0.5 * (positive + negative)
    return [step_kick(time, vod, vcm, step, end)
            for step, end in zip(steps, ends)]


def kicks_of_file(path, steps, ends):
    time, vectors = read_tran(path, {"outp": REAL, "outn": REAL})
    return kicks(time, vectors["outp"], vectors["outn"], steps, ends)


def options(arguments):
    arguments.add_argument("--file", default="retune.dat",
                           help="data file in the run folder")
    arguments.add_argument("--steps", required=True,
                           help="code step times in seconds, comma separated")
    arguments.add_argument("--ends",
                           help="end of each step's window in seconds, comma "
                                "separated (default: the next step)")


def measure(folder, args, report):
    names = ("kick_mv", "cm_excursion_mv")
    try:
        steps = [float(item) for item in args.steps.split(",")]
        ends = (None if args.ends is None else
                [float(item) for item in args.ends.split(",")])
    except ValueError:
        report.fail(names, f"step times '{args.steps}' or window ends "
                           f"'{args.ends}' are not numbers")
        return
    result = report.attempt(names, kicks_of_file, folder / args.file, steps,
                            ends)
    if result is None:
        return
    for number, (kick, excursion, tau) in enumerate(result, start=1):
        report.put(f"kick_step{number}_mv", kick / MILLI)
        report.put(f"tau_step{number}_us", tau / 1e-6)
    report.put("kick_mv", max(item[0] for item in result) / MILLI)
    report.put("cm_excursion_mv", max(item[1] for item in result) / MILLI)


def main(argv=None):
    return run(measure, argv, __doc__, options)


if __name__ == "__main__":
    sys.exit(main())

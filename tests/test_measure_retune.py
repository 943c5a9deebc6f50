# ----------------------------------------------------------------------------
# tests/test_measure_retune.py   kick of known records at code steps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError, retune
from measure.ngspice_data import write

STEPS = [0.5e-3, 1.5e-3, 2.5e-3]
STOP_S = 3.5e-3
TAUS = [300e-6, 160e-6, 70e-6]
LEVELS = [0.7e-3, 3.7e-3, 1.9e-3, 0.75e-3]
CM = 1.5


def grid(seed=3):
    """Seeded non-uniform grid with points at each step."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-6, 2e-6, int(STOP_S / 0.2e-6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.union1d(time[time < STOP_S], STEPS + [STOP_S])


def paths(time):
    """Differential output along first-order paths between the levels."""
    vod = np.full_like(time, LEVELS[0])
    for i, (step, tau) in enumerate(zip(STEPS, TAUS)):
        after = time >= step
        start = LEVELS[i] if i == 0 else vod[np.searchsorted(time, step) - 1]
        vod[after] = LEVELS[i + 1] + (start - LEVELS[i + 1]) * \
            np.exp(-(time[after] - step) / tau)
    return vod


def outputs(vod, vcm=None):
    vcm = CM if vcm is None else vcm
    return vcm + vod / 2, vcm - vod / 2


def test_clean_paths_have_no_kick():
    time = grid()
    positive, negative = outputs(paths(time))
    for kick, excursion, tau in retune.kicks(time, positive, negative, STEPS):
        assert kick < 20e-6
        assert excursion < 1e-9
    fitted = [item[2] for item in
              retune.kicks(time, positive, negative, STEPS)]
    assert fitted == pytest.approx(TAUS, rel=0.03)


@pytest.mark.parametrize("index", [0, 1, 2])
def test_fast_lobe_is_found(index):
    """A 2 mV lobe of 10 us on one step, the others clean."""
    time = grid()
    vod = paths(time)
    step = STEPS[index]
    after = time >= step
    vod[after] += 2e-3 * np.exp(-(time[after] - step) / 10e-6)
    result = retune.kicks(time, *outputs(vod), STEPS)
    assert result[index][0] == pytest.approx(2e-3, rel=0.05)
    for other in set(range(3)) - {index}:
        assert result[other][0] < 0.2e-3


def test_slow_lobe_with_the_filter_time_constant_is_found():
    """A charge that decays with the new code's tau stays out of tau."""
    time = grid()
    vod = paths(time)
    after = time >= STEPS[1]
    vod[after] += 1e-3 * np.exp(-(time[after] - STEPS[1]) / TAUS[1])
    result = retune.kicks(time, *outputs(vod), STEPS)
    assert result[1][0] == pytest.approx(1e-3, rel=0.05)
    assert result[1][2] == pytest.approx(TAUS[1], rel=0.03)


def test_spike_and_common_mode_excursion():
    time = np.union1d(grid(), STEPS[2] + np.linspace(0, 2e-6, 41))
    vod = paths(time)
    vcm = np.full_like(time, CM)
    inside = (time > STEPS[2]) & (time < STEPS[2] + 1e-6)
    vod[inside] -= 4e-3
    vcm[inside] += 15e-3
    result = retune.kicks(time, *outputs(vod, vcm), STEPS)
    assert result[2][0] == pytest.approx(4e-3, rel=0.02)
    assert result[2][1] == pytest.approx(15e-3, rel=1e-6)


def test_step_too_close_to_the_next_fails():
    time = grid()
    with pytest.raises(MeasureError, match="less than"):
        retune.kicks(time, *outputs(paths(time)), [0.5e-3, 0.7e-3])


def test_step_at_the_record_end_fails():
    time = grid()
    with pytest.raises(MeasureError, match="past the record"):
        retune.kicks(time, *outputs(paths(time)), [0.5e-3, STOP_S])


def test_command_prints_the_largest_kick(tmp_path, capsys):
    time = grid()
    vod = paths(time)
    after = time >= STEPS[1]
    vod[after] += 3e-3 * np.exp(-(time[after] - STEPS[1]) / 5e-6)
    positive, negative = outputs(vod)
    write(tmp_path / "retune.dat", "time", time,
          {"outp": positive, "outn": negative})
    status = retune.main(["--dir", str(tmp_path), "--steps",
                          ",".join(str(step) for step in STEPS)])
    out = capsys.readouterr().out
    assert status == 0
    values = dict((name.strip(), float(value)) for name, value in
                  (line.split("=") for line in out.splitlines()))
    assert values["kick_mv"] == pytest.approx(3.0, rel=0.05)
    assert values["kick_step2_mv"] == values["kick_mv"]


def test_window_end_keeps_a_later_event_out():
    """A disturbance after the named end does not reach the tail fit."""
    time = grid()
    vod = paths(time)
    later = time >= 3.2e-3
    vod[later] += 10e-3
    result = retune.kicks(time, *outputs(vod), STEPS,
                          [1.5e-3, 2.5e-3, 3.1e-3])
    assert result[2][0] < 20e-6
    assert result[2][2] == pytest.approx(TAUS[2], rel=0.03)


def test_window_end_past_the_next_step_fails():
    time = grid()
    with pytest.raises(MeasureError, match="outside"):
        retune.kicks(time, *outputs(paths(time)), STEPS,
                     [1.6e-3, 2.5e-3, 3.1e-3])


def test_command_fails_on_bad_step_list(tmp_path, capsys):
    status = retune.main(["--dir", str(tmp_path), "--steps", "0.5e-3,x"])
    assert status == 1
    assert "not numbers" in capsys.readouterr().err

# ----------------------------------------------------------------------------
# tests/test_measure_powerdown.py   outputs in and after a power-down
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import MeasureError, powerdown
from measure.ngspice_data import write

DOWN_S = 1e-3
LENGTH_S = 100e-6
END_S = 4e-3
TAU_S = 200e-6


def record(offset=2e-3, during=0.3e-3, recovery_tau=TAU_S):
    time = np.union1d(np.linspace(0, END_S + 0.2e-3, 20001),
                      [DOWN_S, DOWN_S + LENGTH_S])
    vod = np.full_like(time, offset)
    inside = (time >= DOWN_S) & (time < DOWN_S + LENGTH_S)
    vod[inside] = during
    after = time >= DOWN_S + LENGTH_S
    vod[after] = offset + (during - offset) * \
        np.exp(-(time[after] - DOWN_S - LENGTH_S) / recovery_tau)
    vcm = np.full_like(time, 1.5)
    return time, 1.5 + vod / 2, 1.5 - vod / 2, vcm


def test_known_settling_and_level():
    time, positive, negative, _ = record()
    vod_max, settle = powerdown.powerdown_figures(
        time, positive, negative, DOWN_S, LENGTH_S, END_S)
    # the level inside, and 1 us of the release edge
    assert vod_max == pytest.approx(0.3e-3, abs=0.02e-3)
    # from 1.7 mV to within 1 mV
    assert settle == pytest.approx(TAU_S * math.log(1.7e-3 / 1e-3), rel=0.01)


def test_unsettled_window_fails():
    time, positive, negative, _ = record()
    # a drift of 30 mV across the window, 1.5 mV in its last 5%
    drift = 30e-3 * np.clip((time - DOWN_S - LENGTH_S) /
                            (END_S - DOWN_S - LENGTH_S), 0, None)
    positive = positive + drift / 2
    negative = negative - drift / 2
    with pytest.raises(MeasureError, match="not settled"):
        powerdown.powerdown_figures(time, positive, negative, DOWN_S,
                                    LENGTH_S, END_S)


def test_times_out_of_order_fail():
    time, positive, negative, _ = record()
    with pytest.raises(MeasureError, match="in order"):
        powerdown.powerdown_figures(time, positive, negative, DOWN_S,
                                    LENGTH_S, 10e-3)


def test_command_prints_both_figures(tmp_path, capsys):
    time, positive, negative, _ = record(during=-8e-3)
    write(tmp_path / "powerdown.dat", "time", time,
          {"outp": positive, "outn": negative})
    status = powerdown.main(["--dir", str(tmp_path), "--down", str(DOWN_S),
                             "--length", str(LENGTH_S), "--end", str(END_S)])
    out = capsys.readouterr().out
    assert status == 0
    values = dict((name.strip(), float(value)) for name, value in
                  (line.split("=") for line in out.splitlines()))
    assert values["pd_vod_max_mv"] == pytest.approx(8.0, rel=0.01)
    assert values["release_settle_ms"] > 0

"""Tests of the model records' measurements (benches/records.py) on synthetic waveforms whose
figures are known: the cycle-by-cycle envelope, the settling of one event and the parameter
file's check. Cases: tests/cases/records.json."""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import records  # noqa: E402

CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "records.json")))


@pytest.mark.parametrize("c", CASES["envelope"])
def test_envelope(c):
    f = c["f_mhz"] * 1e6
    t = np.arange(0, 10e-6, c["step_ns"] * 1e-9)
    x = (c["dc_ua"] + c["peak_ua"] * np.sin(2 * np.pi * f * t)) * 1e-6
    period = records.period_of(t, x)
    assert abs(period * f - 1) < 1e-4
    tm, env = records.envelope(t, x, period)
    assert len(tm) > 0.9 * 10e-6 * f - 3
    assert np.all(np.abs(env / (c["peak_ua"] * 1e-6) - 1) < 2e-3)


def test_no_oscillation_is_an_error():
    t = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(records.RecordError):
        records.period_of(t, 80e-6 + 0 * t)


@pytest.mark.parametrize("c", CASES["event"])
def test_event_figures(c):
    f = c["f_mhz"] * 1e6
    period = 1 / f
    t_event, t_end = 10e-6, 40e-6
    tm = np.arange(t_event + period / 2, t_end, period)
    tau = c["tau_us"] * 1e-6
    a, b = c["from_ua"] * 1e-6, c["to_ua"] * 1e-6
    env = b + (a - b) * np.exp(-(tm - t_event) / tau)
    figs = records.event_figures(tm, env, env, t_event, t_end, a, period)
    assert abs(figs["final_i"] / b - 1) < 1e-6
    for band in records.BANDS:
        expect = max(0.0, tau * math.log(abs(a - b) / b / band))
        got = figs["t%g" % (band * 100)]
        assert abs(got - expect) < period
    # an exponential approach has no overshoot but its own last drift past the tail's mean
    assert figs["overshoot"] < 1e-4


@pytest.mark.parametrize("c", CASES["params"])
def test_check_params(tmp_path, c):
    path = tmp_path / "p.spice"
    path.write_text(c["text"])
    if c["ok"]:
        assert len(records.check_params(str(path))) == c["n"]
    else:
        with pytest.raises(records.RecordError):
            records.check_params(str(path))

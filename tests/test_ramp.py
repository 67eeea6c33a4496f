"""Tests of benches/ramp.py on synthetic ramp runs whose settling times are known
(tests/cases/ramp.json)."""
import json
import os

import numpy as np
import pytest

from test_posts import garble, judged, run, write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "ramp.json")))["cases"]
F0 = 8e6


def envelope(t, p):
    if p.get("dead"):
        return np.zeros_like(t)
    s = t - p["start_us"] * 1e-6
    e = 40e-6 * (1 - (1 - p["frac"]) * np.exp(-np.maximum(s, 0) / (p["tau_us"] * 1e-6)))
    return np.where(s > 0, e, 0.0)


def ramp_file(path, c):
    tramp = c["tramp_us"] * 1e-6
    t = np.arange(0, tramp + c.get("t_after_us", 30) * 1e-6, 0.5e-9)
    w = 2 * np.pi * F0
    vdd = np.minimum(t / tramp, 1.0) * 2.5
    i_i = -(80e-6 + envelope(t, c["i"]) * np.cos(w * t))
    i_q = -(80e-6 + envelope(t, c["q"]) * np.sin(w * t))
    flat = [0.9 + 0 * t, 0.62 + 0 * t, 0.62 + 0 * t, 0.1 + 0 * t, -0.2 + 0 * t] + [0 * t] * 6
    # the supply's current, negative while it delivers
    write_wrdata(path, t, [i_i, i_q, vdd] + flat + [-0.5e-3 + 0 * t])


@pytest.mark.parametrize("c", CASES, ids=[c["id"] for c in CASES])
def test_ramp(tmp_path, c):
    ramp_file(tmp_path / "ramp.txt", c)
    f = judged("ramp.py", tmp_path, c)
    if f is None:
        return
    for k in c.get("absent", []):
        assert k not in f, k
    if c["i"].get("dead") or c["q"].get("dead"):
        return
    assert f["idd_ma"] == pytest.approx(0.5)
    assert f["freq_mhz"] == pytest.approx(F0 / 1e6, rel=1e-3)
    assert f["peak_i_ua"] == pytest.approx(40, abs=0.5)
    assert f["peak_q_ua"] == pytest.approx(40, abs=0.5)
    assert f["quad_err_deg"] == pytest.approx(0, abs=0.05)
    assert f["thd_i_pct"] < 0.01 and f["thd_q_pct"] < 0.01
    assert f["env_final_i_ua"] == pytest.approx(40, abs=0.5)
    assert f["vk_end_v"] == pytest.approx(0.9)
    assert f["vpk_vref_end_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["trim_abs_max"] == pytest.approx(0.2)


@pytest.mark.parametrize("how", ["text", "missing_column", "nan"])
def test_ramp_garbled_fails(tmp_path, how):
    ramp_file(tmp_path / "ramp.txt", CASES[0])
    garble(tmp_path / "ramp.txt", how)
    rc, f = run("ramp.py", tmp_path)
    assert rc != 0 and not f


def test_ramp_missing_file_fails(tmp_path):
    rc, f = run("ramp.py", tmp_path)
    assert rc != 0 and not f

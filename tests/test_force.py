"""Tests of benches/force.py on synthetic runs of the force bench whose figures are known.

The cases (tests/cases/force.json) give how pin I comes back after each of the four forces; each
test writes the force.txt that benches/force.sp would write into a temporary run folder and runs
the script there, as signoff does. During a force the forced state's pin sits flat at its end
(160 uA for a state at zero, 0 for one at its top), the trims, vk and vpk - vref ramp to known
values at the removal, and the other pin runs on.
"""
import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from test_posts import garble  # noqa: E402  (the same spoiled line as the other posts' tests)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "force.json")))
NAMES = ["i_zero", "i_top", "q_zero", "q_top"]
EDGE = 10e-9
DT = 2e-9  # the bench's largest step
F0 = 10e6


def at_end(k):
    """The trims, vk and vpk - vref (mV) that force k ramps to by its removal."""
    return {"trim_i": 0.5 * (k + 1), "trim_q": -0.3 * (k + 1), "vk_v": 0.9 + 0.05 * (k + 1),
            "vpk_vref_mv": 100.0 * (k + 1)}


def after_removal(s, a):
    """(DC, envelope) of pin I in uA, s seconds after a removal, for one entry of a case's
    after list."""
    kind = a["kind"]
    r = a.get("recover_us", 0) * 1e-6
    dc = np.full_like(s, 80.0)
    if kind == "step":
        env = np.where(s < r, 40.0 * a["frac"], 40.0)
    elif kind == "exp":
        env = 40.0 * (1 - 0.9 * np.exp(-s / (a["tau_us"] * 1e-6)))
    elif kind == "late":
        env = np.where(s < r, 0.0, 40.0)
    elif kind == "never":
        env = np.full_like(s, 40.0 * a["frac"])
    elif kind == "dead":
        env = np.zeros_like(s)
    else:
        raise ValueError(kind)
    return dc, env


def force_run(path, after, sched, t_end=None, ends=None):
    """Write force.txt for one case's after list on the schedule sched (us); return the removal
    times (s). ends sets the forced pin's level (uA) during a force by name, in place of its
    end."""
    t_f1, t_on, t_rec = (sched[k] * 1e-6 for k in ("t_f1", "t_on", "t_rec"))
    starts = [t_f1 + k * (t_on + t_rec) for k in range(4)]
    stop = t_end if t_end is not None else starts[-1] + t_on + t_rec
    t = np.arange(0, stop + DT / 2, DT)
    w = 2 * np.pi * F0 * t
    dc = np.full_like(t, 80.0)
    env = np.where(t > 1e-6, 40.0, 0.0)
    pin_q = 80.0 + 40.0 * np.sin(w)
    trim_i, trim_q = np.zeros_like(t), np.zeros_like(t)
    vk, pk = np.full_like(t, 0.88), np.zeros_like(t)
    shapes, removals = [], []
    for k, (ts, a) in enumerate(zip(starts, after)):
        te = ts + t_on
        shapes.append(np.interp(t, [ts, ts + EDGE, te, te + EDGE], [0, 1, 1, 0]))
        t_off = te + EDGE / 2
        removals.append(t_off)
        on = (t >= ts) & (t <= t_off)
        seg = (t > t_off) & (t < te + t_rec)
        d, e = after_removal(t[seg] - t_off, a)
        dc[seg], env[seg] = d, e
        end = 160.0 if NAMES[k].endswith("zero") else 0.0
        end = (ends or {}).get(NAMES[k], end)
        if NAMES[k].startswith("i"):
            dc[on], env[on] = end, 0.0
        else:
            dc[on], env[on] = 160.0 - end, 0.0
            pin_q[on] = end
        # trims, vk and vpk - vref ramp from their settled values to at_end(k) at the removal,
        # and back over 1 us after it
        ramp = np.interp(t, [ts, t_off, t_off + 1e-6], [0, 1, 0])
        v = at_end(k)
        trim_i += v["trim_i"] * ramp
        trim_q += v["trim_q"] * ramp
        vk += (v["vk_v"] - 0.88) * ramp
        pk += v["vpk_vref_mv"] * 1e-3 * ramp
    pin_i = dc + env * np.cos(w)
    vref = np.full_like(t, 0.62)
    en = np.where(t >= 1e-6, 2.75, 0.0)
    cols = [-pin_i * 1e-6, -pin_q * 1e-6, vk, vref + pk, vref, en, trim_i, trim_q] + shapes
    arr = []
    for c in cols:
        arr += [t, c]
    np.savetxt(path, np.column_stack(arr), fmt="%.9e")
    return removals


def run(folder):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "force.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True,
                       text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("c", CASES["cases"], ids=[c["id"] for c in CASES["cases"]])
def test_force_cases(tmp_path, c):
    force_run(tmp_path / "force.txt", c["after"], CASES["schedule"])
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=CASES["tol_us"]), k
    for line in ([c["stderr"]] if isinstance(c.get("stderr"), str) else c.get("stderr", [])):
        assert line in err
    # the figures at the end of each force, and the forced pin held at its end
    for k, name in enumerate(NAMES):
        for key, v in at_end(k).items():
            assert f["%s_%s" % (name, key)] == pytest.approx(v, rel=0.01, abs=0.01), name + key
        end = 160.0 if name.endswith("zero") else 0.0
        assert f["%s_pin_min_ua" % name] == pytest.approx(end, abs=0.01)
        assert f["%s_pin_max_ua" % name] == pytest.approx(end, abs=0.01)
        assert f["%s_off_end_pct" % name] == pytest.approx(0.0, abs=0.05)
    assert "off its end" not in err
    # each case after a case that came back was forced on the settled loop
    for k, name in enumerate(NAMES):
        back = c["expect"].get("%s_recover_us" % NAMES[k - 1], 0) < CASES["schedule"]["t_rec"] - 1
        if k == 0 or back:
            assert f["%s_env_before_pct" % name] == pytest.approx(100, abs=10), name
            assert "%s: forced with" % name not in err
    assert f["env_final_ua"] == pytest.approx(40.0, abs=0.1)


def test_force_that_does_not_hold_is_told(tmp_path):
    # pin I sags to 140 uA under I's force to zero (12.5% of its 160 uA window off its top),
    # and pin Q stands at 4 uA under Q's force to the top (2.5%, held)
    force_run(tmp_path / "force.txt", CASES["cases"][0]["after"], CASES["schedule"],
              ends={"i_zero": 140.0, "q_top": 4.0})
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["i_zero_off_end_pct"] == pytest.approx(12.5, abs=0.05)
    assert f["q_top_off_end_pct"] == pytest.approx(2.5, abs=0.05)
    assert "i_zero: the force let its pin stand 12.5%" in err
    assert "forced with the envelope" not in err
    assert "q_top: the force" not in err
    # the recovery figures do not depend on it
    assert f["force_recover_us"] == pytest.approx(4.5, abs=CASES["tol_us"])


def test_node_figures(tmp_path):
    # force_nodes.txt beside force.txt: qt's base currents flat, and during each force vbt - vbr
    # ramping at 10 mV/us in integ_ni (100 nA into 10 pF) and -20 mV/us in integ_inv
    removals = force_run(tmp_path / "force.txt", CASES["cases"][0]["after"], CASES["schedule"])
    t = np.loadtxt(tmp_path / "force.txt", usecols=0)
    on = sum(np.interp(t, [r - 1e-6, r], [1.0, 1.0], left=0, right=0) for r in removals)
    ramp = np.cumsum(on) * DT
    cols = [np.full_like(t, v) for v in (0.7, 0.7, 1.3, 1.5, 0.7, 1.3, 1.5, 0.7)]
    cols += [np.full_like(t, 5e-9), np.full_like(t, -2e-9)]
    cols += [1.44 + 1e4 * ramp, np.full_like(t, 1.44), 1.44 - 2e4 * ramp, np.full_like(t, 1.44)]
    arr = []
    for c in cols:
        arr += [t, c]
    np.savetxt(tmp_path / "force_nodes.txt", np.column_stack(arr), fmt="%.9e")
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    for name in NAMES:
        assert f["%s_cap_trim_i_na" % name] == pytest.approx(100, rel=0.02), name
        assert f["%s_cap_trim_q_na" % name] == pytest.approx(-200, rel=0.02), name
        assert f["%s_ni_qt_ib_na" % name] == pytest.approx(5, rel=1e-3)
        assert f["%s_inv_qt_ib_max_na" % name] == pytest.approx(-2, rel=1e-3)
        assert f["%s_ni_nn_v" % name] == pytest.approx(1.5, abs=1e-6)


def bench_schedule():
    """t_f1, t_on and t_rec (us) as benches/force.sp sets them."""
    text = open(os.path.join(ROOT, "benches", "force.sp")).read()
    got = {}
    for k in ("t_f1", "t_on", "t_rec"):
        m = re.search(r"\b%s\s*=\s*([0-9.]+)u\b" % k, text)
        got[k] = float(m.group(1))
    return got


def test_bench_segment_reads_ten_us(tmp_path):
    # on the bench's own schedule, a case back within 10% at 10 us reads 10, not its segment
    after = [{"kind": "step", "recover_us": 1.0, "frac": 0.5}] * 4
    after[2] = {"kind": "step", "recover_us": 10.0, "frac": 0.5}
    force_run(tmp_path / "force.txt", after, bench_schedule())
    rc, f, err = run(tmp_path)
    assert rc == 0, err
    assert f["q_zero_recover_us"] == pytest.approx(10.0, abs=CASES["tol_us"])
    assert f["force_recover_us"] == pytest.approx(10.0, abs=CASES["tol_us"])


def test_missing_file_fails(tmp_path):
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f
    assert "no waveform file" in err


@pytest.mark.parametrize("how", ["text", "missing_column", "nan"])
def test_garbled_file_fails(tmp_path, how):
    force_run(tmp_path / "force.txt", CASES["cases"][0]["after"], CASES["schedule"])
    garble(tmp_path / "force.txt", how)
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f


def test_truncated_run_fails(tmp_path):
    # a run that stops during the third force: q_zero's column never falls, q_top's never rises
    s = CASES["schedule"]
    t_end = (s["t_f1"] + 2 * (s["t_on"] + s["t_rec"]) + 0.5) * 1e-6
    force_run(tmp_path / "force.txt", CASES["cases"][0]["after"], s, t_end=t_end)
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f


def test_unsettled_start_fails(tmp_path):
    # the envelope still moving before the first force: no final value to judge against
    s = dict(CASES["schedule"])
    force_run(tmp_path / "force.txt", CASES["cases"][0]["after"], s)
    d = np.loadtxt(tmp_path / "force.txt")
    t = d[:, 0]
    grow = np.where(t < s["t_f1"] * 1e-6, 1 + 0.1 * (t - s["t_f1"] * 1e-6) / 1e-6, 1.0)
    d[:, 1] = -80e-6 + (d[:, 1] + 80e-6) * grow
    np.savetxt(tmp_path / "force.txt", d, fmt="%.9e")
    rc, f, err = run(tmp_path)
    assert rc != 0 and not f
    assert "not settled" in err

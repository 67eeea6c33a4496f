"""Tests of benches/loopgain.py on synthetic records of the loopgain bench whose loop gain is known.

The cases (tests/cases/loopgain.json) give the loop gain at each tone as a power law in |T| and a
phase straight in log f, which the script's interpolation reads back exactly; each test writes
the loopgain.txt that benches/loopgain.sp would write into a temporary run folder and runs the
script there, as signoff does. The tolerances are tight enough that a sign error (arg T off by
180 deg), a swapped side (1/T, whose |T| rises through 1) or a tone read at twice its frequency
(a window without the injection's power) fails the known cases.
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
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "loopgain.json")))
REC = CASES["record"]
BY_ID = {c["id"]: c for c in CASES["cases"]}


def loop_gain(case, f_khz):
    """T at the frequencies f_khz for a case."""
    x = np.asarray(f_khz) / case["fc"]
    deg = -180 + case["pm"] + case["phase_per_decade"] * np.log10(x)
    return x ** -case["slope"] * np.exp(1j * np.radians(deg))


def record(path, case):
    """Write loopgain.txt for a case."""
    r = REC
    dt = r["dt"] * 1e-6
    t = np.arange(0, r["t_end"] * 1e-6 + dt / 2, dt)
    t_en, t_on, t_ramp = (r[k] * 1e-6 for k in ("t_en", "t_on", "t_ramp"))
    on = np.clip((t - t_on) / t_ramp, 0, 1)
    on = 0.5 * (1 - np.cos(np.pi * on))
    base = case.get("base_khz", r["base_khz"])
    f_khz = base * np.array(r["harmonics"], dtype=float)
    lg = loop_gain(case, f_khz)
    vi = r["vinj"] * 1e-3 * np.exp(1j * np.pi * (np.array(r["phases_pi"]) - 0.5))
    cb = vi / (1 + lg)
    ca = -lg * cb
    a = np.zeros_like(t)
    for f, c in zip(f_khz * 1e3, ca):
        a += np.real(c * np.exp(2j * np.pi * f * t))
    a *= on
    f0 = r["f0_mhz"] * 1e6
    t0 = t[-1] - 1 / (r["base_khz"] * 1e3)
    common = (r["vk_mv"] + r["drift_mv"] * (t - t0) / (t[-1] - t0)) * 1e-3 \
        + r["ripple_mv"] * 1e-3 * np.sin(2 * np.pi * 4 * f0 * t + 0.3) \
        + r["carrier_mv"] * 1e-3 * np.sin(2 * np.pi * f0 * t + 1.1)
    inj = np.zeros_like(t)
    for f, v in zip(f_khz * 1e3, vi):
        inj += np.real(v * np.exp(2j * np.pi * f * t))
    inj *= on
    va = common + a
    vb = va + inj
    env = 40e-6 * (1 + case.get("env_growth_pct", 0) / 100 * (t - t_en) * 1e6)
    env = np.where(t > t_en, env, 0.0)
    i_pin = -(80e-6 + env * np.sin(2 * np.pi * f0 * t))
    vpk = 0.62 + 0.002 * np.sin(2 * np.pi * 4 * f0 * t)
    vref = np.full_like(t, 0.62)
    en = np.where(t > t_en, 2.75, 0.0)
    cols = []
    for x in (i_pin, va, vb, vpk, vref, en, on):
        cols += [t, x]
    np.savetxt(path, np.stack(cols, axis=1), fmt="%.12e")


def run(folder):
    """Run the script in a run folder: (exit code, figures)."""
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loopgain.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True,
                       text=True, cwd=ROOT)
    figs = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return p.returncode, figs


KNOWN = [c for c in CASES["cases"] if not c.get("fails")]
FAILING = [c for c in CASES["cases"] if c.get("fails")]


@pytest.mark.parametrize("case", KNOWN, ids=[c["id"] for c in KNOWN])
def test_known_loop_gain(tmp_path, case):
    record(tmp_path / "loopgain.txt", case)
    rc, figs = run(tmp_path)
    assert rc == 0
    for k, v in case["expect"].items():
        assert figs[k] == pytest.approx(v, abs=case["tol"][k]), k
    f_khz = REC["base_khz"] * np.array(REC["harmonics"], dtype=float)
    for f, g in zip(f_khz, loop_gain(case, f_khz)):
        assert figs["t_mag_%dkhz" % round(f)] == pytest.approx(abs(g), rel=0.002)
        deg = np.degrees(np.angle(g))
        deg = deg - 360 if deg > 0 else deg
        assert figs["t_deg_%dkhz" % round(f)] == pytest.approx(deg, abs=0.1)
    assert figs["env_pre_span_pct"] < 1.0


@pytest.mark.parametrize("case", FAILING, ids=[c["id"] for c in FAILING])
def test_failing_record(tmp_path, case):
    record(tmp_path / "loopgain.txt", case)
    rc, figs = run(tmp_path)
    assert rc != 0 and not figs


def test_missing_file_fails(tmp_path):
    rc, figs = run(tmp_path)
    assert rc != 0 and not figs


@pytest.mark.parametrize("how", ["text", "missing_column", "nan"])
def test_garbled_file_fails(tmp_path, how):
    record(tmp_path / "loopgain.txt", BY_ID["known_280k"])
    garble(tmp_path / "loopgain.txt", how)
    rc, figs = run(tmp_path)
    assert rc != 0 and not figs

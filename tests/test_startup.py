"""Tests of benches/startup.py on synthetic startup runs (tests/cases/startup_cases.json).

Each test writes the three wrdata files that the startup bench would write into a temporary run
folder and runs the script there, as signoff does. Case c's pins are given as a DC level, an AC
peak at 10 MHz from a start time on, and piecewise-linear extra current on each pin; a case
without a "c" entry gets the default one, whose pins run at 80 uA DC and 40 uA peak.
"""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "startup_cases.json")))["cases"]


def write(path, t, e2, vdd, en):
    np.savetxt(path, np.column_stack([t, e2, t, vdd, t, en]))


def stimuli(case, vdd, end_us=None):
    """Time, vdd and en of the bench's case a or b."""
    if case == "a":
        t = np.linspace(0, end_us or 15.0, 7501) * 1e-6
        v = vdd * np.minimum(t / 10e-6, 1)
        return t, v, v
    t = np.linspace(0, end_us or 6.505, 3253) * 1e-6
    v = vdd * np.minimum(t / 0.5e-6, 1)
    en = vdd * np.clip((t - 1.5e-6) / 10e-9, 0, 1)
    return t, v, en


DEFAULT_C = {"dc_i": 80, "dc_q": 80, "peak": 40, "start_us": 32}


def pins_c(c, vdd):
    """t, i(vli), i(vlq) and vdd of case c: vdd over ramp_us (30), the run to end_us (44)."""
    ramp, end = c.get("ramp_us", 30.0), c.get("end_us", 44.0)
    t = np.arange(0, round(end * 1000) + 1) * 1e-9
    v = vdd * np.minimum(t / (ramp * 1e-6), 1)
    on = t >= c["start_us"] * 1e-6
    w = 2 * np.pi * 10e6 * t
    pin_i = np.where(on, c["dc_i"] + c["peak"] * np.sin(w), 0.0)
    pin_q = np.where(on, c["dc_q"] - c.get("peak_q", c["peak"]) * np.cos(w), 0.0)
    for name, pin in (("extra_i", pin_i), ("extra_q", pin_q)):
        if name in c:
            pt = np.array(c[name], dtype=float)
            pin += np.interp(t, pt[:, 0] * 1e-6, pt[:, 1], left=0, right=0)
    return t, -pin_i * 1e-6, -pin_q * 1e-6, v


def run(folder):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "startup.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figs[k.strip()] = float(v)
    return p.returncode, figs


@pytest.mark.parametrize("c", CASES, ids=[c["id"] for c in CASES])
def test_startup(tmp_path, c):
    for case in ("a", "b"):
        points = c[case]
        path = tmp_path / ("startup_%s.txt" % case)
        if points is None:
            continue
        if points == "garbled":
            path.write_text("time e2\n0 0 1 x\n")
            continue
        t, v, en = stimuli(case, c["vdd"], c.get(case + "_end_us"))
        pt = np.array(points, dtype=float)
        e2 = np.interp(t, pt[:, 0] * 1e-6, pt[:, 1] * 1e-3)
        write(path, t, e2, v, en)
    path = tmp_path / "startup_c.txt"
    spec = c.get("c", DEFAULT_C)
    if spec == "garbled":
        path.write_text("time i\n0 0 1 x\n")
    elif spec is not None:
        t, i_i, i_q, v = pins_c(spec, c["vdd"])
        np.savetxt(path, np.column_stack([t, i_i, t, i_q, t, v]))
    rc, f = run(tmp_path)
    if c.get("fails"):
        assert rc != 0 and not f
        return
    assert rc == 0
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=2e-3, rel=1e-3 if k.endswith("_ua") else 0), k

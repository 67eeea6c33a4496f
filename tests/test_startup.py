"""Tests of benches/startup.py on synthetic startup runs (tests/cases/startup_cases.json).

Each test writes the two wrdata files that the startup bench would write into a temporary run
folder and runs the script there, as signoff does.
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
    rc, f = run(tmp_path)
    if c.get("fails"):
        assert rc != 0 and not f
        return
    assert rc == 0
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=2e-3), k

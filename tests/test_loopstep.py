"""Tests of benches/loopstep.py on synthetic envelopes whose overshoot is known."""
import os

import numpy as np
import pytest

from test_posts import run as run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_STEP = 8e-6


def run(folder):
    return run_post("loopstep.py", folder)


def write(folder, overshoot, phase=0.0, change=4e-6, f=10e6, t_end=14e-6):
    """Pin I with an envelope that steps by change after the edge, with a damped ringing whose
    first peak passes the final value by overshoot (a fraction of the change)."""
    t = np.arange(0, t_end, 0.5e-9)
    tau = 1.0e-6
    after = t - (T_STEP + 0.5e-6)
    ring = np.where(after > 0, 1 - np.exp(-after / tau) * np.cos(np.pi * after / (2 * tau)), 0)
    # scale the ringing so that its largest value is 1 + overshoot
    peak = ring.max()
    ring = np.where(ring > 1, 1 + (ring - 1) * overshoot / (peak - 1), ring) if peak > 1 else ring
    env = 40e-6 + change * ring
    dc = 80e-6 + 8e-6 * np.clip((t - T_STEP) / 0.5e-6, 0, 1)
    x = dc + env * np.cos(2 * np.pi * f * t + phase)
    zeros = np.zeros_like(t)
    np.savetxt(os.path.join(folder, "loopstep.txt"),
               np.column_stack([t, -x, t, zeros, t, zeros, t, zeros]))


def test_known_overshoot(tmp_path):
    write(tmp_path, 0.20)
    rc, f = run(tmp_path)
    assert rc == 0
    assert f["overshoot_pct"] == pytest.approx(20, abs=2)
    assert f["env_before_ua"] == pytest.approx(40, abs=0.3)
    assert f["env_final_ua"] == pytest.approx(44, abs=0.3)


def test_twice_the_overshoot_reads_twice(tmp_path):
    write(tmp_path, 0.40)
    rc, f = run(tmp_path)
    assert rc == 0
    assert f["overshoot_pct"] == pytest.approx(40, abs=3)


def test_phase_of_the_edge_does_not_move_it(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    write(a, 0.20, phase=0.0)
    write(b, 0.20, phase=np.pi / 2)
    fa, fb = run(a)[1], run(b)[1]
    assert abs(fa["overshoot_pct"] - fb["overshoot_pct"]) < 3


def test_falling_step(tmp_path):
    write(tmp_path, 0.15, change=-4e-6)
    rc, f = run(tmp_path)
    assert rc == 0
    assert f["overshoot_pct"] == pytest.approx(15, abs=2)


def test_no_step_fails(tmp_path):
    write(tmp_path, 0.0, change=0.1e-6)
    rc, f = run(tmp_path)
    assert rc != 0 and not f


def test_missing_file_fails(tmp_path):
    rc, f = run(tmp_path)
    assert rc != 0 and not f


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loopstep.txt").write_text("not a waveform\n")
    rc, f = run(tmp_path)
    assert rc != 0 and not f

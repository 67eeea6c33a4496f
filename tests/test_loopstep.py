"""Tests of benches/loopstep.py on synthetic envelopes whose overshoot and supply-step deviation
are known (the supply cases in tests/cases/loopstep.json)."""
import json
import os

import numpy as np
import pytest

from test_posts import run as run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "loopstep.json")))
T_STEP = 8e-6
T_SUPPLY = 14e-6
T_END = 20e-6


def run(folder):
    return run_post("loopstep.py", folder)


def alpha(u):
    """A bump that peaks at 1 for u = 1 and decays to nothing."""
    return np.where(u > 0, u * np.exp(1 - u), 0.0)


def write(folder, overshoot, phase=0.0, change=4e-6, f=10e6, t_end=T_END, dev_i=0.0,
          dev_q=0.0, tau_us=0.4, dc_move=0.005, no_q=False):
    """Pin I with an envelope that steps by change after the iamp edge, with a damped ringing
    whose first peak passes the final value by overshoot (a fraction of the change); after the
    supply step each pin's envelope moves by dc_move and deviates from its new value by dev_i and
    dev_q at the bump's peak. Pin Q lags I by 90 deg."""
    t = np.arange(0, t_end, 0.5e-9)
    tau = 1.0e-6
    after = t - (T_STEP + 0.5e-6)
    ring = np.where(after > 0, 1 - np.exp(-after / tau) * np.cos(np.pi * after / (2 * tau)), 0)
    # scale the ringing so that its largest value is 1 + overshoot
    peak = ring.max()
    ring = np.where(ring > 1, 1 + (ring - 1) * overshoot / (peak - 1), ring) if peak > 1 else ring
    env = 40e-6 + change * ring
    u = (t - T_SUPPLY) / (tau_us * 1e-6)
    settle = np.where(u > 0, 1 - np.exp(-u / 0.5), 0.0)
    final = env * (1 + dc_move * settle)
    env_i = final * (1 + dev_i * alpha(u))
    env_q = final * (1 + dev_q * alpha(u))
    dc = 80e-6 + 8e-6 * np.clip((t - T_STEP) / 0.5e-6, 0, 1)
    x = dc + env_i * np.cos(2 * np.pi * f * t + phase)
    y = dc + env_q * np.cos(2 * np.pi * f * t + phase - np.pi / 2)
    zeros = np.zeros_like(t)
    cols = [t, -x, t, zeros, t, zeros, t, zeros]
    if not no_q:
        cols += [t, -y]
    np.savetxt(os.path.join(folder, "loopstep.txt"), np.column_stack(cols))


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


def test_supply_step_does_not_move_the_overshoot(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    write(a, 0.20)
    write(b, 0.20, dev_i=0.15, dev_q=-0.2)
    fa, fb = run(a)[1], run(b)[1]
    assert fa["overshoot_pct"] == fb["overshoot_pct"]
    assert fa["env_final_ua"] == fb["env_final_ua"]


@pytest.mark.parametrize("case", CASES["supply"], ids=lambda c: c["id"])
def test_supply_deviation(tmp_path, case):
    kw = {k: case[k] for k in ("dev_i", "dev_q", "tau_us", "dc_move", "no_q") if k in case}
    if "t_end_us" in case:
        kw["t_end"] = case["t_end_us"] * 1e-6
    write(tmp_path, 0.10, **kw)
    rc, f = run(tmp_path)
    if case.get("fails"):
        assert rc != 0 and not f
        return
    assert rc == 0
    for name, value in case["expect"].items():
        assert f[name] == pytest.approx(value, abs=case["tol"]), name


def test_twice_the_deviation_reads_twice(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    write(a, 0.10, dev_i=0.03, dev_q=-0.05)
    write(b, 0.10, dev_i=0.06, dev_q=-0.10)
    fa, fb = run(a)[1], run(b)[1]
    assert fb["supply_dev_pct"] == pytest.approx(2 * fa["supply_dev_pct"], rel=0.05)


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


def test_truncated_file_fails(tmp_path):
    write(tmp_path, 0.10, dev_i=0.06, dev_q=0.06)
    p = tmp_path / "loopstep.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[: len(lines) // 2] + ["1.2e-05 -8e-05 1.2e-05"]) + "\n")
    rc, f = run(tmp_path)
    assert rc != 0 and not f

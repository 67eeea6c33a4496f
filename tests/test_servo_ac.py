"""Tests of benches/servo_ac.py on synthetic ac data whose crossover, margin, zero and pole are
known in closed form.

The servo is H = kp*(1 + wz/s)/(1 + s/wp) and the plant with the detector -k/s, so the loop gain
L = kp*k/s*(1 + wz/s)/(1 + s/wp). With k chosen so that |L(j*wc)| = 1, the margin is
90 - atan(wz/wc) - atan(wc/wp) degrees. The servo's phase -atan(fz/f) - atan(f/fp) is -45 deg
at the roots of f**2/fp - (1 - fz/fp)*f + fz = 0, the lower one read as the zero and the upper
one as the pole.
"""
import numpy as np
import pytest

from test_posts import run as run_post

F = np.logspace(3, 8, 201)


def run(folder):
    return run_post("servo_ac.py", folder)


def loop(fc, kp=0.6, fz=50e3, fp=8e6):
    s = 2j * np.pi * F
    wc, wz, wp = 2 * np.pi * fc, 2 * np.pi * fz, 2 * np.pi * fp
    k = wc * np.sqrt(1 + (wc / wp) ** 2) / np.sqrt(1 + (wz / wc) ** 2) / kp
    h = kp * (1 + wz / s) / (1 + s / wp)
    vpk = -k / s
    pm = 90 - np.degrees(np.arctan(wz / wc) + np.arctan(wc / wp))
    return h * vpk, vpk, pm, h


def minus45(fz, fp):
    b = 1 - fz / fp
    r = np.sqrt(b * b - 4 * fz / fp)
    return (b - r) * fp / 2, (b + r) * fp / 2


def gain(f, kp=0.6, fz=50e3, fp=8e6):
    return kp * np.sqrt(1 + (fz / f) ** 2) / np.sqrt(1 + (f / fp) ** 2)


def write(path, fc_a, fc_b, **servo):
    out_a, pk_a, pm_a, h = loop(fc_a, **servo)
    out_b, _, pm_b, _ = loop(fc_b, **servo)
    cols = [out_a, np.ones_like(F), out_b, np.ones_like(F), pk_a]
    arr = []
    for c in cols:
        arr += [F, c.real, c.imag]
    arr = np.column_stack(arr)
    np.savetxt(path, arr)
    return pm_a, pm_b, h


@pytest.mark.parametrize("fc_a, fc_b", [(200e3, 420e3), (420e3, 200e3)])
def test_known_loop(tmp_path, fc_a, fc_b):
    pm_a, pm_b, _ = write(tmp_path / "servo_ac.txt", fc_a, fc_b)
    rc, figs = run(tmp_path)
    assert rc == 0
    assert figs["fc_a_khz"] == pytest.approx(fc_a / 1e3, rel=0.01)
    assert figs["fc_b_khz"] == pytest.approx(fc_b / 1e3, rel=0.01)
    assert figs["pm_a_deg"] == pytest.approx(pm_a, abs=0.3)
    assert figs["pm_b_deg"] == pytest.approx(pm_b, abs=0.3)
    assert figs["pm_min_deg"] == pytest.approx(min(pm_a, pm_b), abs=0.3)
    fz, fp = minus45(50e3, 8e6)
    assert figs["fz_khz"] == pytest.approx(fz / 1e3, rel=0.005)
    assert figs["fp_mhz"] == pytest.approx(fp / 1e6, rel=0.005)
    assert figs["servo_kp"] == pytest.approx(gain(fz) / np.sqrt(2), rel=0.005)
    g40 = gain(40e6)
    assert figs["servo_40m_db"] == pytest.approx(20 * np.log10(g40), abs=0.05)
    assert figs["vk_ripple_mv"] == pytest.approx(12 * g40, rel=0.005)


def test_zero_and_pole_not_swapped(tmp_path):
    write(tmp_path / "servo_ac.txt", 250e3, 500e3, fz=25e3, fp=16e6)
    rc, figs = run(tmp_path)
    assert rc == 0
    fz, fp = minus45(25e3, 16e6)
    assert figs["fz_khz"] == pytest.approx(fz / 1e3, rel=0.005)
    assert figs["fp_mhz"] == pytest.approx(fp / 1e6, rel=0.005)


def test_missing_file_fails(tmp_path):
    rc, figs = run(tmp_path)
    assert rc != 0 and figs == {}


def test_garbled_file_fails(tmp_path):
    (tmp_path / "servo_ac.txt").write_text("1e3 0.5 0.1\n2e3 nonsense\n")
    rc, figs = run(tmp_path)
    assert rc != 0 and figs == {}


def test_loop_that_never_crosses_fails(tmp_path):
    write(tmp_path / "servo_ac.txt", 200e3, 420e3)
    d = np.loadtxt(tmp_path / "servo_ac.txt")
    d[:, 7] *= 1e9
    d[:, 8] *= 1e9
    np.savetxt(tmp_path / "servo_ac.txt", d)
    rc, figs = run(tmp_path)
    assert rc != 0 and figs == {}

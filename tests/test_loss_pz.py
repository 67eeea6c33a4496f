"""Tests of benches/blocks/loss_pz.py on responses with known poles."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(folder, k, sigma, f0):
    f = np.linspace(5e6, 15e6, 801)
    s = 2j * np.pi * f
    w = 2 * np.pi * f0
    h = (1 + s / (3 * w)) / ((s - sigma) ** 2 + w * w)
    np.savetxt(os.path.join(folder, "pz_%d.txt" % k), np.column_stack([f, h.real, h.imag]))


def run(folder):
    e = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "blocks", "loss_pz.py")],
                       env=e, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        key, _, v = line.partition(" = ")
        figs[key.strip()] = float(v)
    return p.returncode, figs


@pytest.mark.parametrize("sigma", [-3e6, -0.4e6, 0.8e6])
def test_known_pole_pair(tmp_path, sigma):
    write(tmp_path, 0, sigma, 9.2e6)
    rc, f = run(tmp_path)
    assert rc == 0
    assert f["sigma_0"] == pytest.approx(sigma, abs=0.02e6)
    assert f["f_0"] == pytest.approx(9.2, abs=0.01)


def test_two_files_in_order(tmp_path):
    write(tmp_path, 0, -1e6, 9e6)
    write(tmp_path, 1, -2e6, 10e6)
    rc, f = run(tmp_path)
    assert rc == 0
    assert f["sigma_0"] == pytest.approx(-1e6, abs=0.02e6)
    assert f["sigma_1"] == pytest.approx(-2e6, abs=0.02e6)


def test_missing_file_fails(tmp_path):
    rc, f = run(tmp_path)
    assert rc != 0 and not f

"""Tests of the second band's windows and of the band benches' post scripts (bandpin.py,
bandchange.py) on synthetic waveforms whose figures are known (tests/cases/band.json)."""
import json
import os

import numpy as np
import pytest

from test_posts import osc_traces, run, write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "band.json")))


def band_env(c):
    return {"SIGNOFF_BAND": "1"} if c["band"] else {}


@pytest.mark.parametrize("c", CASES["fft"], ids=[c["id"] for c in CASES["fft"]])
def test_fft_band_window(tmp_path, c):
    t = np.arange(0, c["t_end_us"] * 1e-6, 2e-9)
    osc = {"f_mhz": c["f_mhz"], "peak_ua": 40, "phase_i_q_deg": 90, "idd_ma": 0.5}
    write_wrdata(tmp_path / "osc.txt", t, osc_traces(t, osc))
    rc, f = run("fft.py", tmp_path, env=band_env(c))
    assert rc == 0
    if c["expect_freq_mhz"] is None:
        assert "freq_mhz" not in f and "quad_err_deg" not in f
    else:
        assert f["freq_mhz"] == pytest.approx(c["expect_freq_mhz"], abs=0.002)
        assert f["quad_err_deg"] == pytest.approx(0, abs=0.02)


def sine_files(folder, c, names):
    t = np.arange(0, c["t_end_us"] * 1e-6, 1e-9)
    for name, f_mhz in names:
        x = 80e-6 + c.get("peak_ua", 40) * 1e-6 * np.cos(2 * np.pi * f_mhz * 1e6 * t)
        write_wrdata(folder / name, t, [-x])


@pytest.mark.parametrize("c", CASES["tempco"], ids=[c["id"] for c in CASES["tempco"]])
def test_tempco_band(tmp_path, c):
    sine_files(tmp_path, c, [("tempco_%s.txt" % k, f) for k, f in c["f_mhz"].items()])
    rc, f = run("tempco.py", tmp_path, env=band_env(c))
    if c.get("fails"):
        assert rc != 0 and not f
        return
    assert rc == 0
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=0.002)


@pytest.mark.parametrize("c", CASES["bandpin"], ids=[c["id"] for c in CASES["bandpin"]])
def test_bandpin(tmp_path, c):
    sine_files(tmp_path, c, [("bandpin.txt", c["f_mhz"])])
    rc, f = run("bandpin.py", tmp_path, env=band_env(c))
    if c.get("fails"):
        assert rc != 0 and not f
        return
    assert rc == 0
    assert f["freq_mhz"] == pytest.approx(c["expect_freq_mhz"], abs=0.002)


def bandchange_file(path, c):
    """Pin I at f1 with a 40 uA envelope until t_c; then at f2, its envelope dropped by dip (a
    fraction) and recovering with tau_us; the band pin steps at t_c over 10 ns."""
    t = np.arange(0, c["t_end_us"] * 1e-6, 1e-9)
    t_c = c["t_c_us"] * 1e-6
    after = np.maximum(t - t_c, 0)
    env = 40e-6 * np.where(t < t_c, 1.0, 1 - c["dip"] * np.exp(-after / (c["tau_us"] * 1e-6)))
    w1, w2 = 2 * np.pi * c["f1_mhz"] * 1e6, 2 * np.pi * c["f2_mhz"] * 1e6
    phase = np.where(t < t_c, w1 * t, w1 * t_c + w2 * after)
    pin = 80e-6 + env * np.cos(phase)
    band = 2.75 * np.clip((t - t_c) / 10e-9, 0, 1)
    if c.get("start_high"):
        # the pin tied to vdd from the supply's 0.5 us ramp, then low from t_c
        band = 2.75 * np.clip(t / 0.5e-6, 0, 1) - band
    flat = np.zeros_like(t)
    write_wrdata(path, t, [-pin, -pin, band, flat + 0.8, flat + 0.6, flat + 0.6])


@pytest.mark.parametrize("c", CASES["bandchange"], ids=[c["id"] for c in CASES["bandchange"]])
def test_bandchange(tmp_path, c):
    bandchange_file(tmp_path / "bandchange.txt", c)
    rc, f = run("bandchange.py", tmp_path)
    if c.get("fails"):
        assert rc != 0 and not f
        return
    assert rc == 0
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=c["tol"][k])

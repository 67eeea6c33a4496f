"""Tests of the benches' post scripts on synthetic waveforms whose figures are known.

The cases (tests/cases/posts.json) give the waveform's parameters; each test writes the file that
the bench would write into a temporary run folder and runs the script there, as signoff does.
"""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "posts.json")))


def _proc(script, folder, env=None, argv=()):
    e = dict(os.environ, SIGNOFF_DIR=str(folder))
    e.update(env or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *argv], env=e,
                          capture_output=True, text=True)


def run(script, folder, env=None, argv=()):
    p = _proc(script, folder, env, argv)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figs[k.strip()] = float(v)
    return p.returncode, figs


def judged(script, folder, c):
    """The figures of script run in folder, held to case c: none where c fails, else each of c's
    expect within its tol (None where c fails)."""
    rc, f = run(script, folder)
    if c.get("fails"):
        assert rc != 0 and not f
        return None
    assert rc == 0
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=c["tol"][k]), k
    return f


def pins(t, c):
    """Load-source currents (negative: the pins sink) for an osc-like case."""
    w = 2 * np.pi * c["f_mhz"] * 1e6
    a = c["peak_ua"] * 1e-6
    ph_q = np.radians(c["phase_i_q_deg"])
    h2 = c.get("hd2_pct", 0) / 100
    # an envelope that moves by drift_pct across the last 5.9 us (the osc window)
    a = a * (1 + c.get("drift_pct", 0) / 100 * (t - t[-1] + 2.95e-6) / 5.9e-6)
    # or a limit cycle of cos_pct and period cos_period_us centred on the window
    if "cos_pct" in c:
        a = a * (1 + c["cos_pct"] / 100 * np.cos(2 * np.pi * (t - t[-1] + 2.95e-6)
                                                 / (c["cos_period_us"] * 1e-6)))
    # or one that starts off by step_pct at the en edge (1 us) and returns with tau_us
    if "tau_us" in c:
        a = a * (1 + c["step_pct"] / 100 * np.exp(-np.maximum(t - 1e-6, 0) / (c["tau_us"] * 1e-6)))
    i_i = c.get("dc_i_ua", 80) * 1e-6 + a * (np.cos(w * t) + h2 * np.cos(2 * w * t))
    # Q's swing, when the case gives it, scales with I's envelope
    a_q = a * c.get("peak_q_ua", c["peak_ua"]) / c["peak_ua"]
    i_q = c.get("dc_q_ua", 80) * 1e-6 + a_q * (np.cos(w * t - ph_q) + h2 * np.cos(2 * (w * t - ph_q)))
    return -i_i, -i_q


def osc_traces(t, c):
    """The nine traces of osc.txt for a case: the pins, idd, vk, vpk, vref, en and the trims."""
    i_i, i_q = pins(t, c)
    ripple = np.sin(8 * np.pi * c["f_mhz"] * 1e6 * t)
    # vk: a drift of 5 mV over the run, which is no ripple, and a ripple at 4*f0
    vk = 0.9 + 5e-3 * t / t[-1] + c.get("vk_pp_mv", 0) / 2e3 * ripple
    # vpk: vref plus its offset, with a 1 mV refresh ripple that averages out
    vref = np.full_like(t, c.get("vref_v", 0.0))
    vpk = vref + c.get("vpk_vref_mv", 0.0) * 1e-3 + 1e-3 * ripple
    traces = [i_i, i_q, np.full_like(t, -c["idd_ma"] * 1e-3), vk, vpk, vref]
    if not c.get("no_en"):
        traces.append(np.where(t >= 1e-6, 2.75, 0.0))
    if not c.get("no_en") and not c.get("no_trims"):
        # each trim a level with a ripple at f0, which averages out over whole cycles
        f_ripple = np.sin(2 * np.pi * c["f_mhz"] * 1e6 * t)
        traces.append(c.get("trim_i", 0.0) + 0.01 * f_ripple)
        traces.append(c.get("trim_q", 0.0) - 0.02 * f_ripple)
    return traces


def write_wrdata(path, t, cols):
    arr = []
    for c in cols:
        arr += [t, c]
    np.savetxt(path, np.column_stack(arr))


@pytest.mark.parametrize("c", CASES["fft"], ids=[c["id"] for c in CASES["fft"]])
def test_fft(tmp_path, c):
    t = np.arange(0, c["t_end_us"] * 1e-6, 0.5e-9)
    write_wrdata(tmp_path / "osc.txt", t, osc_traces(t, c))
    rc, f = run("fft.py", tmp_path)
    if c.get("fails"):
        assert rc != 0 and not f
        return
    if c.get("window_fails"):
        # a failed window prints its DC figures and no spectral one
        assert rc == 0
        for k in ("freq_mhz", "thd_i_pct", "quad_err_deg", "phase_i_q_deg", "t_env1_us"):
            assert k not in f, k
        for k, v in c.get("dc_expect", {}).items():
            assert f[k] == pytest.approx(v, abs=c["tol"].get(k, 1e-3)), k
        return
    assert rc == 0
    for k, v in c["expect"].items():
        assert f[k] == pytest.approx(v, abs=c["tol"].get(k, 1e-3)), k
    for k in c.get("absent", []):
        assert k not in f, k


def garble(path, how):
    """Spoil one line in the middle of a wrdata file."""
    lines = open(path).read().splitlines()
    k = len(lines) // 2
    fields = lines[k].split()
    if how == "text":
        fields[3] = "1.2e-5uA"
    elif how == "missing_column":
        fields = fields[:-1]
    elif how == "nan":
        fields[1] = "nan"
    else:
        raise ValueError(how)
    lines[k] = " ".join(fields)
    open(path, "w").write("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["text", "missing_column", "nan"])
def test_fft_garbled_fails(tmp_path, how):
    c = CASES["fft"][0]
    t = np.arange(0, c["t_end_us"] * 1e-6, 0.5e-9)
    write_wrdata(tmp_path / "osc.txt", t, osc_traces(t, c))
    garble(tmp_path / "osc.txt", how)
    rc, f = run("fft.py", tmp_path)
    assert rc != 0 and not f


@pytest.mark.parametrize("c", CASES["envelope"], ids=[c["id"] for c in CASES["envelope"]])
def test_envelope(tmp_path, c):
    t = np.arange(0, c["t_end_us"] * 1e-6, 0.5e-9)
    w = 2 * np.pi * 10e6
    t_en = 1.5e-6
    tau = c["tau_us"] * 1e-6
    env = np.where(t > t_en, 40e-6 * (1 - (1 - c["start"]) * np.exp(-(t - t_en) / tau)), 0)
    i_i = -(80e-6 + env * np.cos(w * t))
    i_q = -(80e-6 + env * np.sin(w * t))
    en = np.where(t > t_en, 2.75, 0.0)
    write_wrdata(tmp_path / "settle.txt", t, [i_i, i_q, en])
    rc, f = run("envelope.py", tmp_path)
    assert rc == 0
    # the envelope stays outside 10% of final until (1 - start)*exp(-t/tau) = 0.1
    expect = tau * np.log((1 - c["start"]) / 0.1) * 1e6
    assert f["t_settle_us"] == pytest.approx(expect, abs=0.15)
    assert f["m_start_max"] == pytest.approx(0.5, abs=0.02)


def test_envelope_dc_step_is_not_modulation(tmp_path):
    # pins at 0 until the enable edge, their DC up at once, the oscillation from 1 us later
    t = np.arange(0, 12e-6, 0.5e-9)
    t_en = 1.5e-6
    dc = np.where(t > t_en, 80e-6, 0)
    ac = np.where(t > t_en + 1e-6, 30e-6, 0) * np.cos(2 * np.pi * 10e6 * t)
    en = np.where(t > t_en, 2.75, 0.0)
    write_wrdata(tmp_path / "settle.txt", t, [-(dc + ac), -(dc + ac), en])
    rc, f = run("envelope.py", tmp_path)
    assert rc == 0
    assert f["m_start_max"] == pytest.approx(30 / 80, abs=0.02)


def settle_envelope(t, p, t_en):
    """One pin's envelope in A: exp (from_ua to to_ua with tau_us), const, ramp (from_ua at the
    en edge to to_ua at the end), late (a fast rise to ua, entering 10% under it at entry_us)."""
    s = t - t_en
    kind = p["kind"]
    if kind == "exp":
        e = p["to_ua"] + (p["from_ua"] - p["to_ua"]) * np.exp(-s / (p["tau_us"] * 1e-6))
    elif kind == "const":
        e = np.full_like(t, p["ua"])
    elif kind == "ramp":
        e = p["from_ua"] + (p["to_ua"] - p["from_ua"]) * s / (t[-1] - t_en)
    elif kind == "late":
        rise = p["rise_us"] * 1e-6
        tc = p["entry_us"] * 1e-6 - rise * np.log(9)
        e = p["ua"] * np.exp(-np.logaddexp(0, -(t - tc) / rise))
    return np.where(t > t_en, e, 0) * 1e-6


def settle_file(path, c):
    """The first columns of settle.sp's settle.txt: en at 1 us, the pins at 80 uA DC, Q lagging
    I, then vk."""
    t = np.arange(0, c.get("t_end_us", 12) * 1e-6, 0.5e-9)
    t_en = 1e-6
    w = 2 * np.pi * c.get("f_mhz", 10) * 1e6
    i_i = -(80e-6 + settle_envelope(t, c["i"], t_en) * np.cos(w * t))
    i_q = -(80e-6 + settle_envelope(t, c["q"], t_en) * np.sin(w * t))
    en = np.where(t > t_en, 2.5, 0.0)
    write_wrdata(path, t, [i_i, i_q, en, 0.9 + 0 * t])


@pytest.mark.parametrize("c", CASES["settle"], ids=[c["id"] for c in CASES["settle"]])
def test_settle_shapes(tmp_path, c):
    settle_file(tmp_path / "settle.txt", c)
    judged("envelope.py", tmp_path, c)


@pytest.mark.parametrize("how", ["text", "missing_column", "nan"])
def test_settle_garbled_fails(tmp_path, how):
    settle_file(tmp_path / "settle.txt", CASES["settle"][0])
    garble(tmp_path / "settle.txt", how)
    rc, f = run("envelope.py", tmp_path)
    assert rc != 0 and not f


def test_envelope_without_en_fails(tmp_path):
    t = np.arange(0, 12e-6, 0.5e-9)
    write_wrdata(tmp_path / "settle.txt", t, [-(80e-6 + 40e-6 * np.cos(6.3e7 * t))] * 2)
    rc, f = run("envelope.py", tmp_path)
    assert rc != 0 and not f


def test_tempco(tmp_path):
    c = CASES["tempco"]
    t = np.arange(0, 11e-6, 0.5e-9)
    for key, f_mhz in c["f_mhz"].items():
        write_wrdata(tmp_path / ("tempco_%s.txt" % key), t,
                     [-(80e-6 + 40e-6 * np.cos(2 * np.pi * f_mhz * 1e6 * t))])
    rc, f = run("tempco.py", tmp_path)
    assert rc == 0
    assert f["drift_pct"] == pytest.approx(c["drift_pct"], abs=0.01)
    assert f["f_min_mhz"] == pytest.approx(min(c["f_mhz"].values()), abs=0.002)
    assert f["f_max_mhz"] == pytest.approx(max(c["f_mhz"].values()), abs=0.002)


def test_tempco_missing_file_fails(tmp_path):
    rc, f = run("tempco.py", tmp_path)
    assert rc != 0 and not f


def damp_wave(t, damping_deg, pin_lag_deg, temp=27.0):
    """V(c2) and i(vlq) of integ_ni_damp for a known damping angle and pin lag."""
    w = 2 * np.pi * 9.6e6
    vt = 1.018 * 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    # I_I = 10u + 5u*cos(w (t - 5 us)); a lossless integrator's I_Q lags it by 90 degrees
    ph = w * (t - 5e-6) - np.radians(90 + damping_deg)
    i_q = 10e-6 + 5e-6 * np.cos(ph)
    v_c2 = vt * np.log(i_q / 1e-18)
    # the pin sinks 8*(2*I_DC - I_Q), pin_lag_deg behind the state
    pin = 8 * (20e-6 - (10e-6 + 5e-6 * np.cos(ph - np.radians(pin_lag_deg))))
    return v_c2, -pin


@pytest.mark.parametrize("c", CASES["damp"], ids=[c["id"] for c in CASES["damp"]])
def test_damp(tmp_path, c):
    t = np.arange(0, 12e-6, 0.2e-9)
    write_wrdata(tmp_path / "damp.txt", t, list(damp_wave(t, c["damping_deg"], c["pin_lag_deg"])))
    rc, f = run("damp.py", tmp_path, {"SIGNOFF_TEMP": "27"})
    assert rc == 0
    assert f["damping_signed_deg"] == pytest.approx(c["damping_deg"], abs=0.01)
    assert f["damping_deg"] == pytest.approx(abs(c["damping_deg"]), abs=0.01)
    # the inverted pin reads 180 degrees off the state
    assert f["pin_lag_deg"] == pytest.approx(c["pin_lag_deg"] - 180, abs=0.05)


def test_damp_missing_or_short_fails(tmp_path):
    rc, f = run("damp.py", tmp_path)
    assert rc != 0 and not f
    t = np.arange(0, 9e-6, 0.2e-9)
    write_wrdata(tmp_path / "damp.txt", t, list(damp_wave(t, 0.3, 2.0)))
    rc, f = run("damp.py", tmp_path)
    assert rc != 0 and not f


@pytest.mark.parametrize("c", CASES["ugf"], ids=[c["id"] for c in CASES["ugf"]])
def test_ugf(tmp_path, c):
    t = np.arange(0, 7.7e-6, 0.2e-9)
    i_i = 10e-6 + c["amp_ua"] * 1e-6 * np.cos(2 * np.pi * 9.6e6 * t + 0.7)
    write_wrdata(tmp_path / "gain.txt", t, [-8 * (20e-6 - i_i)])
    rc, f = run("ugf.py", tmp_path)
    assert rc == 0
    assert f["ugf_mhz"] == pytest.approx(c["ugf_mhz"], rel=1e-3)


def test_ugf_missing_or_short_fails(tmp_path):
    rc, f = run("ugf.py", tmp_path)
    assert rc != 0 and not f
    t = np.arange(0, 7e-6, 0.2e-9)
    write_wrdata(tmp_path / "gain.txt", t, [-80e-6 + 0 * t])
    rc, f = run("ugf.py", tmp_path)
    assert rc != 0 and not f


def plant_wave(t, c):
    """Pin I of a plant_preset run: the pins' DC step as the rails start, then the released
    oscillation at 40 uA growing at sigma_per_s."""
    w = 2 * np.pi * 9.5e6
    t_rel = c["release_us"] * 1e-6
    dc = 3.5e-6 + (80e-6 - 3.5e-6) * np.clip((t - c["dc_step_us"] * 1e-6) / 0.2e-6, 0, 1)
    grow = np.exp(c["sigma_per_s"] * (t - t_rel))
    ac = np.where(t > t_rel, 40e-6 * grow * np.cos(w * (t - t_rel)), 0)
    return -(dc + ac)


@pytest.mark.parametrize("c", CASES["plant"], ids=[c["id"] for c in CASES["plant"]])
def test_plant_preset(tmp_path, c):
    t = np.arange(0, 5e-6, 0.5e-9)
    write_wrdata(tmp_path / "plant_0.txt", t, [plant_wave(t, c), 0.9 + 0 * t, 0.9 + 0 * t])
    rc, f = run("plant.py", tmp_path, argv=["--preset"])
    assert rc == 0
    assert f["sigma_preset"] == pytest.approx(c["sigma_per_s"], abs=0.02e6)

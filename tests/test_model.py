"""Tests of the model bench's measurements (benches/model.py) on synthetic waveforms whose
figures are known: the frequency from zero crossings, the envelope's settling, and the
integrator decks' fits. Cases: tests/cases/model.json."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "model.json")))
# the bias of the integrator decks at each corner's supply, as ptat_bias reads it there
IB = {2.5: 5.51e-6, 2.75: 7.81e-6, 3.0: 10.907e-6}


def grid(t1, step=1e-9):
    """An uneven time grid, as a simulator's."""
    rng = np.random.default_rng(7)
    dt = step * (0.5 + rng.random(int(t1 / step * 1.1)))
    t = np.cumsum(dt)
    return t[t <= t1]


@pytest.mark.parametrize("c", CASES["freq"])
def test_zero_cross_freq(c):
    t = grid(c["t1_us"] * 1e-6)
    x = (c["dc_ua"] + c["peak_ua"] * np.sin(2 * np.pi * c["f_mhz"] * 1e6 * t + 0.3)) * 1e-6
    f = model.zero_cross_freq(t, x, c["t0_us"] * 1e-6, c["t1_us"] * 1e-6, "case")
    assert abs(f / (c["f_mhz"] * 1e6) - 1) < 2e-5


def test_zero_cross_freq_too_few_cycles():
    c = CASES["freq_short"]
    t = grid(c["t1_us"] * 1e-6)
    x = np.sin(2 * np.pi * c["f_mhz"] * 1e6 * t)
    with pytest.raises(model.BenchError):
        model.zero_cross_freq(t, x, c["t0_us"] * 1e-6, c["t1_us"] * 1e-6, "case")


@pytest.mark.parametrize("c", CASES["settle"])
def test_settle_time(c):
    f = c["f_mhz"] * 1e6
    t = grid(40e-6, 2e-9)
    t = t[t >= 1e-6]
    tau = c["tau_us"] * 1e-6
    env = 40e-6 * (1 + c["step_pct"] / 100 * np.exp(-(t - 1e-6) / tau))
    x = env * np.cos(2 * np.pi * f * t)
    tc, hc = model.crest_envelope(t, x, f)
    ts, final = model.settle_time(tc, hc, 1e-6, c["band"])
    expect = tau * math.log(abs(c["step_pct"]) / 100 / c["band"])
    assert abs(final / 40e-6 - 1) < 1e-3
    # one crest a cycle: the reading is late by at most a period
    assert -0.02e-6 < ts - expect < 1.0 / f + 0.02e-6


def test_settle_time_not_settled():
    f = 9.5e6
    t = grid(20e-6, 2e-9)
    t = t[t >= 1e-6]
    # a limit cycle of the envelope: never within 10% of its mean
    env = 40e-6 * (1 + 0.5 * np.sin(2 * np.pi * 0.3e6 * t))
    tc, hc = model.crest_envelope(t, env * np.cos(2 * np.pi * f * t), f)
    ts, _ = model.settle_time(tc, hc, 1e-6, 0.10, 40e-6)
    assert ts > 18e-6


def write(folder, name, cols):
    with open(os.path.join(folder, name), "w") as fh:
        for row in zip(*cols):
            fh.write(" ".join("%.12e" % v for v in row) + "\n")


def band_times(c):
    """sc, the drive's frequency and its start in the case's band (the second's stretched); the
    drive at the case's f_drive_mhz where it names one, as model.py drives at the macro's."""
    sc = 2.0 if c.get("band") else 1.0
    f_dr = c["f_drive_mhz"] * 1e6 if "f_drive_mhz" in c else model.F_DRIVE / sc
    return sc, f_dr, model.stretched(model.T_DRIVE, sc)


@pytest.mark.parametrize("c", CASES["integ_inv"])
def test_fit_integ_inv(tmp_path, c):
    sc, f_dr, t_dr = band_times(c)
    t = grid(model.stretched(8.4e-6, sc), 0.5e-9 * sc)
    w = 2 * np.pi * f_dr
    a = model.AMP * c["ugf_mhz"] * 1e6 / f_dr
    # I_Q = I_DC + AMP*cos(w(t - T_DRIVE)); the inverting integrator's state leads it by 90
    # deg, less its excess lag; its mean drifts by drift_ua_per_us from the drive's start, as
    # the deck's loose servo lets it
    lead = math.radians(90 - c["excess_deg"])
    drift = c.get("drift_ua_per_us", 0.0) * (t - t_dr).clip(0) / sc
    ii = model.I_DC + drift + a * np.cos(w * (t - t_dr) + lead) * (t > t_dr)
    pin = -8 * (2 * model.I_DC - ii)
    # detector copies, I_DC - i and I_DC + i, at 0.96 of the state's AC; 'out' a log of I_I
    ac = ii - model.I_DC
    out = 1.4 + model.vt_at(c["temp"]) * np.log(ii / model.I_DC)
    vk = np.full_like(t, 0.7737)
    write(tmp_path, "inv.txt", [t, pin, t, model.I_DC - 0.96 * ac, t, model.I_DC + 0.96 * ac,
                                t, out, t, vk])
    p, s = model.fit_integ_inv(str(tmp_path), c["temp"], IB[c["vdd"]], sc, f_dr)
    assert abs(s["ugf_inv_mhz"] / c["ugf_mhz"] - 1) < 1e-3
    kg = 2 * math.pi * c["ugf_mhz"] * 1e6 * model.C_STATE * model.vt_at(c["temp"]) \
        / IB[c["vdd"]]
    assert abs(p["kg_inv"] / kg - 1) < 1e-3
    assert abs(s["det_copy_inv"] - 0.96) < 1e-3
    # a drifting mean's own curvature in the log of the state: within 0.06 deg, where the plain
    # fit errs by up to 0.31 deg at 0.9 uA/us
    assert abs(p["phi_inv"] - c["excess_deg"]) < (0.06 if "drift_ua_per_us" in c else 0.01)
    assert abs(s["vk_inv_drive_v"] - 0.7737) < 1e-9


def test_fundamental_drift():
    # a mean that rises 2 uA over the window moves a plain fit's phase; the fit with a line does
    # not (the integ_inv deck's drift at tt on the drawn core)
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    from sine_fit import fundamental
    f = model.F_DRIVE
    t = np.linspace(5.5e-6, 5.5e-6 + 21 / f, 21 * 64, endpoint=False)
    x = 10e-6 + 2e-6 * (t - t[0]) / (t[-1] - t[0]) + 5e-6 * np.cos(2 * np.pi * f * t)
    a, ph = model.fundamental_drift(t, x, f)
    assert abs(a / 5e-6 - 1) < 1e-6 and abs(ph) < 1e-6
    # (by up to 0.35 deg here, as the window's middle falls in the cycle)
    assert abs(fundamental(t, x, f)[1]) > 0.05


@pytest.mark.parametrize("c", CASES["integ_ni"])
def test_fit_integ_ni(tmp_path, c):
    sc, f_dr, t_dr = band_times(c)
    t = grid(model.stretched(8.4e-6, sc), 0.5e-9 * sc)
    w = 2 * np.pi * f_dr
    a = model.AMP * c["ugf_mhz"] * 1e6 / f_dr
    ph = w * (t - t_dr)
    # the drive's two diodes: V(in) lags the drive by drive_lag_deg; I_Q lags V(in)'s current
    # by 90 deg plus the excess; the copy is sunk, so i(vmo) = -I_Q
    vt = model.vt_at(c["temp"])
    lag_in = math.radians(c["drive_lag_deg"])
    vin = 1.4 + vt * np.log(1 + model.AMP / model.I_DC * np.cos(ph - lag_in))
    lag = lag_in + math.radians(90 + c["excess_deg"])
    iq = model.I_DC + a * np.cos(ph - lag)
    vc2 = 0.8 + vt * np.log(iq / model.I_DC)
    ac = iq - model.I_DC
    write(tmp_path, "ni.txt", [t, -iq, t, vc2, t, -8 * (2 * model.I_DC - iq),
                               t, model.I_DC - 1.02 * ac, t, model.I_DC + 1.02 * ac, t, vin])
    p, s = model.fit_integ_ni(str(tmp_path), c["temp"], IB[c["vdd"]], sc, f_dr)
    assert abs(s["ugf_ni_mhz"] / c["ugf_mhz"] - 1) < 1e-3
    assert abs(p["phi_ni"] - c["excess_deg"]) < 0.01
    assert abs(s["excess_ni_state_deg"] - c["excess_deg"]) < 0.05
    assert abs(s["excess_ni_drive_deg"] - c["excess_deg"] - c["drive_lag_deg"]) < 0.01
    assert abs(s["det_copy_ni"] - 1.02) < 1e-3


@pytest.mark.parametrize("c", CASES["integ_inv_gd"])
def test_fit_integ_inv_gd(tmp_path, c):
    sc = band_times(c)[0]
    t = grid(model.stretched(12e-6, sc), 5e-9 * sc)
    dvk = c["dvk_mv"] * 1e-3
    # vk moves over the step's first microsecond (two in the second band), then holds; a deck
    # whose servo still rings (ring_mv, decaying over ring_tau_us) is not read
    vk = c["vk_a"] + dvk * np.clip((t - model.stretched(7.0e-6, sc)) / (1e-6 * sc), 0, 1)
    if "ring_mv" in c:
        vk = vk + c["ring_mv"] * 1e-3 * np.exp(-(t - 1e-6) / (c["ring_tau_us"] * 1e-6 * sc)) \
            * np.sin(2 * np.pi * 0.65e6 / sc * t)
    nc = np.full_like(t, c["nc"])
    write(tmp_path, "gd.txt", [t, np.full_like(t, -80e-6), t, vk, t, nc])
    if c.get("fails"):
        with pytest.raises(model.BenchError):
            model.fit_integ_inv_gd(str(tmp_path), 27, IB[c["vdd"]], c["kg_inv"], sc)
        return
    p, s = model.fit_integ_inv_gd(str(tmp_path), 27, IB[c["vdd"]], c["kg_inv"], sc)
    gd = c["kg_inv"] * IB[c["vdd"]] * model.DI / model.I_DC / abs(dvk)
    assert abs(p["gd"] / gd - 1) < 1e-6
    assert abs(p["vk0"] - c["vk_a"]) < 1e-9
    assert abs(s["vk0_nc_mv"] - (c["vk_a"] - c["nc"]) * 1e3) < 1e-6


def test_drive():
    assert model.drive(11.399e6) == ".param fdrive=1.1399e+07\n"
    for f in (1e6, 25e6):
        with pytest.raises(model.BenchError):
            model.drive(f)
    # the two AC decks drive at fdrive from drive.spice, which model.py writes beside them
    for name in ("integ_inv", "integ_ni"):
        deck = open(os.path.join(ROOT, "benches", "model", name + ".sp")).read()
        assert ".include drive.spice" in deck and ".param f0={fdrive}" in deck


def test_integ_inv_gd_deck_reads_after_settling():
    # the deck's step comes after the first read window and before the second, each a whole
    # microsecond after the servo's ringing (model.py's windows)
    deck = open(os.path.join(ROOT, "benches", "model", "integ_inv_gd.sp")).read()
    assert ".param tdi={1u + 6u*sc}" in deck and ".csparam te = {1e-6 + 11e-6*sc}" in deck
    assert model.GD_BEFORE[1] <= 7e-6 and model.GD_AFTER == (11e-6, 12e-6)


def test_stand_ins():
    rails = {"vc0": 1.304, "vc1": 2.18, "vpg": 1.7305, "vpc": 1.4421, "vnc": 0.8816}
    text = model.stand_ins(7.81e-6, rails)
    assert text == ".param ib=7.81e-06 vc0=1.304 vc1=2.18 vpg=1.7305 vpc=1.4421 vnc=0.8816\n"
    # every integrator deck takes its stand-ins from that file alone, each rail as a source at
    # ptat_bias's level (no diode on an ideal current, no pc typed in against vdd)
    for name in ("integ_inv", "integ_inv_gd", "integ_ni"):
        deck = open(os.path.join(ROOT, "benches", "model", name + ".sp")).read()
        assert ".include standins.spice" in deck and ".param ib=" not in deck
        for k in rails:
            assert "{%s}" % k in deck, (name, k)
        assert "vdd-1.45" not in deck and "xpgd" not in deck and "xncd" not in deck
    # ptat_bias's deck prints each rail that the stand-ins take
    deck = open(os.path.join(ROOT, "benches", "model", "ptat_bias.sp")).read()
    for fig, _, _, _ in model.RAILS:
        assert "meas tran %s avg" % fig in deck


# ---- the second band: the decks' band, the banks from the cells, the model line's figures ----
BANKED = ("integ_inv", "integ_inv_gd", "integ_ni", "peak_det", "servo_ota")


@pytest.mark.parametrize("name", BANKED)
def test_set_band(name):
    text = open(os.path.join(ROOT, "benches", "model", name + ".sp")).read()
    for band in (0, 1):
        out = model.set_band(text, band, name)
        assert out.count(".param band = %d" % band) == 1
        assert len(out.splitlines()) == len(text.splitlines())
    assert model.set_band(text, 0, name) == text


def test_set_band_refuses_a_deck_without_the_band():
    text = open(os.path.join(ROOT, "benches", "model", "ptat_bias.sp")).read()
    with pytest.raises(model.BenchError):
        model.set_band(text, 1, "ptat_bias")


def test_band_of():
    assert model.band_of({}) == 0
    assert model.band_of({"SIGNOFF_BAND": "0"}) == 0
    assert model.band_of({"SIGNOFF_BAND": "1.0"}) == 1


def test_cell_caps():
    c = CASES["cell_caps"]
    text = open(os.path.join(ROOT, "tests", "cases", c["file"])).read()
    found = model.cell_caps(text)
    assert {k: [list(x) for x in v] for k, v in found.items()} == c["expect"]


def test_cell_caps_without_a_bank():
    c = CASES["cell_caps"]
    text = open(os.path.join(ROOT, "tests", "cases", c["file"])).read()
    # integ_inv's bank switch gated by enb: then no cap on c1 is a bank, and the bench stops
    with pytest.raises(model.BenchError):
        model.cell_caps(text.replace("xms1 p1 bsw vss", "xms1 p1 enb vss"))


def model_reads(p, caps, band):
    """What the decks read in a band, from the model line's figures by the model's equations:
    the node C_STATE/kg gains the bank, the lag its hold's and filter's banks, the droop rate
    falls with the hold, gm/Cc and gm*rz with Cc's bank."""
    if not band:
        return dict(p)
    r = dict(p)
    for kg, bank in (("kg_inv", "c1_bank"), ("kg_ni", "c2_bank")):
        r[kg] = model.C_STATE / (model.C_STATE / p[kg] + caps[bank])
    r["gd"] = p["gd"] * r["kg_inv"] / p["kg_inv"]
    k = (caps["c_hold"] + caps["c_hold_bank"] + caps["c_filt"] + caps["c_filt_bank"]) \
        / (caps["c_hold"] + caps["c_filt"])
    r["det_lag"] = p["det_lag"] * k
    r["det_decay"] = p["det_decay"] * caps["c_hold"] / (caps["c_hold"] + caps["c_hold_bank"])
    cc_total = (p["cc"] + caps["cc_bank"]) / p["cc"]
    r["gm"] = p["gm"] / cc_total
    r["rz"] = p["rz"] * cc_total
    return r


@pytest.mark.parametrize("band", [0, 1])
def test_refer_to_band1(band):
    c = CASES["refer"]
    back = model.refer_to_band1(model_reads(c["band1"], c["caps"], band), c["caps"], band)
    for k, v in c["band1"].items():
        assert abs(back[k] / v - 1) < 1e-12, k


def test_refer_to_band1_a_bank_larger_than_its_node():
    c = CASES["refer"]
    reads = dict(c["band1"], kg_inv=model.C_STATE / (0.8 * c["caps"]["c1_bank"]))
    with pytest.raises(model.BenchError):
        model.refer_to_band1(reads, c["caps"], 1)


def test_missing_file(tmp_path):
    with pytest.raises(model.BenchError):
        model.fit_integ_inv(str(tmp_path), 27, 7.8e-6)


def test_outside_signoff_exits_nonzero():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode != 0
    assert "freq_err_pct" not in p.stdout


# ---- servo_ota's transfer (benches/model/fit_blocks.py), cases in tests/cases/servo_fit.json ----
def bench_module(name):
    """benches/model/NAME.py as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        name, os.path.join(ROOT, "benches", "model", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fit_blocks():
    return bench_module("fit_blocks")


SERVO = json.load(open(os.path.join(ROOT, "tests", "cases", "servo_fit.json")))
# the deck's sweep, ac dec 20 1k 100meg
SWEEP = np.logspace(3, 8, 101)
SERVO_LOG = ("ib = 7.81e-06\nvnc = 0.8841\nvk_preset = 0.8829\ncc_kit = %g\nvk_op = 0.8842\n"
             "vk_max = 2.453\nvk_min = 0.261\n")


def doublet(c, freq=SWEEP):
    s = 2j * np.pi * freq
    if "f_dz" not in c:
        return np.ones_like(s)
    return (1 + s / (2 * np.pi * c["f_dz"])) / (1 + s / (2 * np.pi * c["f_dp"]))


def servo_h(c, freq=SWEEP):
    s = 2j * np.pi * freq
    x = s / (2 * np.pi * c["f_vk"])
    return (c["gm"] * c["rz"] + c["gm"] / (s * c["cc"])) * (1 + s / (2 * np.pi * c["f_lead"])) \
        * doublet(c, freq) / (1 + x / c["q_vk"] + x * x)


def write_servo(folder, h, freq=SWEEP):
    # wrdata of v(outa), v(pka), v(inna): vk = h*(v(pka) - v(inna)), inna not at ground
    pka = np.full_like(h, 0.93 + 0.05j)
    inna = np.full_like(h, 0.02 - 0.01j)
    vk = h * (pka - inna)
    write(folder, "servo_ota.txt", [freq, vk.real, vk.imag, freq, pka.real, pka.imag,
                                    freq, inna.real, inna.imag])


@pytest.mark.parametrize("c", SERVO["known"])
def test_fit_servo(tmp_path, c):
    fb = fit_blocks()
    write_servo(str(tmp_path), servo_h(c))
    p = fb.servo_ota(str(tmp_path), SERVO_LOG % c["cc"])
    assert abs(p["gm"] / c["gm"] - 1) < 2e-3
    assert abs(p["rz"] / c["rz"] - 1) < 2e-3
    assert p["cc"] == c["cc"]
    # the pair is read between the sweep's points, 12% apart
    assert abs(p["f_vk"] / c["f_vk"] - 1) < 0.02
    assert abs(p["q_vk"] / c["q_vk"] - 1) < 0.05
    assert abs(p["f_lead"] / c["f_lead"] - 1) < 0.1
    # the doublet as written, or none (a ratio of 1) where the transfer has none
    band = (SWEEP >= fb.LOOP_BAND[0]) & (SWEEP <= fb.LOOP_BAND[1])
    assert np.max(np.abs(doublet(p)[band] / doublet(c)[band] - 1)) < 2e-3
    if "f_dz" in c:
        assert abs(p["f_dz"] / c["f_dz"] - 1) < 0.05
        assert abs(p["f_dp"] / c["f_dp"] - 1) < 0.05
    assert p["vk_preset"] == 0.8829 and p["vk_min"] == 0.261 and p["vk_max"] == 2.453


def test_fit_servo_lead_and_pair_apart(tmp_path):
    # a lead twice as fast, or the pair's q halved, reads as such
    fb = fit_blocks()
    c = dict(SERVO["known"][0])
    base = fb.servo_fit(SWEEP, servo_h(c))
    c["f_lead"] *= 2
    lead = fb.servo_fit(SWEEP, servo_h(c))
    c = dict(SERVO["known"][0], q_vk=SERVO["known"][0]["q_vk"] / 2)
    pair = fb.servo_fit(SWEEP, servo_h(c))
    assert 1.8 < lead[2] / base[2] < 2.2 and abs(lead[4] / base[4] - 1) < 0.05
    assert 0.45 < pair[4] / base[4] < 0.55 and abs(pair[2] / base[2] - 1) < 0.2


@pytest.mark.parametrize("c", SERVO["misfit"])
def test_fit_servo_misfit_fails(tmp_path, c):
    fb = fit_blocks()
    k = SERVO["known"][0]
    s = 2j * np.pi * SWEEP
    if "pole_hz" in c:
        h = servo_h(k) / (1 + s / (2 * np.pi * c["pole_hz"]))
    elif "lag_pole_hz" in c:
        h = servo_h(k) * (1 + s / (2 * np.pi * c["lag_zero_hz"])) \
            / (1 + s / (2 * np.pi * c["lag_pole_hz"]))
    else:
        h = servo_h(k) * s / (s + 2 * np.pi * c["integrator_pole_hz"])
    write_servo(str(tmp_path), h)
    with pytest.raises(fb.MeasurementError):
        fb.servo_ota(str(tmp_path), SERVO_LOG % k["cc"])


def test_fit_servo_inverted_fails(tmp_path):
    fb = fit_blocks()
    k = SERVO["known"][0]
    write_servo(str(tmp_path), -servo_h(k))
    with pytest.raises(fb.MeasurementError):
        fb.servo_ota(str(tmp_path), SERVO_LOG % k["cc"])


@pytest.mark.parametrize("garble", ["columns", "nan", "order", "short", "log", "missing"])
def test_fit_servo_garbled_fails(tmp_path, garble):
    fb = fit_blocks()
    k = SERVO["known"][0]
    write_servo(str(tmp_path), servo_h(k))
    path = os.path.join(str(tmp_path), "servo_ota.txt")
    rows = open(path).read().splitlines()
    log = SERVO_LOG % k["cc"]
    if garble == "columns":
        rows = [" ".join(r.split()[:8]) for r in rows]
    elif garble == "nan":
        rows[60] = " ".join(["nan"] + rows[60].split()[1:])
    elif garble == "order":
        rows[40], rows[41] = rows[41], rows[40]
    elif garble == "short":
        # a sweep that ends at 20 MHz, under the fit's top
        rows = rows[:87]
    elif garble == "log":
        log = log.replace("cc_kit = ", "cc_kit = x")
    if garble == "missing":
        os.remove(path)
    else:
        open(path, "w").write("\n".join(rows) + "\n")
    with pytest.raises(fb.MeasurementError):
        fb.servo_ota(str(tmp_path), log)


# ---- loop_phase.py: each integrator's excess phase in the running loop, vk held ----
def loop_phase():
    return bench_module("loop_phase")


@pytest.mark.parametrize("sigma, inv_c1, lag_ab", [(0.0, -0.49, 0.52), (0.5e6, 0.72, 0.54),
                                                   (-0.5e6, -1.48, 0.52)])
def test_loop_phase_reads_a_growing_loop(tmp_path, sigma, inv_c1, lag_ab):
    lp = loop_phase()
    f, vt = 9.45e6, model.vt_at(27)
    t = grid(4e-6, 0.5e-9)
    w = 2 * np.pi * f
    g = math.degrees(sigma / w)
    # phases of the copy, the state and ab as an ideal pair of integrators at s = sigma + jw
    # would have them with these excesses: the state leads the copy by 90 - inv_c1 - g
    ph_c1 = math.radians(90.0 - inv_c1 + g)
    ph_ab = ph_c1 - math.radians(lag_ab)
    env = np.exp(sigma * (t - 2.4e-6)) * (t > 1.6e-6)
    i_ac = 5e-6 * env * np.cos(w * t + ph_c1)
    pin = -8 * (model.I_DC - i_ac)
    copy = model.I_DC + 5e-6 * env * np.cos(w * t)
    vab = 1.4 + vt * np.log(1 + 0.3 * env * np.cos(w * t + ph_ab))
    vc1 = 0.8 + vt * np.log(1 + 0.3 * env * np.cos(w * t + ph_c1))
    ones = np.ones_like(t)
    write(tmp_path, "loop_0.txt", [t, pin, t, 0.88 * ones, t, 0.88 * ones, t, copy, t, vab,
                                   t, pin, t, vc1, t, 0.7 * ones])
    r = lp.read_run(os.path.join(str(tmp_path), "loop_0.txt"), vt)
    assert abs(r["f_mhz"] / (f * 1e-6) - 1) < 1e-4
    assert abs(r["sigma_per_us"] - sigma * 1e-6) < 0.01
    assert abs(r["inv_c1"] - inv_c1) < 0.02
    assert abs(r["c1_ab_lag"] - lag_ab) < 0.02
    assert abs(r["inv_ab"] - (inv_c1 + lag_ab)) < 0.02
    # the two halves of the loop add up to its growth as read, whatever the split
    g_read = math.degrees(r["sigma_per_us"] / r["f_mhz"] / (2 * np.pi))
    assert abs(r["inv_c1"] + r["ni_c1"] - 2 * g_read) < 1e-9
    assert abs(r["inv_ab"] + r["ni_ab"] - 2 * g_read) < 1e-9


def test_loop_phase_without_an_envelope_fails(tmp_path):
    lp = loop_phase()
    t = grid(4e-6, 0.5e-9)
    ones = np.ones_like(t)
    write(tmp_path, "loop_0.txt", [t, -80e-6 * ones, t, ones, t, ones, t, 1e-5 * ones,
                                   t, ones, t, ones, t, ones, t, ones])
    with pytest.raises(ValueError):
        lp.read_run(os.path.join(str(tmp_path), "loop_0.txt"), model.vt_at(27))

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


# ---- benches/servo_ac_run.py, the command bench, under a stand-in ngspice ----
# The stand-in copies into each deck's folder (plant, peak_det, servo_ac) the files made for it
# from tests/cases/servo_ac.json, prints that deck's log and exits with its code.

import json  # noqa: E402
import os  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402

from test_posts import ROOT, plant_wave, write_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import servo_ac_run  # noqa: E402
from plant import DVK  # noqa: E402

RUN_CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "servo_ac.json")))
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
FAKE_NGSPICE = """#!%s
import os, shutil, sys
src = os.path.join(os.environ["FAKE_NGSPICE"], os.path.basename(os.getcwd()))
for f in os.listdir(src):
    if f not in ("stdout", "rc"):
        shutil.copy(os.path.join(src, f), f)
sys.stdout.write(open(os.path.join(src, "stdout")).read())
sys.exit(int(open(os.path.join(src, "rc")).read()))
""" % sys.executable


def canned(root, c):
    """The stand-in's files for case c, in root/DECK/."""
    g = dict(RUN_CASES["good"], **c)
    for deck in ("plant", "peak_det", "servo_ac"):
        os.makedirs(root / deck)
        (root / deck / "rc").write_text(str(g.get("rc", {}).get(deck, 0)))
        (root / deck / "stdout").write_text(g["det_log"] if deck == "peak_det" else "")
    t = np.arange(0, 6e-6, 0.5e-9)
    for k, s in enumerate(g["sigma_per_s"]):
        wave = plant_wave(t, {"dc_step_us": 1.45, "release_us": 2.05, "sigma_per_s": s})
        write_wrdata(root / "plant" / ("plant_%d.txt" % k), t, [wave, 0.9 + 0 * t, 0.9 + 0 * t])
    fc = [x * 1e3 for x in g["fc_khz"]]
    pm_a, pm_b, _ = write(root / "servo_ac" / "servo_ac.txt", *fc)
    for path in g.get("drop", []):
        os.remove(root / path)
    return g, pm_a, pm_b


def run_bench(tmp_path, c, band=0):
    g, pm_a, pm_b = canned(tmp_path / "canned", c)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE_NGSPICE)
    (bin_dir / "ngspice").chmod(0o755)
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for o in OSDI:
        (osdi / o).write_text("")
    (tmp_path / "header.spice").write_text("* header\n.param vdd=2.75\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, PATH="%s:%s" % (bin_dir, os.environ["PATH"]),
               FAKE_NGSPICE=str(tmp_path / "canned"), PDK_ROOT=str(tmp_path / "pdk"),
               SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_BAND=str(band))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "servo_ac_run.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figs[k.strip()] = float(v)
    return p, figs, g, pm_a, pm_b, work


@pytest.mark.parametrize("c", RUN_CASES["cases"], ids=[c["id"] for c in RUN_CASES["cases"]])
def test_run(tmp_path, c):
    p, figs, g, pm_a, pm_b, work = run_bench(tmp_path, c)
    if c["id"] != "read":
        assert p.returncode != 0 and figs == {}, p.stderr
        assert "servo_ac_run.py:" in p.stderr
        return
    assert p.returncode == 0, p.stderr
    # the line through the two outer runs, the ones the bench reads
    sg = g["sigma_per_s"]
    slope = (sg[3] - sg[0]) / (DVK[3] - DVK[0])
    # the detector's gain per unit of ln A at its balance: 52.87 mV/uA at 5.378 uA
    gain = 52.865442e-3 * 5.3781867032
    kint = -slope * gain
    assert figs["dsigma_dvk_per_v_us"] == pytest.approx(slope * 1e-6, rel=0.01)
    assert figs["kint_per_us"] == pytest.approx(kint * 1e-6, rel=0.01)
    assert figs["det_gain_v"] == pytest.approx(gain, rel=1e-3)
    assert figs["det_bal_ua"] == pytest.approx(5.378, rel=1e-3)
    assert figs["tdet_ns"] == pytest.approx(52.18, rel=1e-3)
    # plant_wave oscillates at 9.5 MHz
    assert figs["f0_mhz"] == pytest.approx(9.5, rel=1e-3)
    assert figs["fc_a_khz"] == pytest.approx(g["fc_khz"][0], rel=0.01)
    assert figs["pm_min_deg"] == pytest.approx(min(pm_a, pm_b), abs=0.3)
    # the servo_ac deck ran with what was read, as .param lines above it
    deck = (work / "servo_ac" / "deck.sp").read_text()
    got = dict(re.findall(r"(?m)^\.param (kint|tdet|f0) = (\S+)$", deck))
    assert float(got["kint"]) == pytest.approx(kint, rel=0.01)
    assert float(got["tdet"]) == pytest.approx(52.18e-9, rel=1e-3)
    assert float(got["f0"]) == pytest.approx(9.5e6, rel=1e-3)
    assert deck.index(".include cells.spice") < deck.index(".param kint")
    assert (work / "cpu.txt").read_text().split()[::2] == ["plant", "peak_det", "servo_ac"]


def test_servo_deck_types_no_loop_figure():
    """benches/servo_ac.sp sets none of kint, tdet and f0, so a run without the bench's .param
    lines stops rather than falling back on a typed value."""
    text = open(os.path.join(ROOT, "benches", "servo_ac.sp")).read()
    assert not re.search(r"(?mi)^\.param\s+(kint|tdet|f0)\b", text)
    for name in ("kint", "tdet", "f0"):
        assert re.search(r"\b%s\b" % name, text)


def test_second_band_decks(monkeypatch):
    """In the second band the decks' .param band lines read 1 and the block deck's eleven
    detectors take their band pin from vdd; in the first they stay as written."""
    det = open(os.path.join(ROOT, servo_ac_run.DET_DECK)).read()
    plant_text = open(os.path.join(ROOT, servo_ac_run.PLANT_DECK)).read()
    monkeypatch.setenv("SIGNOFF_BAND", "0")
    assert servo_ac_run.det_deck(det) == det
    assert ".param band = 0\n" in servo_ac_run.with_includes(plant_text)
    monkeypatch.setenv("SIGNOFF_BAND", "1")
    d2 = servo_ac_run.det_deck(det)
    assert len(re.findall(r"(?m) ir\d+ vdd peak_det$", d2)) == 11
    assert not re.search(r"(?m) ir\d+ 0 peak_det$", d2)
    s = servo_ac_run.with_includes(plant_text)
    assert ".param band = 1\n" in s and ".param band = 0" not in s
    assert s.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    with pytest.raises(servo_ac_run.BenchError):
        servo_ac_run.det_deck(det.replace("ir5 0 peak_det", "ir5 bsw5 peak_det"))

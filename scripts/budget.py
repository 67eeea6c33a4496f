#!/usr/bin/env python3
"""DC-level figures of the budget bench: each pin's mean, half swing, trough and window, the
detector's levels and each state's release offset.

Over the whole cycles of pin I in the last WINDOW_US of the run (rising crossings of its mean):
- mean, half swing (the mean of each cycle's half peak-to-peak), trough and crest of each pin;
- the window: a pin is k8*(2*I_DC - state), where 2*I_DC is its cell's xmsac + xmsbc and k8 the
  x8 stage's gain, mean(pin)/mean(N diode); so win = k8*(xmsac + xmsbc) is the pin's value at a
  state of zero, and head = win - crest its crest's margin under the window's top;
- the state's own figures, k8 divided out: s_mean = 2*I_DC - mean/k8, s_amp = amp_fin/k8,
  s_trough = s_mean - s_amp (above zero) and s_head = 2*I_DC - s_mean - s_amp (under the
  window's top, where the pin clips at zero);
- vref, vpk, vbb and vk as means over the same cycles; amp_fin, the half swing scaled by
  exp((vref - vpk)/G_DET), is the swing once the servo has brought vpk to vref;
- the release offset of each state (qt's collector, xmtc): its value 2 ns before prs falls through
  vdd/2 (the precharge, before Q's kick), less its mean in the window, in % of the nominal
  I_DC; m_first, the largest |state - mean| / mean of either state over the first two periods
  after the release, is the start's modulation index;
- mean_drift_pct: the larger slope of either pin's cycle means times the window, as % of the mean;
- cen_i_pct, cen_q_pct: each state's mean less the middle of its own window (I_DC of its cell),
  in % of that I_DC, the error that the centring loops leave;
- trim_i, trim_q: the centring trims' means over the same cycles (ln units), and trim_i_drift,
  trim_q_drift their change across the window by a straight-line fit.
With fewer than three rising crossings the pin does not oscillate: cycles = 0, and every figure
is taken over the whole window. A missing, short or garbled waveform fails.

`python3 scripts/budget.py --test` checks the script on synthetic waveforms.
"""
import os
import sys

import numpy as np

WINDOW_US = 2.0
I_DC = 10e-6  # nominal core class-A level; pin I_DC is 8 times that
# detector gain, V of vpk per unit ln A: the nominal run read 0.297 to 0.315 from 7 to 14 us
G_DET = 0.30
NAMES = ["i_vli", "i_vlq", "en", "vk", "vpk", "vref", "vbb", "prs_inv", "prs_ni",
         "st_inv", "st_ni", "sa_inv", "sb_inv", "sa_ni", "sb_ni", "nd_inv", "nd_ni", "trim_i",
         "trim_q"]
DT = 0.25e-9


def rising(x):
    """Indices where x crosses its mean upwards."""
    y = x - x.mean()
    return np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]


def read(path):
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * len(NAMES) or d.shape[0] < 100:
        raise ValueError("%s has %d columns and %d rows, not %d columns" %
                         (path, d.shape[1], d.shape[0], 2 * len(NAMES)))
    if not np.all(np.isfinite(d)):
        raise ValueError("%s holds a value that is not a number" % path)
    t = d[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError("%s: time runs backwards" % path)
    return t, {n: d[:, 2 * k + 1] for k, n in enumerate(NAMES)}


def figures(t, w):
    """The figures, as a dict, from the time axis and the named traces."""
    t_end = t[-1]
    vdd = w["en"][-1]
    t_en = t[np.argmax(w["en"] > 0.5 * vdd)]
    rel = {}
    for cell in ("inv", "ni"):
        p = w["prs_" + cell]
        k = np.nonzero((p[:-1] > 0.5 * vdd) & (p[1:] <= 0.5 * vdd) & (t[1:] > t_en))[0]
        if len(k) == 0:
            raise ValueError("no release of integ_%s after the en edge" % cell)
        rel[cell] = t[k[0]]
    t_from = t_end - WINDOW_US * 1e-6
    if t_from < max(rel.values()) + 1e-6:
        raise ValueError("the run ends %.2f us after the last release: too short for the window"
                         % ((t_end - max(rel.values())) * 1e6))
    tu = np.arange(t_from, t_end, DT)
    u = {n: np.interp(tu, t, x) for n, x in w.items()}
    pin = {"i": -u["i_vli"], "q": -u["i_vlq"]}
    k = rising(pin["i"])
    out = {}
    if len(k) >= 3:
        sel = slice(k[0], k[-1])
        edges = list(zip(k[:-1], k[1:]))
        out["cycles"] = len(k) - 1
    else:
        sel = slice(0, len(tu))
        edges = [(0, len(tu) - 1)]
        out["cycles"] = 0
    drift = 0.0
    for name, cell in (("i", "inv"), ("q", "ni")):
        x = pin[name]
        m = x[sel].mean()
        half = np.mean([np.ptp(x[a:b + 1]) / 2 for a, b in edges])
        k8 = m / np.abs(u["nd_" + cell][sel]).mean()
        src = (np.abs(u["sa_" + cell]) + np.abs(u["sb_" + cell]))[sel].mean()
        win = k8 * src
        out["mean_%s_ua" % name] = m * 1e6
        out["amp_%s_ua" % name] = half * 1e6
        # the swing that the servo settles to, where vpk reaches vref
        vgap = (u["vref"] - u["vpk"])[sel].mean()
        out["amp_fin_%s_ua" % name] = half * np.exp(vgap / G_DET) * 1e6
        out["trough_%s_ua" % name] = x[sel].min() * 1e6
        out["crest_%s_ua" % name] = x[sel].max() * 1e6
        out["win_%s_ua" % name] = win * 1e6
        out["head_%s_ua" % name] = (win - x[sel].max()) * 1e6
        out["idc_%s_ua" % cell] = src / 2 * 1e6
        out["k8_%s" % cell] = k8
        # the same in the state's own terms (core, k8 divided out): its mean, settled half
        # swing, trough above zero and headroom under 2*I_DC, where the pin clips at zero
        s_mean = src - m / k8
        s_amp = out["amp_fin_%s_ua" % name] * 1e-6 / k8
        out["s_mean_%s_ua" % name] = s_mean * 1e6
        out["s_amp_%s_ua" % name] = s_amp * 1e6
        out["s_trough_%s_ua" % name] = (s_mean - s_amp) * 1e6
        out["s_head_%s_ua" % name] = (src - s_mean - s_amp) * 1e6
        out["cen_%s_pct" % name] = (s_mean - src / 2) / (src / 2) * 100
        tr = u["trim_" + name][sel]
        out["trim_" + name] = tr.mean()
        out["trim_%s_drift" % name] = np.polyfit(tu[sel], tr, 1)[0] * WINDOW_US * 1e-6
        # the mean of each whole cycle against time: its slope across the window
        if len(edges) > 2:
            mids = np.array([tu[(a + b) // 2] for a, b in edges])
            ms = np.array([x[a:b].mean() for a, b in edges])
            slope = np.polyfit(mids, ms, 1)[0]
            drift = max(drift, abs(slope * WINDOW_US * 1e-6 / m) * 100)
    out["mean_drift_pct"] = drift
    for n in ("vref", "vpk", "vbb", "vk"):
        out[n] = u[n][sel].mean()
    out["vk_end"] = w["vk"][-1]
    m_first = 0.0
    for name, cell in (("i", "inv"), ("q", "ni")):
        st = np.abs(w["st_" + cell])
        m = np.abs(u["st_" + cell][sel]).mean()
        pre = np.interp(rel[cell] - 2e-9, t, st)
        out["st_mean_%s_ua" % name] = m * 1e6
        out["st_pre_%s_ua" % name] = pre * 1e6
        out["rel_off_%s_pct" % name] = (pre - m) / I_DC * 100
        # first two periods after the release; the period from the window's cycles
        per = (tu[k[-1]] - tu[k[0]]) / (len(k) - 1) if len(k) >= 3 else 100e-9
        early = (t > rel[cell]) & (t < rel[cell] + 2 * per)
        if early.sum() < 2:
            raise ValueError("no samples in the first periods after integ_%s's release" % cell)
        m_first = max(m_first, np.abs(st[early] - m).max() / m)
    out["m_first"] = m_first
    out["t_rel_inv_us"] = (rel["inv"] - t_en) * 1e6
    out["t_rel_ni_us"] = (rel["ni"] - t_en) * 1e6
    return out


def main():
    if sys.argv[1:] == ["--test"]:
        return selftest()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "budget.txt")
    if not os.path.exists(path):
        print("budget.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    try:
        t, w = read(path)
        out = figures(t, w)
    except ValueError as e:
        print("budget.py: %s" % e, file=sys.stderr)
        return 1
    for n, v in out.items():
        print("%s = %.6g" % (n, v))
    return 0


def synthetic(m_i, m_q, a_i, a_q, idc_inv, idc_ni, off_i, off_q, t_end=7e-6, f=9.5e6,
              tr_i=0.0, tr_q=0.0):
    """Traces in the bench's form: pin I = k8*(2*I_DC - state) with k8 = 8, state = its mean
    plus a cosine, held at mean + offset until the release at 2.1 us; trims held at tr_i, tr_q."""
    t = np.arange(0, t_end, 0.5e-9)
    en = np.where(t > 1e-6, 2.75, 0.0)
    rel = 2.1e-6
    prs = np.where((t > 1e-6) & (t < rel), 2.75, 0.0)
    w = {"en": en, "prs_inv": prs, "prs_ni": prs}
    for name, cell, m, a, idc, off, ph in (("i", "inv", m_i, a_i, idc_inv, off_i, 0.0),
                                           ("q", "ni", m_q, a_q, idc_ni, off_q, -np.pi / 2)):
        s_mean = 2 * idc - m / 8
        s = s_mean - a / 8 * np.cos(2 * np.pi * f * (t - rel) + ph)
        s = np.where(t < rel, s_mean + off, s)
        w["st_" + cell] = s
        w["sa_" + cell] = np.full_like(t, idc)
        w["sb_" + cell] = np.full_like(t, idc)
        w["nd_" + cell] = 2 * idc - s
        w["i_vl" + name] = -8 * (2 * idc - s)
    w["vk"] = 0.85 + 0.001 * t / t_end
    w["vpk"] = np.full_like(t, 0.38)
    w["vref"] = np.full_like(t, 0.40)
    w["vbb"] = np.full_like(t, 0.78)
    w["trim_i"] = np.full_like(t, tr_i)
    w["trim_q"] = np.full_like(t, tr_q)
    return t, w


def selftest():
    bad = []

    def near(what, got, want, tol):
        if not abs(got - want) <= tol:
            bad.append("%s: %.6g, expected %.6g" % (what, got, want))

    # unequal pins, both orders: every figure names its own pin
    for m_i, m_q, a_i, a_q, idc_i, idc_q, o_i, o_q, tr_i, tr_q in (
            (70e-6, 95e-6, 38e-6, 45e-6, 10e-6, 11e-6, 2e-6, -1e-6, 0.12, -0.31),
            (95e-6, 70e-6, 45e-6, 38e-6, 11e-6, 10e-6, -1e-6, 2e-6, -0.31, 0.12)):
        t, w = synthetic(m_i, m_q, a_i, a_q, idc_i, idc_q, o_i, o_q, tr_i=tr_i, tr_q=tr_q)
        f = figures(t, w)
        for name, m, a, idc, off, tr in (("i", m_i, a_i, idc_i, o_i, tr_i),
                                         ("q", m_q, a_q, idc_q, o_q, tr_q)):
            near("mean_" + name, f["mean_%s_ua" % name], m * 1e6, 0.05)
            near("amp_" + name, f["amp_%s_ua" % name], a * 1e6, 0.05)
            near("amp_fin_" + name, f["amp_fin_%s_ua" % name], a * np.exp(0.02 / G_DET) * 1e6, 0.05)
            near("trough_" + name, f["trough_%s_ua" % name], (m - a) * 1e6, 0.1)
            near("win_" + name, f["win_%s_ua" % name], 16 * idc * 1e6, 0.05)
            near("head_" + name, f["head_%s_ua" % name], (16 * idc - m - a) * 1e6, 0.1)
            s = 2 * idc - m / 8
            s_a = a / 8 * np.exp(0.02 / G_DET)
            near("s_mean_" + name, f["s_mean_%s_ua" % name], s * 1e6, 0.01)
            near("s_amp_" + name, f["s_amp_%s_ua" % name], s_a * 1e6, 0.01)
            near("s_trough_" + name, f["s_trough_%s_ua" % name], (s - s_a) * 1e6, 0.01)
            near("s_head_" + name, f["s_head_%s_ua" % name], (2 * idc - s - s_a) * 1e6, 0.01)
            near("rel_off_" + name, f["rel_off_%s_pct" % name], off / I_DC * 100, 0.05)
            # mean against its window's middle: 70 uA on a 160 uA window is 12.5% high
            near("cen_" + name, f["cen_%s_pct" % name], (s - idc) / idc * 100, 0.01)
            near("trim_" + name, f["trim_" + name], tr, 1e-6)
            near("trim_drift_" + name, f["trim_%s_drift" % name], 0.0, 1e-6)
        near("vref", f["vref"], 0.40, 1e-6)
        near("vbb", f["vbb"], 0.78, 1e-6)
        # the start: the first periods after the release swing by a/8 about the mean
        s_i, s_q = 2 * idc_i - m_i / 8, 2 * idc_q - m_q / 8
        near("m_first", f["m_first"], max(a_i / 8 / s_i, a_q / 8 / s_q), 0.01)
        near("drift", f["mean_drift_pct"], 0.0, 0.05)
        if not 17 <= f["cycles"] <= 20:
            bad.append("cycles: %d in 2 us at 9.5 MHz" % f["cycles"])
    # a mean that moves by 4% across the window reads as drift
    t, w = synthetic(80e-6, 80e-6, 40e-6, 40e-6, 10e-6, 10e-6, 0, 0)
    ramp = 1 + 0.04 * np.clip((t - 5e-6) / 2e-6, 0, 1)
    w["i_vli"] = w["i_vli"] * ramp
    near("drift of a 4% ramp", figures(t, w)["mean_drift_pct"], 4.0, 0.4)
    # a trim that falls by 0.02 over the window reads as its own drift, the other's none
    t, w = synthetic(80e-6, 80e-6, 40e-6, 40e-6, 10e-6, 10e-6, 0, 0, tr_i=0.1)
    w["trim_q"] = -0.02 * np.clip((t - 5e-6) / 2e-6, 0, 1)
    f = figures(t, w)
    near("drift of a falling trim_q", f["trim_q_drift"], -0.02, 0.002)
    near("trim_i beside it", f["trim_i_drift"], 0.0, 1e-6)
    # a run with no release, a run too short, and garbled or missing files must fail
    t, w = synthetic(80e-6, 80e-6, 40e-6, 40e-6, 10e-6, 10e-6, 0, 0)
    w["prs_ni"] = np.zeros_like(t)
    for what, args in (("no release", (t, w)),
                       ("short run", synthetic(80e-6, 80e-6, 40e-6, 40e-6, 10e-6, 10e-6, 0, 0,
                                               t_end=3.5e-6))):
        try:
            figures(*args)
            bad.append("%s: read figures" % what)
        except ValueError:
            pass
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        env = dict(os.environ, SIGNOFF_DIR=tmp)
        import subprocess
        run = [sys.executable, os.path.abspath(__file__)]
        if subprocess.run(run, env=env, capture_output=True).returncode == 0:
            bad.append("missing file: exit 0")
        with open(os.path.join(tmp, "budget.txt"), "w") as fh:
            fh.write("1 2 3\n4 5\n")
        if subprocess.run(run, env=env, capture_output=True).returncode == 0:
            bad.append("garbled file: exit 0")
        t, w = synthetic(80e-6, 80e-6, 40e-6, 40e-6, 10e-6, 10e-6, 0, 0)
        cols = []
        for n in NAMES:
            cols += [t, w[n]]
        arr = np.column_stack(cols)
        arr[5000, 3] = np.nan
        np.savetxt(os.path.join(tmp, "budget.txt"), arr)
        if subprocess.run(run, env=env, capture_output=True).returncode == 0:
            bad.append("nan in file: exit 0")
        arr[5000, 3] = arr[4999, 3]
        np.savetxt(os.path.join(tmp, "budget.txt"), arr)
        p = subprocess.run(run, env=env, capture_output=True, text=True)
        if p.returncode != 0 or "mean_i_ua = 80" not in p.stdout:
            bad.append("good file: exit %d, %s" % (p.returncode, p.stdout[:80]))
    for b in bad:
        print("budget.py test: " + b, file=sys.stderr)
    print("%d passed, %d failed" % (0 if bad else 1, 1 if bad else 0))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

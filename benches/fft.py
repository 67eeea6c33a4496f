#!/usr/bin/env python3
"""Spectrum and settling figures of the osc bench's two pin currents.

The spectrum is taken over the whole cycles of the last OSC_WINDOW_US of the run, which must
hold 32 cycles with the envelope of I settled within 1%; t_env1_us counts from the en edge until
the envelope of I stays within 1% of its value there, and vk_pp_mv is vk's ripple in the
window. Below MIN_PEAK_UA at either pin there is no oscillator, and only the peaks, idd and the cycle count are printed.
"""
import os
import sys

import numpy as np

MIN_CYCLES = 32
MAX_DRIFT = 0.01  # envelope drift across the window, as a fraction of its mean
MIN_PEAK_UA = 1.0  # below this AC peak at a pin (2.5% of 40 uA) there is no oscillation
SETTLED = 0.01  # band of t_env1_us around the window's envelope


def rising_crossings(t, x, level=None):
    """Times where x crosses level (its mean unless given) upwards, interpolated."""
    y = x - (x.mean() if level is None else level)
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def settling_time(t, x, dc, final, t_en):
    """Time from t_en after which every whole cycle's half peak-to-peak of x (cycles between
    rising crossings of dc) stays within SETTLED of final."""
    zc = rising_crossings(t, x, dc)
    zc = zc[zc > t_en]
    idx = np.searchsorted(t, zc)
    out = t_en
    for a, b, tb in zip(idx[:-1], idx[1:], zc[1:]):
        if abs(np.ptp(x[a:b]) / 2 / final - 1) > SETTLED:
            out = tb
    return out - t_en


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "osc.txt")
    if not os.path.exists(path):
        print("fft.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 14:
        print("fft.py: %s has no v(en) trace" % path, file=sys.stderr)
        return 1
    t, i_i, i_q, i_dd, vk, en = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 13]
    t_en = t[np.argmax(en > 0.5 * en[-1])]
    t_all, i_all = t, i_i
    t_from = t[-1] - float(os.environ.get("OSC_WINDOW_US", "4.5")) * 1e-6
    keep = t >= t_from
    t, i_i, i_q, i_dd, vk = t[keep], i_i[keep], i_q[keep], i_dd[keep], vk[keep]
    zc = rising_crossings(t, i_i)
    if len(zc) < MIN_CYCLES + 1:
        print("fft.py: only %d cycles after %.1f us" % (max(len(zc) - 1, 0), t_from * 1e6),
              file=sys.stderr)
        return 1
    n_cyc = len(zc) - 1
    t0, t1 = zc[0], zc[-1]
    env = np.array([np.ptp(i_i[(t >= a) & (t < b)]) / 2 for a, b in zip(zc[:-1], zc[1:])])
    if env.mean() > MIN_PEAK_UA * 1e-6:
        mid = (zc[:-1] + zc[1:]) / 2
        drift = np.polyfit(mid, env, 1)[0] * (t1 - t0) / env.mean()
        if abs(drift) > MAX_DRIFT:
            print("fft.py: the envelope of I drifts by %.2f%% across the window: not settled"
                  % (100 * drift), file=sys.stderr)
            return 1
    f0 = n_cyc / (t1 - t0)
    t_env = settling_time(t_all, i_all, i_i.mean(), env.mean(), t_en) \
        if env.mean() > MIN_PEAK_UA * 1e-6 else float("nan")
    # resample a whole number of cycles, 64 points a cycle: the fundamental is bin n_cyc
    n = n_cyc * 64
    tu = t0 + (t1 - t0) * np.arange(n) / n
    # the supply source's current is negative while it delivers
    # vk's ripple: peak-to-peak about its straight-line drift over the same cycles
    inside = (t >= t0) & (t <= t1)
    vk_rest = vk[inside] - np.polyval(np.polyfit(t[inside], vk[inside], 1), t[inside])
    figs = {"freq_mhz": f0 / 1e6, "cycles": n_cyc, "t_env1_us": t_env * 1e6,
            "vk_pp_mv": 1e3 * np.ptp(vk_rest),
            "idd_ma": -1e3 * np.mean(np.interp(tu, t, i_dd))}
    phases = {}
    for name, x in (("i", i_i), ("q", i_q)):
        xu = np.interp(tu, t, x)
        xu = xu - xu.mean()
        spec = np.fft.rfft(xu) / n * 2
        fund = spec[n_cyc]
        harm = [abs(spec[h * n_cyc]) for h in range(2, 11)]
        figs["thd_%s_pct" % name] = 100 * np.sqrt(np.sum(np.square(harm))) / abs(fund)
        figs["peak_%s_ua" % name] = 1e6 * (xu.max() - xu.min()) / 2
        phases[name] = np.degrees(np.angle(fund))
    dphi = (phases["i"] - phases["q"] + 180) % 360 - 180
    figs["phase_i_q_deg"] = dphi
    figs["quad_err_deg"] = abs(dphi - 90)
    keys = ["freq_mhz", "thd_i_pct", "thd_q_pct", "phase_i_q_deg", "quad_err_deg",
            "peak_i_ua", "peak_q_ua", "idd_ma", "t_env1_us", "vk_pp_mv", "cycles"]
    if min(figs["peak_i_ua"], figs["peak_q_ua"]) < MIN_PEAK_UA:
        print("fft.py: AC peaks %.3g and %.3g uA: not oscillating; frequency, THD and phase not "
              "measured" % (figs["peak_i_ua"], figs["peak_q_ua"]), file=sys.stderr)
        keys = ["peak_i_ua", "peak_q_ua", "idd_ma", "cycles"]
    for k in keys:
        print("%s = %.6g" % (k, figs[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Spectrum and settling figures of the osc bench's two pin currents.

The spectrum is taken over the whole cycles of the last OSC_WINDOW_US of the run, which must
hold 32 cycles with the envelope of I settled: its straight-line drift within 1% and the span of
its cycle amplitudes within 2% of their mean; t_env1_us counts from the en edge until
the envelope of I stays within 1% of its value there, and vk_pp_mv is vk's ripple in the
window. Below MIN_PEAK_UA at either pin there is no oscillator, and only the peaks, idd, the cycle
count and the DC figures are printed. The DC figures, over the same whole cycles: mean_i_ua and
mean_q_ua, each pin's mean sink current; trough_i_ua and trough_q_ua, its smallest; vref_v,
vref's mean; vpk_vref_mv, the mean of vpk - vref; vk_mean_v, the servo output's mean; trim_i and
trim_q, the means of the two centring trims (the deck's columns after v(en), in ln units of each
cell's reference current). swing_ratio is Q's half peak-to-peak over I's, printed with the peaks.
A window that fails (too few cycles, or a drifting envelope) prints the reason on stderr and
only the DC figures and the cycle count on stdout, over its whole cycles (all of it without
one), so that every row of a spectral figure reads no value there while the trims, means and
troughs, which hold over any whole cycles, are still judged.
"""
import os
import sys

import numpy as np

MIN_CYCLES = 32
MAX_DRIFT = 0.01  # envelope drift across the window, as a fraction of its mean
# a limit cycle centred on the window fits no slope, so the cycle amplitudes' span is read too
MAX_SPAN = 0.02
MIN_PEAK_UA = 1.0  # below this AC peak at a pin (2.5% of 40 uA) there is no oscillation
SETTLED = 0.01  # band of t_env1_us around the window's envelope


def band_scale():
    """Every time of a bench's run after the en edge, over the first band's: 2 in the second band
    (SIGNOFF_BAND = 1, half the frequency, the loop's capacitors switched with the states'), else 1."""
    return 2.0 if float(os.environ.get("SIGNOFF_BAND", "0")) > 0.5 else 1.0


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


def dc_figures(t, i_i, i_q, vk, vpk, vref, trims, t0, t1, n):
    """Means over n uniform points of t0..t1, and troughs over its samples, of the sink currents
    (the load sources' currents negated) and the detector's nodes."""
    inside = (t >= t0) & (t <= t1)
    tu = t0 + (t1 - t0) * np.arange(n) / n
    figs = {}
    for name, x in (("i", i_i), ("q", i_q)):
        figs["mean_%s_ua" % name] = -1e6 * np.mean(np.interp(tu, t, x))
        figs["trough_%s_ua" % name] = -1e6 * np.max(x[inside])
    figs["vref_v"] = np.mean(np.interp(tu, t, vref))
    figs["vpk_vref_mv"] = 1e3 * np.mean(np.interp(tu, t, vpk - vref))
    figs["vk_mean_v"] = np.mean(np.interp(tu, t, vk))
    for name, x in zip(("trim_i", "trim_q"), trims):
        figs[name] = np.mean(np.interp(tu, t, x))
    return figs


DC_KEYS = ["mean_i_ua", "mean_q_ua", "trough_i_ua", "trough_q_ua", "vref_v", "vpk_vref_mv",
           "vk_mean_v", "trim_i", "trim_q"]


def dc_of_failed_window(t, i_i, i_q, vk, vpk, vref, trims, zc, who):
    """The DC figures and cycle count of a failed window on stdout, over its whole cycles, or
    all of it without one; the span they cover on stderr."""
    if len(zc) > 1:
        t0, t1, n = zc[0], zc[-1], 64 * (len(zc) - 1)
    else:
        t0, t1, n = t[0], t[-1], len(t)
    figs = dc_figures(t, i_i, i_q, vk, vpk, vref, trims, t0, t1, n)
    figs["cycles"] = max(len(zc) - 1, 0)
    print("%s: DC figures over %.3f to %.3f us only" % (who, t0 * 1e6, t1 * 1e6), file=sys.stderr)
    for k in ["cycles"] + DC_KEYS:
        print("%s = %.6g" % (k, figs[k]))


def read_waveform(path, columns, who):
    """The wrdata table at path, or None, with the reason on stderr, when it is missing, holds
    fewer than columns columns, or is not a table of finite numbers."""
    if not os.path.exists(path):
        print("%s: no waveform file %s" % (who, path), file=sys.stderr)
        return None
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        print("%s: %s is not a table of numbers: %s" % (who, path, e), file=sys.stderr)
        return None
    if d.shape[1] < columns:
        print("%s: %s has %d columns, not %d" % (who, path, d.shape[1], columns), file=sys.stderr)
        return None
    if not np.all(np.isfinite(d)):
        print("%s: %s holds a value that is not finite" % (who, path), file=sys.stderr)
        return None
    return d


def window_figures(t, i_i, i_q, i_dd, vk, vpk, vref, trims, t_en, who):
    """Print the figures of the whole cycles in the last OSC_WINDOW_US of a run (the osc bench's
    rules, above) on stdout, the reasons for any left out on stderr; t_env1_us counts from t_en."""
    t_all, i_all = t, i_i
    t_from = t[-1] - band_scale() * float(os.environ.get("OSC_WINDOW_US", "5.9")) * 1e-6
    keep = t >= t_from
    t, i_i, i_q, i_dd, vk = t[keep], i_i[keep], i_q[keep], i_dd[keep], vk[keep]
    vpk, vref = vpk[keep], vref[keep]
    trims = tuple(x[keep] for x in trims)
    zc = rising_crossings(t, i_i)
    if len(zc) < MIN_CYCLES + 1:
        print("%s: only %d cycles after %.1f us" % (who, max(len(zc) - 1, 0), t_from * 1e6),
              file=sys.stderr)
        dc_of_failed_window(t, i_i, i_q, vk, vpk, vref, trims, zc, who)
        return
    n_cyc = len(zc) - 1
    t0, t1 = zc[0], zc[-1]
    env = np.array([np.ptp(i_i[(t >= a) & (t < b)]) / 2 for a, b in zip(zc[:-1], zc[1:])])
    if env.mean() > MIN_PEAK_UA * 1e-6:
        mid = (zc[:-1] + zc[1:]) / 2
        drift = np.polyfit(mid, env, 1)[0] * (t1 - t0) / env.mean()
        span = np.ptp(env) / env.mean()
        if abs(drift) > MAX_DRIFT or span > MAX_SPAN:
            print("%s: the envelope of I drifts by %.2f%% and spans %.2f%% across the window: "
                  "not settled" % (who, 100 * drift, 100 * span), file=sys.stderr)
            dc_of_failed_window(t, i_i, i_q, vk, vpk, vref, trims, zc, who)
            return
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
    figs.update(dc_figures(t, i_i, i_q, vk, vpk, vref, trims, t0, t1, n))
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
    figs["swing_ratio"] = figs["peak_q_ua"] / figs["peak_i_ua"]
    dphi = (phases["i"] - phases["q"] + 180) % 360 - 180
    figs["phase_i_q_deg"] = dphi
    figs["quad_err_deg"] = abs(dphi - 90)
    keys = ["freq_mhz", "thd_i_pct", "thd_q_pct", "phase_i_q_deg", "quad_err_deg",
            "peak_i_ua", "peak_q_ua", "swing_ratio", "idd_ma", "t_env1_us", "vk_pp_mv", "cycles"] + DC_KEYS
    if min(figs["peak_i_ua"], figs["peak_q_ua"]) < MIN_PEAK_UA:
        print("%s: AC peaks %.3g and %.3g uA: not oscillating; frequency, THD and phase not "
              "measured" % (who, figs["peak_i_ua"], figs["peak_q_ua"]), file=sys.stderr)
        keys = ["peak_i_ua", "peak_q_ua", "swing_ratio", "idd_ma", "cycles"] + DC_KEYS
    for k in keys:
        print("%s = %.6g" % (k, figs[k]))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_waveform(os.path.join(run, "osc.txt"), 18, "fft.py")
    if d is None:
        return 1
    t, i_i, i_q, i_dd, vk, en = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 13]
    vpk, vref = d[:, 9], d[:, 11]
    trims = (d[:, 15], d[:, 17])
    t_en = t[np.argmax(en > 0.5 * en[-1])]
    window_figures(t, i_i, i_q, i_dd, vk, vpk, vref, trims, t_en, "fft.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())

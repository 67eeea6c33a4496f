#!/usr/bin/env python3
"""Spectrum figures of the two pin currents, from the osc bench's waveform file.

Reads $SIGNOFF_DIR/osc.txt (ngspice wrdata: time and value of i(vli), i(vlq), i(vdd): the
currents in the two load sources and the supply), keeps the whole cycles of the last
OSC_WINDOW_US of the run (default 4.5 us), and prints:
  freq_mhz     mean frequency of I from its rising zero crossings
  thd_i_pct    THD of the AC part of I, harmonics 2 to 10, over a whole number of cycles
  thd_q_pct    the same for Q
  phase_i_q_deg  phase(I) - phase(Q) of the fundamentals, signed (90 when Q lags I)
  quad_err_deg |phase(I) - phase(Q) - 90|
  peak_i_ua    AC peak of I, half its peak-to-peak over the window
  peak_q_ua    the same for Q
  idd_ma       mean vdd current over the same whole cycles
  cycles       the number of whole cycles measured
It exits non-zero, printing no figure, when the file is missing, the window holds fewer than 32
cycles, or the envelope of I drifts by more than 1% across the window (not settled).
When the AC peak of either pin is under MIN_PEAK_UA the macro is not oscillating: the frequency,
THD and phase of what is left are no measurement of an oscillator, so only peak_i_ua, peak_q_ua,
idd_ma and cycles are printed (the rows on the others then read as not measured).
"""
import os
import sys

import numpy as np

MIN_CYCLES = 32
MAX_DRIFT = 0.01  # envelope drift across the window, as a fraction of its mean
MIN_PEAK_UA = 1.0  # below this AC peak at a pin (2.5% of 40 uA) there is no oscillation


def rising_crossings(t, x):
    """Times where x crosses its mean upwards, interpolated."""
    y = x - x.mean()
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "osc.txt")
    if not os.path.exists(path):
        print("fft.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    d = np.loadtxt(path)
    t, i_i, i_q, i_dd = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    t_from = t[-1] - float(os.environ.get("OSC_WINDOW_US", "4.5")) * 1e-6
    keep = t >= t_from
    t, i_i, i_q, i_dd = t[keep], i_i[keep], i_q[keep], i_dd[keep]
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
    # resample a whole number of cycles, 64 points a cycle: the fundamental is bin n_cyc
    n = n_cyc * 64
    tu = t0 + (t1 - t0) * np.arange(n) / n
    # the supply source's current is negative while it delivers
    figs = {"freq_mhz": f0 / 1e6, "cycles": n_cyc,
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
            "peak_i_ua", "peak_q_ua", "idd_ma", "cycles"]
    if min(figs["peak_i_ua"], figs["peak_q_ua"]) < MIN_PEAK_UA:
        print("fft.py: AC peaks %.3g and %.3g uA: not oscillating; frequency, THD and phase not "
              "measured" % (figs["peak_i_ua"], figs["peak_q_ua"]), file=sys.stderr)
        keys = ["peak_i_ua", "peak_q_ua", "idd_ma", "cycles"]
    for k in keys:
        print("%s = %.6g" % (k, figs[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Envelope figures of the settle bench: settling time within 10% and the core's largest m.

Each pin's envelope is its half peak-to-peak over a sliding window of one period, and its final
value the mean over the last 3 us; t counts from the en edge. m is taken cycle by cycle against
the final DC, over cycles within 20% of the period, from 0.3 us after the edge on. A run shorter
than 8 us after the edge, or a final envelope under 1 uA, fails.
"""
import os
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view



def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt")
    if not os.path.exists(path):
        print("envelope.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    d = np.loadtxt(path)
    t = d[:, 0]
    if d.ndim != 2 or d.shape[1] < 6:
        print("envelope.py: %s has no v(en) column" % path, file=sys.stderr)
        return 1
    en = d[:, 5]
    T_EN = t[np.argmax(en > 0.5 * en[-1])]
    if t[-1] < T_EN + 8e-6:
        print("envelope.py: run ends at %.1f us" % (t[-1] * 1e6), file=sys.stderr)
        return 1
    # uniform grid, 0.25 ns
    dt = 0.25e-9
    tu = np.arange(0, t[-1], dt)
    tail = tu > t[-1] - 3e-6
    res = {}
    t_set = 0.0
    m_max = 0.0
    for name, col in (("i", 1), ("q", 3)):
        x = -np.interp(tu, t, d[:, col])
        # period from the last 3 us: rising crossings of the mean
        xt = x[tail] - x[tail].mean()
        k = np.nonzero((xt[:-1] < 0) & (xt[1:] >= 0))[0]
        if len(k) < 3:
            print("envelope.py: pin %s does not oscillate at the end" % name, file=sys.stderr)
            return 1
        period = (k[-1] - k[0]) * dt / (len(k) - 1)
        n = int(round(period / dt))
        # sliding max and min over one period
        w = sliding_window_view(x, n)
        hi, lo = w.max(axis=1), w.min(axis=1)
        env = (hi - lo) / 2
        mid = (hi + lo) / 2
        te = tu[: len(env)] + period / 2
        final = env[te > t[-1] - 3e-6].mean()
        if final < 1e-6:
            print("envelope.py: final envelope of pin %s is %.3g uA" % (name, final * 1e6),
                  file=sys.stderr)
            return 1
        out = np.nonzero(np.abs(env / final - 1) > 0.10)[0]
        ts = te[out[-1]] - T_EN if len(out) else 0.0
        t_set = max(t_set, ts)
        res["env_final_%s_ua" % name] = final * 1e6
        # m cycle by cycle, between upward crossings of the final DC, over cycles within 20% of
        # the period only: while the bias rails start, a DC step fills a one-period window and
        # would read as a modulation near 1
        dc = mid[te > t[-1] - 3e-6].mean()
        y = x - dc
        up = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
        m_t, m_v = [], []
        for a, b in zip(up[:-1], up[1:]):
            if abs((b - a) * dt / period - 1) < 0.2:
                m_t.append(tu[(a + b) // 2])
                m_v.append((x[a:b].max() - x[a:b].min()) / 2 / dc)
        res["_env_%s" % name] = (np.array(m_t), np.array(m_v))
    for name in ("i", "q"):
        te, m = res.pop("_env_%s" % name)
        m_max = max(m_max, m[te > T_EN + 0.3e-6].max())
    print("t_settle_us = %.4g" % (t_set * 1e6))
    print("m_start_max = %.4g" % m_max)
    for k in ("env_final_i_ua", "env_final_q_ua"):
        print("%s = %.4g" % (k, res[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

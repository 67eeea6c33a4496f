#!/usr/bin/env python3
"""Envelope figures of the settle bench: settling time within 10% and the core's largest m.

Each pin's envelope is its half peak-to-peak over a sliding window of one period, the median
interval of its rising crossings over the run's last TAIL_US; t counts from the en edge. The
final value is the envelope's mean over its last N_FINAL periods (the final stretch). A pin is
settled at the end when its envelope spreads (largest less smallest) by at most FINAL_SPREAD of
the final value over the final stretch, and so stays well within BAND of it there, and the final
value lies within TARGET_UA, the row peak_i's band about the pins' nominal AC peak of 40 uA.
t_settle_us is then the last time the envelope is outside BAND of its final value, the later of
the two pins. A pin not settled at the end reads the whole span from the en edge to the end of
the run, with the reason on stderr. Nothing here depends on the run's length.
m is taken cycle by cycle against the final DC (the window's mid-range over the final stretch),
over cycles within 20% of the period, from 0.3 us after the edge on. A dead oscillator (under
two cycles in the last TAIL_US, or a final envelope under MIN_ENV_UA, at either pin) prints no
figure and fails, as do a file that is not a table of finite numbers and a run shorter than
8 us after the edge.
"""
import os
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import band_scale, read_waveform, rising_crossings  # noqa: E402  (the osc bench's rules)

BAND = 0.10  # the row settle's band about the final value
N_FINAL = 3  # periods of the final stretch
FINAL_SPREAD = 0.01  # largest movement of a settled envelope over the final stretch
TARGET_UA = (34.0, 46.0)  # row peak_i's band about the nominal 40 uA
MIN_ENV_UA = 1.0  # below this final envelope there is no oscillation
TAIL_US = 2.0  # end of the run that gives the period (twice that in the second band)
DT = 0.25e-9  # uniform grid


def pin_envelope(tu, x):
    """(period, te, env, mid) of x on the uniform grid tu, or None without two cycles at the end."""
    tail = tu > tu[-1] - band_scale() * TAIL_US * 1e-6
    zc = rising_crossings(tu[tail], x[tail])
    if len(zc) < 3:
        return None
    period = float(np.median(np.diff(zc)))
    n = int(round(period / DT))
    # sliding max and min over one period
    w = sliding_window_view(x, n)
    hi, lo = w.max(axis=1), w.min(axis=1)
    return period, tu[: len(hi)] + period / 2, (hi - lo) / 2, (hi + lo) / 2


def pin_settle(tu, x, t0, t_end, name, who):
    """(t_settle, final, period, te, env, mid) of one pin's signal x on the uniform grid tu:
    the time from t0 to the last time that its envelope is outside BAND of its final value (the
    whole span from t0 to t_end when it is not settled, with the reason on stderr), or None,
    with the reason on stderr, when it is dead."""
    got = pin_envelope(tu, x)
    if got is None:
        print("%s: pin %s has under two cycles in the last %.1f us: dead" % (who, name, TAIL_US),
              file=sys.stderr)
        return None
    period, te, env, mid = got
    last = te >= te[-1] - N_FINAL * period
    final = env[last].mean()
    if final < MIN_ENV_UA * 1e-6:
        print("%s: final envelope of pin %s is %.3g uA: dead" % (who, name, final * 1e6),
              file=sys.stderr)
        return None
    out = np.nonzero(np.abs(env / final - 1) > BAND)[0]
    spread = np.ptp(env[last]) / final
    why = []
    if spread > FINAL_SPREAD:
        why.append("moves by %.2f%% over its last %d periods" % (100 * spread, N_FINAL))
    if len(out) and last[out[-1]]:
        why.append("is outside %d%% of its final value at %.3f us"
                   % (100 * BAND, (te[out[-1]] - t0) * 1e6))
    if not TARGET_UA[0] <= final * 1e6 <= TARGET_UA[1]:
        why.append("ends at %.2f uA, outside %g to %g uA" % ((final * 1e6,) + TARGET_UA))
    if why:
        print("%s: pin %s not settled: its envelope %s; the settling time is the whole span"
              % (who, name, "; ".join(why)), file=sys.stderr)
        ts = t_end - t0
    else:
        ts = te[out[-1]] - t0 if len(out) else 0.0
    return ts, final, period, te, env, mid


def main():
    d = read_waveform(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt"), 6,
                      "envelope.py")
    if d is None:
        return 1
    t, en = d[:, 0], d[:, 5]
    T_EN = t[np.argmax(en > 0.5 * en[-1])]
    if t[-1] < T_EN + band_scale() * 8e-6:
        print("envelope.py: run ends at %.1f us" % (t[-1] * 1e6), file=sys.stderr)
        return 1
    tu = np.arange(0, t[-1], DT)
    res = {}
    t_set = 0.0
    for name, col in (("i", 1), ("q", 3)):
        x = -np.interp(tu, t, d[:, col])
        got = pin_settle(tu, x, T_EN, t[-1], name, "envelope.py")
        if got is None:
            return 1
        ts, final, period, te, env, mid = got
        last = te >= te[-1] - N_FINAL * period
        t_set = max(t_set, ts)
        res["env_final_%s_ua" % name] = final * 1e6
        # m cycle by cycle, between upward crossings of the final DC, over cycles within 20% of
        # the period only: while the bias rails start, a DC step fills a one-period window and
        # would read as a modulation near 1
        dc = mid[last].mean()
        y = x - dc
        up = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
        m_t, m_v = [], []
        for a, b in zip(up[:-1], up[1:]):
            if abs((b - a) * DT / period - 1) < 0.2:
                m_t.append(tu[(a + b) // 2])
                m_v.append((x[a:b].max() - x[a:b].min()) / 2 / dc)
        res["_env_%s" % name] = (np.array(m_t), np.array(m_v))
    m_all = np.concatenate([m[te > T_EN + 0.3e-6] for te, m in
                            (res.pop("_env_%s" % name) for name in ("i", "q"))])
    # no whole cycle to read m from: nan, which no row passes
    m_max = m_all.max() if len(m_all) else float("nan")
    print("t_settle_us = %.4g" % (t_set * 1e6))
    print("m_start_max = %.4g" % m_max)
    for k in ("env_final_i_ua", "env_final_q_ua"):
        print("%s = %.4g" % (k, res[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

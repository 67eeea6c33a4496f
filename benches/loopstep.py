#!/usr/bin/env python3
"""Overshoot of the amplitude loop after the iamp step of benches/loopstep.sp.

Reads $SIGNOFF_DIR/loopstep.txt (ngspice wrdata: time and i(vli), then the control nodes). The
envelope of pin I is half its peak-to-peak over a sliding window of one period. Its value before
the step is the mean over the 2 us before the edge, its final value the mean over the last 2 us.
From one period after the edge's end, overshoot_pct is how far the envelope passes its final
value, in percent of the change; env_before_ua and env_final_ua are printed beside it.
Exits non-zero, printing no figure, on a missing or short file, a change under 0.5 uA, or an
envelope still drifting at the end by more than 10% of the change.
"""
import os
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

T_STEP = 8e-6  # t_step of benches/loopstep.sp
T_EDGE = 0.5e-6
DT = 0.25e-9


def envelope(t, x, t_step=T_STEP):
    """(times, envelope) of x: half its peak-to-peak over one period, and the period."""
    tu = np.arange(t[0], t[-1], DT)
    xu = np.interp(tu, t, x)
    pre = (tu > t_step - 2e-6) & (tu < t_step)
    y = xu[pre] - xu[pre].mean()
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(k) < 5:
        raise ValueError("no oscillation before the step")
    n = int(round((k[-1] - k[0]) / (len(k) - 1)))
    w = sliding_window_view(xu, n)
    env = (w.max(axis=1) - w.min(axis=1)) / 2
    return tu[: len(env)] + n * DT / 2, env, n * DT


def overshoot(t, x, t_step=T_STEP):
    te, env, period = envelope(t, x, t_step)
    before = env[(te > t_step - 2e-6) & (te < t_step - period)].mean()
    tail = te > te[-1] - 2e-6
    final = env[tail].mean()
    change = final - before
    if abs(change) < 0.5e-6:
        raise ValueError("envelope change %.3g uA is too small to judge" % (change * 1e6))
    half = te[tail] < te[-1] - 1e-6
    drift = env[tail][~half].mean() - env[tail][half].mean()
    if abs(drift) > 0.1 * abs(change):
        raise ValueError("envelope still drifting at the end (%.3g uA)" % (drift * 1e6))
    after = env[te > t_step + T_EDGE + period]
    peak = after.max() if change > 0 else after.min()
    return 100 * (peak - final) / change, before, final


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loopstep.txt")
    try:
        d = np.loadtxt(path)
        if d.ndim != 2 or d[-1, 0] < T_STEP + 5e-6:
            raise ValueError("run too short")
        pct, before, final = overshoot(d[:, 0], -d[:, 1])
    except (OSError, ValueError) as err:
        print("loopstep.py: %s: %s" % (path, err), file=sys.stderr)
        return 1
    print("overshoot_pct = %.4g" % max(pct, 0.0))
    print("env_before_ua = %.4g" % (before * 1e6))
    print("env_final_ua = %.4g" % (final * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

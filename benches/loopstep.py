#!/usr/bin/env python3
"""Overshoot of the amplitude loop after the iamp step of benches/loopstep.sp, and the envelopes'
deviation after its supply step.

Reads $SIGNOFF_DIR/loopstep.txt (ngspice wrdata: time and i(vli), the control nodes, then
i(vlq)). Each pin's envelope is half its peak-to-peak over a sliding window of one period.
The iamp step: its value before the step is the mean over the 2 us before the edge, its final
value the mean over the 2 us before the supply step. From one period after the edge's end,
overshoot_pct is how far pin I's envelope passes its final value, in percent of the change;
env_before_ua and env_final_ua are printed beside it.
The supply step: each pin's final value is its envelope's mean over the run's last 1 us, and
supply_dev_pct the larger of the two pins' largest deviation from it after the step, in percent
of it; supply_settle_us is the last time after the step that either pin's envelope stands more
than 1% off its final value.
Exits non-zero, printing no figure, on a missing or short file, a change under 0.5 uA, an
envelope still drifting before the supply step by more than 10% of the change, or an envelope
drifting across the last 1 us by more than SUPPLY_DRIFT of its final value.
In the second band (SIGNOFF_BAND = 1) every time and window after the en edge is twice the first
band's, and the run ends at the supply step, so only the iamp step's figures are printed.
"""
import os
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import band_scale  # noqa: E402  (the osc bench's rules)

T_STEP = 8e-6  # t_step of benches/loopstep.sp (the first band's)
T_EDGE = 0.5e-6
T_SUPPLY = 14e-6  # t_vs of benches/loopstep.sp: the supply step
SUPPLY_DRIFT = 0.002  # largest drift of a settled envelope across the last 1 us
DT = 0.25e-9


def envelope(t, x, t_step=T_STEP, scale=1.0):
    """(times, envelope) of x: half its peak-to-peak over one period, and the period; scale
    stretches every window (2 in the second band)."""
    tu = np.arange(t[0], t[-1], DT)
    xu = np.interp(tu, t, x)
    pre = (tu > t_step - scale * 2e-6) & (tu < t_step)
    y = xu[pre] - xu[pre].mean()
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(k) < 5:
        raise ValueError("no oscillation before the step")
    n = int(round((k[-1] - k[0]) / (len(k) - 1)))
    w = sliding_window_view(xu, n)
    env = (w.max(axis=1) - w.min(axis=1)) / 2
    return tu[: len(env)] + n * DT / 2, env, n * DT


def overshoot(t, x, t_step=T_STEP, t_end=None, scale=1.0):
    """(overshoot in % of the change, envelope before, final envelope) of the step at t_step,
    read up to t_end (the end of the data if None); scale stretches every window and the edge."""
    if t_end is not None:
        keep = t <= t_end
        t, x = t[keep], x[keep]
    te, env, period = envelope(t, x, t_step, scale)
    before = env[(te > t_step - scale * 2e-6) & (te < t_step - period)].mean()
    tail = te > te[-1] - scale * 2e-6
    final = env[tail].mean()
    change = final - before
    if abs(change) < 0.5e-6:
        raise ValueError("envelope change %.3g uA is too small to judge" % (change * 1e6))
    half = te[tail] < te[-1] - scale * 1e-6
    drift = env[tail][~half].mean() - env[tail][half].mean()
    if abs(drift) > 0.1 * abs(change):
        raise ValueError("envelope still drifting at the end (%.3g uA)" % (drift * 1e6))
    after = env[te > t_step + scale * T_EDGE + period]
    peak = after.max() if change > 0 else after.min()
    return 100 * (peak - final) / change, before, final


def supply_deviation(t, x, t_supply=T_SUPPLY):
    """(largest deviation in % of the final envelope, last time in s after t_supply outside 1% of
    it, final envelope) of the envelope of x after the supply step at t_supply."""
    te, env, _ = envelope(t, x, t_supply)
    tail = te > te[-1] - 1e-6
    final = env[tail].mean()
    if final < 1e-6:
        raise ValueError("no oscillation at the end (%.3g uA)" % (final * 1e6))
    half = te[tail] < te[-1] - 0.5e-6
    drift = env[tail][~half].mean() - env[tail][half].mean()
    if abs(drift) > SUPPLY_DRIFT * final:
        raise ValueError("envelope still drifting at the end (%.3g%%)" % (100 * drift / final))
    after = te > t_supply
    dev = (env[after] - final) / final
    out = np.nonzero(np.abs(dev) > 0.01)[0]
    t1 = te[after][out[-1]] - t_supply if len(out) else 0.0
    return 100 * np.abs(dev).max(), t1, final


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loopstep.txt")
    # the second band: every time after the en edge doubled, and the run ends at the supply step
    sc = band_scale()
    t_step, t_supply = 1e-6 + sc * (T_STEP - 1e-6), 1e-6 + sc * (T_SUPPLY - 1e-6)
    try:
        d = np.loadtxt(path, ndmin=2)
        if d.shape[1] < 10 or d[-1, 0] < (t_supply if sc > 1 else t_supply + 3e-6) - 1e-8:
            raise ValueError("run too short")
        t = d[:, 0]
        pct, before, final = overshoot(t, -d[:, 1], t_step, t_end=t_supply, scale=sc)
        if sc == 1:
            dev_i, t1_i, _ = supply_deviation(t, -d[:, 1])
            dev_q, t1_q, _ = supply_deviation(t, -d[:, 9])
    except (OSError, ValueError) as err:
        print("loopstep.py: %s: %s" % (path, err), file=sys.stderr)
        return 1
    print("overshoot_pct = %.4g" % max(pct, 0.0))
    print("env_before_ua = %.4g" % (before * 1e6))
    print("env_final_ua = %.4g" % (final * 1e6))
    if sc > 1:
        return 0
    print("supply_dev_pct = %.4g" % max(dev_i, dev_q))
    print("supply_dev_i_pct = %.4g" % dev_i)
    print("supply_dev_q_pct = %.4g" % dev_q)
    print("supply_settle_us = %.4g" % (max(t1_i, t1_q) * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

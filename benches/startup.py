#!/usr/bin/env python3
"""Start-up figures of the PTAT core, from the startup bench (row bias_start, design review R19),
and the pins through a slow supply ramp (row pin_ramp, review R15).

Reads $SIGNOFF_DIR/startup_a.txt (supply ramp, en tied to vdd) and startup_b.txt (enable edge
with vdd settled), ngspice wrdata of v(xdut.xbias.e2), v(vdd) and v(en). The delta-Vbe
resistor's voltage e2 stands for its current. In each case t0 is the end of the supply ramp (a)
or en crossing vdd/2 (b), the final value is the mean of e2 from t0 + 4 us to t0 + 5 us, and the
figure is the last time after t0 at which e2 is more than 2% from it. Prints t_bias_a_us,
t_bias_b_us, t_bias_us (the worse), vdd_entry_a_v (vdd where case a's current last enters its
band) and each case's final e2.

startup_c.txt (a slow supply ramp, en tied to vdd) holds i(vli), i(vlq) and v(vdd); each pin's
current is the negative of its source's. The bound is review R15's, 1.25 times the larger pin
DC plus pin I's AC peak (half its peak-to-peak), both over the run's last 2 us, which must start
at least 4 us after the ramp ends. Prints pin_ramp_ratio (the largest current of either pin over
the whole run, over the bound), pin_ramp_max_ua, pin_ramp_bound_ua and vdd_pin_max_v (vdd at
that largest current).

Exits non-zero, printing no figure, on a missing or garbled file, a run that ends too early, a
core that did not start, or a pin I that does not oscillate at the end of case c.
"""
import os
import sys

import numpy as np

BAND = 0.02
WINDOW = (4e-6, 5e-6)
E2_MIN = 5e-3  # a started core holds 35 to 80 mV on the resistor
PIN_WINDOW = 2e-6
PIN_AFTER_RAMP = 6e-6
PEAK_MIN = 5e-6  # a running macro's pin I swings 34 to 46 uA


class Failed(Exception):
    pass


def load(path, names="t e2 t vdd t en"):
    if not os.path.exists(path):
        raise Failed("no waveform file %s" % path)
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise Failed("%s: %s" % (path, e))
    if d.shape[1] != 6 or d.shape[0] < 100:
        raise Failed("%s: %d rows of %d columns, expected %s" % (path, *d.shape, names))
    if not np.all(np.isfinite(d)):
        raise Failed("%s: values that are not finite" % path)
    t = d[:, 0]
    if np.any(np.diff(t) <= 0):
        raise Failed("%s: time does not increase" % path)
    return t, d[:, 1], d[:, 3], d[:, 5]


def crossing(t, x, level, k):
    """Time where x passes level between samples k and k + 1."""
    if x[k + 1] == x[k]:
        return t[k]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def first_at(t, x, level):
    """Interpolated time at which x first rises through level."""
    k = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    if len(k) == 0:
        raise Failed("level %.4g never reached" % level)
    return crossing(t, x, level, k[0])


def settle(t, e2, t0):
    """Final value, time after t0 of the last excursion out of the band, and the entry time."""
    if t[-1] < t0 + WINDOW[1] - 5e-9:
        raise Failed("run ends %.3f us after t0, not %.1f" % ((t[-1] - t0) * 1e6, WINDOW[1] * 1e6))
    grid = np.linspace(t0 + WINDOW[0], t0 + WINDOW[1], 4001)
    final = np.interp(grid, t, e2).mean()
    if final < E2_MIN:
        raise Failed("the core did not start: e2 settles at %.3g mV" % (final * 1e3))
    dev = np.abs(e2 - final) - BAND * final
    out = np.nonzero(dev > 0)[0]
    if len(out) == 0:
        return final, 0.0, t[0]
    k = out[-1]
    if k == len(t) - 1:
        t_entry = t[-1]
    else:
        t_entry = crossing(t, dev, 0.0, k)
    return final, max(t_entry - t0, 0.0), t_entry


def pin_ramp(t, i_i, i_q, vdd):
    """Largest pin current over the run, R15's bound from the run's end, and vdd at the largest."""
    t_ramp = first_at(t, vdd, vdd[-1] * (1 - 1e-6))
    if t[-1] < t_ramp + PIN_AFTER_RAMP - 5e-9:
        raise Failed("case c ends %.3f us after its ramp, not %.1f"
                     % ((t[-1] - t_ramp) * 1e6, PIN_AFTER_RAMP * 1e6))
    pin_i, pin_q = -i_i, -i_q
    t1 = t[-1] - PIN_WINDOW
    grid = np.linspace(t1, t[-1], 4001)
    dc_i = np.interp(grid, t, pin_i).mean()
    dc_q = np.interp(grid, t, pin_q).mean()
    w = t >= t1
    peak = (pin_i[w].max() - pin_i[w].min()) / 2
    if peak < PEAK_MIN:
        raise Failed("pin I swings %.3g uA at the end of case c: the macro does not run" % (peak * 1e6))
    bound = 1.25 * max(dc_i, dc_q) + peak
    top = np.maximum(pin_i, pin_q)
    k = int(np.argmax(top))
    return top[k] / bound, top[k], bound, vdd[k]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        ta, e2a, vdda, _ = load(os.path.join(run, "startup_a.txt"))
        tb, e2b, vddb, enb = load(os.path.join(run, "startup_b.txt"))
        t0a = first_at(ta, vdda, vdda[-1] * (1 - 1e-6))
        t0b = first_at(tb, enb - 0.5 * vddb, 0.0)
        final_a, fig_a, entry_a = settle(ta, e2a, t0a)
        final_b, fig_b, _ = settle(tb, e2b, t0b)
        tc, i_i, i_q, vddc = load(os.path.join(run, "startup_c.txt"), "t i_i t i_q t vdd")
        ratio, top, bound, vdd_top = pin_ramp(tc, i_i, i_q, vddc)
    except Failed as e:
        print("startup.py: %s" % e, file=sys.stderr)
        return 1
    print("t_bias_a_us = %.4g" % (fig_a * 1e6))
    print("t_bias_b_us = %.4g" % (fig_b * 1e6))
    print("t_bias_us = %.4g" % (max(fig_a, fig_b) * 1e6))
    print("vdd_entry_a_v = %.4g" % np.interp(entry_a, ta, vdda))
    print("e2_final_a_mv = %.4g" % (final_a * 1e3))
    print("e2_final_b_mv = %.4g" % (final_b * 1e3))
    print("pin_ramp_ratio = %.4g" % ratio)
    print("pin_ramp_max_ua = %.4g" % (top * 1e6))
    print("pin_ramp_bound_ua = %.4g" % (bound * 1e6))
    print("vdd_pin_max_v = %.4g" % vdd_top)
    return 0


if __name__ == "__main__":
    sys.exit(main())

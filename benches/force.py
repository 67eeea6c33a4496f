#!/usr/bin/env python3
"""Recovery of the loop after each forced state of benches/force.sp.

Reads $SIGNOFF_DIR/force.txt (ngspice wrdata: time and each of i(vli), i(vlq), vk, vpk, vref,
en, trim_i, trim_q and the four force shapes fi0, fit, fq0, fqt, each 0 or 1). Each force is
found from its own column, as the span where it stands over one half; a case's segment runs from
the force's removal (its column falling through one half) to the next force's start, or to the
end of the run.

The envelope of pin I is half the peak-to-peak of each whole cycle, between rising crossings of
the pin's mean over one period (a sliding mean, so that a moved mean still gives cycles; a
cycle under MIN_ENV_UA is none). Its final value is its mean over the whole cycles of the last
PRE_US before the first force, which must spread by at most PRE_SPREAD of it. A cycle is in
when its envelope is within BAND of the final value and its length within PERIOD_TOL of the
period there; a cycle that starts while the force is on is out, and so is a span without
cycles. A case's figure, <case>_recover_us, is the time from the removal to the end of its last
cycle that is out (zero if none), and force_recover_us is the largest of the four. A case that
has not come back within its segment reads the segment's length, with the reason on stderr: no
whole cycle after the removal, less than HOLD_US of cycles in after its last out, or more than
PERIOD_TOL of a period without a cycle at the segment's end (dead).

At the end of each force (its column's fall through one half) it prints the trims, vk and
vpk - vref; over the force from SKIP_US after its start, the lowest and highest of the forced
state's pin and its largest distance from its end (2*I_DC for a state at zero, zero for one at
its top, with I_DC the pin's mean before the first force) in percent of its window, 2*I_DC,
past HELD of which stderr says that the force did not hold the state; and <case>_env_before_pct,
the envelope over the whole cycles of the PRE_US before the force in percent of final, off it
by more than BAND when the loop had not come back from the case before, which stderr says.
When the run folder holds force_nodes.txt (the states' nodes, each cell's qt, its base current
and the trims' vbt and vbr), it prints their means over the force's last END_US, qt's base
current at its largest over the force, and each trim cap's current, C_HOLD times the slope of
vbt - vbr over the force's last SLOPE_US (a straight-line fit).
Exits non-zero, printing no figure, on a missing file, a file that is not a table of finite
numbers or has too few columns, a force column without exactly one force, an envelope that
is dead or not settled before the first force, or a first force less than 2 us after en.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import read_waveform, rising_crossings  # noqa: E402  (the osc bench's rules)

CASES = ["i_zero", "i_top", "q_zero", "q_top"]  # the columns fi0, fit, fq0, fqt, in this order
BAND = 0.10  # the row's band about the final value
PERIOD_TOL = 0.25  # a whole cycle's length about the period
HOLD_US = 1.0  # whole cycles within BAND after a case's figure, inside its segment
PRE_US = 1.0  # stretch before the first force that gives the final value
PRE_SPREAD = 0.02  # largest spread of the envelope over that stretch
MIN_ENV_UA = 1.0  # below this there is no oscillation
SKIP_US = 0.2  # the force's edge and the state's travel, left out of the held range
HELD = 0.05  # a held pin's largest distance from its end, as a fraction of its window
END_US = 0.2  # the nodes' means at the end of each force
SLOPE_US = 1.0  # the trims' slope at the end of each force
C_HOLD = 10e-12  # centre's hold cap across each trim, 81.6 um square of cap_cmim
DT = 0.5e-9  # uniform grid
NODES = ["c1_v", "c2_v", "ni_ct_v", "ni_nn_v", "ni_x_v", "inv_ct_v", "inv_nn_v", "inv_x_v",
         "ni_qt_ib_na", "inv_qt_ib_na", "vbti_v", "vbri_v", "vbtq_v", "vbrq_v"]


def cycles(tu, x, period):
    """(starts, ends, envelopes) of the whole cycles of x on the uniform grid tu, between rising
    crossings of its sliding mean over one period."""
    n = max(int(round(period / DT)), 1)
    level = np.convolve(x, np.ones(n) / n, mode="same")
    y = x - level
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    zc = tu[k] - y[k] * DT / (y[k + 1] - y[k])
    env = np.array([np.ptp(x[a:b + 1]) / 2 for a, b in zip(k[:-1], k[1:])])
    # a flat pin crosses its own mean on rounding alone: no cycle
    live = env >= MIN_ENV_UA * 1e-6
    return zc[:-1][live], zc[1:][live], env[live]


def clear_before(starts, ends, t_on, period):
    """The whole cycles of the PRE_US before a force at t_on that end a period clear of it: the
    sliding mean of the last half period already sees the force (one run read a 47% spread)."""
    return (starts >= t_on - PRE_US * 1e-6) & (ends <= t_on - period)


def force_window(t, f, name):
    """(start, end) of the one span where f stands over one half, interpolated, or None."""
    on = f > 0.5
    edges = np.diff(on.astype(int))
    rise, fall = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        print("force.py: force %s has %d rising and %d falling edges, not one each"
              % (name, len(rise), len(fall)), file=sys.stderr)
        return None

    def cross(k):
        return t[k] + (0.5 - f[k]) * (t[k + 1] - t[k]) / (f[k + 1] - f[k])
    return cross(rise[0]), cross(fall[0])


def recovery(starts, ends, env, final, period, t_off, t_end, name):
    """Time from t_off after which every whole cycle up to t_end is in, or None, with the
    reason on stderr, when the case has not come back by t_end."""
    mine = (ends > t_off) & (ends <= t_end)
    s, e, v = starts[mine], ends[mine], env[mine]
    if not len(s):
        print("force.py: %s: no whole cycle of pin I over %g uA in the %.2f us after the force: "
              "dead"
              % (name, MIN_ENV_UA, (t_end - t_off) * 1e6), file=sys.stderr)
        return None
    inside = (np.abs(v / final - 1) <= BAND) & (np.abs((e - s) / period - 1) <= PERIOD_TOL) \
        & (s >= t_off)
    out = np.nonzero(~inside)[0]
    # a span without cycles (the pin flat) is out up to the next cycle's start
    gaps = s[1:][s[1:] - e[:-1] > 2 * DT]
    t_rec = max(e[out[-1]] if len(out) else t_off, s[0] if s[0] > t_off + period else t_off,
                gaps[-1] if len(gaps) else t_off)
    why = []
    if t_end - e[-1] > (1 + PERIOD_TOL) * period:
        why.append("its last crossing is %.2f us before the segment's end (dead)"
                   % ((t_end - e[-1]) * 1e6))
    elif e[-1] - t_rec < HOLD_US * 1e-6:
        why.append("its envelope is %.1f uA (%.0f%% of final) at the segment's end, within "
                   "%d%% for only %.2f us" % (v[-1] * 1e6, 100 * v[-1] / final, 100 * BAND,
                                             max(e[-1] - t_rec, 0) * 1e6))
    if why:
        print("force.py: %s: not back within its %.2f us segment: %s; the figure is the "
              "segment's length" % (name, (t_end - t_off) * 1e6, "; ".join(why)),
              file=sys.stderr)
        return None
    return t_rec - t_off


def node_figures(run, windows, figs):
    """The optional force_nodes.txt's figures at the end of each force, into figs."""
    path = os.path.join(run, "force_nodes.txt")
    if not os.path.exists(path):
        print("force.py: no force_nodes.txt: the nodes' figures are left out", file=sys.stderr)
        return
    d = read_waveform(path, 2 * len(NODES), "force.py")
    if d is None:
        return
    t = d[:, 0]
    for name, (t_on, t_off) in zip(CASES, windows):
        end = (t >= t_off - END_US * 1e-6) & (t <= t_off)
        for j, key in enumerate(NODES):
            x = d[:, 2 * j + 1]
            scale = 1e9 if key.endswith("_na") else 1.0
            figs["%s_%s" % (name, key)] = scale * x[end].mean()
        # qt's base current at its largest over the whole force
        whole = (t >= t_on) & (t <= t_off)
        for j in (8, 9):
            figs["%s_%s" % (name, NODES[j].replace("_na", "_max_na"))] = \
                1e9 * d[whole, 2 * j + 1].max()
        fit = (t >= max(t_off - SLOPE_US * 1e-6, t_on)) & (t <= t_off)
        for trim, (vt, vr) in (("i", (10, 11)), ("q", (12, 13))):
            dv = d[:, 2 * vt + 1] - d[:, 2 * vr + 1]
            slope = np.polyfit(t[fit] - t_off, dv[fit], 1)[0]
            figs["%s_cap_trim_%s_na" % (name, trim)] = 1e9 * C_HOLD * slope


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_waveform(os.path.join(run, "force.txt"), 24, "force.py")
    if d is None:
        return 1
    t = d[:, 0]
    pin_i, pin_q = -d[:, 1], -d[:, 3]
    vk, vpk, vref, en = d[:, 5], d[:, 7], d[:, 9], d[:, 11]
    trim_i, trim_q = d[:, 13], d[:, 15]
    windows = []
    for j, name in enumerate(CASES):
        w = force_window(t, d[:, 17 + 2 * j], name)
        if w is None:
            return 1
        windows.append(w)
    first = min(w[0] for w in windows)
    t_en = t[np.argmax(en > 0.5 * en.max())] if en.max() > 0 else t[-1]
    if first < t_en + 2e-6:
        print("force.py: the first force starts %.2f us after en" % ((first - t_en) * 1e6),
              file=sys.stderr)
        return 1
    tu = np.arange(t[0], t[-1], DT)
    x = np.interp(tu, t, pin_i)
    pre = (tu > first - PRE_US * 1e-6) & (tu < first)
    zc = rising_crossings(tu[pre], x[pre])
    if len(zc) < 3:
        print("force.py: under two cycles of pin I in the %.1f us before the first force: dead"
              % PRE_US, file=sys.stderr)
        return 1
    period = float(np.median(np.diff(zc)))
    starts, ends, env = cycles(tu, x, period)
    before = clear_before(starts, ends, first, period)
    final = env[before].mean()
    if final < MIN_ENV_UA * 1e-6:
        print("force.py: the envelope of pin I before the first force is %.3g uA: dead"
              % (final * 1e6), file=sys.stderr)
        return 1
    spread = np.ptp(env[before]) / final
    if spread > PRE_SPREAD:
        print("force.py: the envelope of pin I spreads by %.2f%% over the %.1f us before the "
              "first force: not settled" % (100 * spread, PRE_US), file=sys.stderr)
        return 1
    whole = np.linspace(zc[0], zc[-1], 64 * (len(zc) - 1), endpoint=False)
    mean_i = np.mean(np.interp(whole, t, pin_i))
    mean_q = np.mean(np.interp(whole, t, pin_q))
    figs = {"env_final_ua": final * 1e6, "period_ns": period * 1e9, "mean_i_ua": mean_i * 1e6,
            "mean_q_ua": mean_q * 1e6}
    worst = 0.0
    for j, (name, (t_on, t_off)) in enumerate(zip(CASES, windows)):
        later = [w[0] for w in windows if w[0] > t_off]
        t_end = min(later) if later else t[-1]
        # the envelope over the whole cycles of the PRE_US before this force: a case forced
        # while the loop has not come back from the last one starts from elsewhere
        pre_k = clear_before(starts, ends, t_on, period)
        env_pre = env[pre_k].mean() / final if pre_k.any() else 0.0
        figs["%s_env_before_pct" % name] = 100 * env_pre
        if abs(env_pre - 1) > BAND:
            print("force.py: %s: forced with the envelope of pin I at %.0f%% of final over the "
                  "%.1f us before it" % (name, 100 * env_pre, PRE_US), file=sys.stderr)
        r = recovery(starts, ends, env, final, period, t_off, t_end, name)
        r = t_end - t_off if r is None else r
        figs["%s_recover_us" % name] = r * 1e6
        worst = max(worst, r)
        at = lambda y: float(np.interp(t_off, t, y))  # noqa: E731
        figs["%s_trim_i" % name] = at(trim_i)
        figs["%s_trim_q" % name] = at(trim_q)
        figs["%s_vk_v" % name] = at(vk)
        figs["%s_vpk_vref_mv" % name] = 1e3 * (at(vpk) - at(vref))
        pin, mean = (pin_i, mean_i) if name.startswith("i") else (pin_q, mean_q)
        held = (t >= t_on + SKIP_US * 1e-6) & (t <= t_off)
        lo, hi = pin[held].min(), pin[held].max()
        figs["%s_pin_min_ua" % name] = 1e6 * lo
        figs["%s_pin_max_ua" % name] = 1e6 * hi
        # a state at zero puts its pin at the window's top, 2*I_DC; one at the top, at zero
        off = (2 * mean - lo if name.endswith("zero") else hi) / (2 * mean)
        figs["%s_off_end_pct" % name] = 100 * off
        if off > HELD:
            print("force.py: %s: the force let its pin stand %.1f%% of its window off its end"
                  % (name, 100 * off), file=sys.stderr)
    figs["force_recover_us"] = worst * 1e6
    node_figures(run, windows, figs)
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())

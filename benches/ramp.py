#!/usr/bin/env python3
"""Settling and the oscillation after a power-up with en tied to vdd, from the ramp bench (rows
ramp_settle and the ramp rows of the main job).

Reads $SIGNOFF_DIR/ramp.txt (ngspice wrdata of i(vli), i(vlq), v(vdd), vk, vpk, vref, trim_i,
trim_q, enb, nc, vcas0, vcas1, c2, c1 and i(vdd)). t0 is the end of the supply ramp, the first
sample at which vdd reaches its final value to within 1 mV. Each pin's envelope and final value
are the settle bench's (benches/envelope.py); t_ramp_settle_us is the last time after t0 at which
either envelope is outside 10% of its final value, or the whole span to the run's end when a pin
is not settled, and it is not printed when a pin is dead (the reason on stderr). The osc bench's
figures over the run's last 5.9 us follow (benches/fft.py: frequency, THD, quadrature, peaks and
the DC figures, t_env1_us from t0), with its rules for a window that does not read. Beside them:
each pin's final envelope, the control nodes at the run's end (vk, vpk less vref, both trims) and
the largest trim magnitude after t0.
Exits non-zero, printing no figure, on a missing or garbled file or a run that ends under 20 us
after t0.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from envelope import DT, pin_settle  # noqa: E402  (the settle bench's rules)
from fft import read_waveform, window_figures  # noqa: E402

MIN_AFTER = 20e-6
WHO = "ramp.py"


def main():
    d = read_waveform(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.txt"), 30, WHO)
    if d is None:
        return 1
    t, vdd = d[:, 0], d[:, 5]
    t0 = t[np.argmax(vdd >= vdd[-1] - 1e-3)]
    if t[-1] < t0 + MIN_AFTER:
        print("%s: run ends %.1f us after the ramp" % (WHO, (t[-1] - t0) * 1e6), file=sys.stderr)
        return 1
    tu = np.arange(0, t[-1], DT)
    t_set = 0.0
    finals = {}
    for name, col in (("i", 1), ("q", 3)):
        got = pin_settle(tu, -np.interp(tu, t, d[:, col]), t0, t[-1], name, WHO)
        if got is None:
            t_set = None
            continue
        # an envelope already settled when the ramp ends reads zero, not a negative time
        if t_set is not None:
            t_set = max(t_set, got[0])
        finals[name] = got[1]
    if t_set is not None:
        print("t_ramp_settle_us = %.4g" % (t_set * 1e6))
    for name in sorted(finals):
        print("env_final_%s_ua = %.4g" % (name, finals[name] * 1e6))
    window_figures(t, d[:, 1], d[:, 3], d[:, 29], d[:, 7], d[:, 9], d[:, 11],
                   (d[:, 13], d[:, 15]), t0, WHO)
    tail = t >= t[-1] - 1e-6
    after = t >= t0
    print("vk_end_v = %.4g" % d[tail, 7].mean())
    print("vpk_vref_end_mv = %.4g" % (1e3 * (d[tail, 9] - d[tail, 11]).mean()))
    print("trim_i_end = %.4g" % d[tail, 13].mean())
    print("trim_q_end = %.4g" % d[tail, 15].mean())
    print("trim_abs_max = %.4g" % np.abs(d[after][:, [13, 15]]).max())
    return 0


if __name__ == "__main__":
    sys.exit(main())

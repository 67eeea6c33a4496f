#!/usr/bin/env python3
"""Recovery of the bandchange bench after the band pin moves while enabled.

Reads $SIGNOFF_DIR/bandchange.txt (ngspice wrdata: time and i(vli), i(vlq), v(band), vk, vpk,
vref). t_c is where the band pin crosses half its swing, from 2 us on (the supply is up and
the macro enabled). Pin I's envelope (half its
peak-to-peak over one period of the run's end, envelope.py's rule) gives: final, its mean over
the run's last 2 us; t_change_us, the last time after t_c at which it stands more than 10% off
final, counted from t_c; env_min_ratio, its lowest value from one period after t_c on, over
final. trough_min_ua is the smallest sink current of pin I after t_c, and freq_mhz the
frequency over the whole cycles of the run's last 4 us. A run that holds no change, or no
oscillation at its end, prints no figure and exits 1.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from envelope import DT, pin_envelope  # noqa: E402  (the settle bench's envelope)
from fft import read_waveform, rising_crossings  # noqa: E402  (the osc bench's rules)

BAND = 0.10  # the settle row's band about the final value
FINAL_US = 2.0
MIN_ENV_UA = 1.0
T_UP = 2e-6  # the supply is up from 0.5 us and en from 1 us


def main():
    d = read_waveform(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bandchange.txt"), 12,
                      "bandchange.py")
    if d is None:
        return 1
    t, pin, band = d[:, 0], -d[:, 1], d[:, 5]
    # the pin follows vdd from power-up in the second band: its move is looked for once the
    # supply is up and the macro enabled, from T_UP on
    up = t >= T_UP
    mid = 0.5 * (band[up].max() + band[up].min())
    moved = np.nonzero(up[1:] & ((band[:-1] - mid) * (band[1:] - mid) <= 0))[0]
    if band[up].max() - band[up].min() < 1.0 or len(moved) == 0:
        print("bandchange.py: the band pin never moves", file=sys.stderr)
        return 1
    t_c = t[moved[0]]
    tu = np.arange(t[0], t[-1], DT)
    env = pin_envelope(tu, np.interp(tu, t, pin))
    if env is None:
        print("bandchange.py: under two cycles at the run's end: dead", file=sys.stderr)
        return 1
    period, te, e, _ = env
    final = e[te > te[-1] - FINAL_US * 1e-6].mean()
    if final < MIN_ENV_UA * 1e-6:
        print("bandchange.py: final envelope %.3g uA: dead" % (final * 1e6), file=sys.stderr)
        return 1
    after = te > t_c
    out = np.nonzero(after & (np.abs(e - final) > BAND * final))[0]
    t_change = te[out[-1]] - t_c if len(out) else 0.0
    zc = rising_crossings(t[t > t[-1] - 4e-6], pin[t > t[-1] - 4e-6])
    if len(zc) < 3:
        print("bandchange.py: under two cycles in the last 4 us", file=sys.stderr)
        return 1
    print("t_change_us = %.4g" % (t_change * 1e6))
    print("env_min_ratio = %.4g" % (e[te > t_c + period].min() / final))
    print("env_final_ua = %.4g" % (final * 1e6))
    print("trough_min_ua = %.4g" % (1e6 * pin[t > t_c].min()))
    print("freq_mhz = %.5g" % ((len(zc) - 1) / (zc[-1] - zc[0]) / 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

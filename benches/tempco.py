#!/usr/bin/env python3
"""Frequency drift of the tempco bench: reads $SIGNOFF_DIR/tempco_{m40,27,105}.txt (ngspice
wrdata of i(vli)), takes the frequency of pin I from its rising mean crossings over the whole
cycles of the last 4 us of each run, and prints f_m40_mhz, f_27_mhz, f_105_mhz, drift_pct (the
largest |f(T)/f(27 C) - 1| in percent), and f_min_mhz and f_max_mhz, the lowest and highest of
the three. Exits non-zero, printing no figure, on a missing file or fewer
than 20 cycles in a window, or an AC peak under 1 uA at pin I (no oscillation: the frequency of
what is left is no measurement of the oscillator)."""
import os
import sys

import numpy as np

from fft import rising_crossings  # benches/fft.py: the same crossing rule as the osc bench

WINDOW = 4e-6


def freq(path):
    d = np.loadtxt(path)
    t, x = d[:, 0], d[:, 1]
    keep = t >= t[-1] - WINDOW
    t, x = t[keep], x[keep]
    tc = rising_crossings(t, x)
    if len(tc) < 21:
        raise ValueError("%s: only %d cycles" % (path, max(len(tc) - 1, 0)))
    peak = (x.max() - x.min()) / 2
    if peak < 1e-6:
        raise ValueError("%s: AC peak %.3g uA, not oscillating" % (path, peak * 1e6))
    return (len(tc) - 1) / (tc[-1] - tc[0])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = {k: freq(os.path.join(run, "tempco_%s.txt" % k)) for k in ("m40", "27", "105")}
    except (OSError, ValueError) as err:
        print("tempco.py: %s" % err, file=sys.stderr)
        return 1
    for k in ("m40", "27", "105"):
        print("f_%s_mhz = %.5g" % (k, f[k] / 1e6))
    drift = max(abs(f["m40"] / f["27"] - 1), abs(f["105"] / f["27"] - 1)) * 100
    print("drift_pct = %.4g" % drift)
    print("f_min_mhz = %.5g" % (min(f.values()) / 1e6))
    print("f_max_mhz = %.5g" % (max(f.values()) / 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Frequency drift of the tempco bench over -40, 27 and 105 C.

Each frequency is taken from pin I's rising mean crossings over the whole cycles of the last
4 us of its run (8 us in the second band, at half the frequency); a window with fewer than 20
cycles, or with pin I's AC peak under 1 uA, fails.
"""
import os
import sys

import numpy as np

from fft import band_scale, rising_crossings  # benches/fft.py: the osc bench's rules

WINDOW = 4e-6


def freq(path):
    d = np.loadtxt(path)
    t, x = d[:, 0], d[:, 1]
    keep = t >= t[-1] - band_scale() * WINDOW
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

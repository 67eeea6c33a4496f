#!/usr/bin/env python3
"""Unity-gain frequency of integ_inv on its own, from $SIGNOFF_DIR/gain.txt (ngspice wrdata:
time and i(vlo), the x8 pin), written by benches/integ_inv_gain.sp.

The drive sinks I_Q = 10 uA + 5 uA*cos(2*pi*f0*t) from 'in'. Over the whole cycles from 8 us to
the end, the fundamental of I_I = -i(vlo)/8 gives ugf_mhz = f0*|I_I(f0)|/5 uA. Exits non-zero,
printing no figure, on a missing file or too few cycles.
"""
import os
import sys

import numpy as np

F0 = 9.6e6
AMP = 5e-6


def amplitude(t, x, f):
    a = np.column_stack([np.ones_like(t), np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)])
    c = np.linalg.lstsq(a, x, rcond=None)[0]
    return np.hypot(c[1], c[2])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "gain.txt")
    if not os.path.exists(path):
        print("ugf.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    d = np.loadtxt(path)
    t = d[:, 0]
    n = int((t[-1] - 8e-6) * F0)
    if n < 20:
        print("ugf.py: only %d cycles" % n, file=sys.stderr)
        return 1
    t1 = t[-1]
    t0 = t1 - n / F0
    tu = np.linspace(t0, t1, n * 64, endpoint=False)
    ii = -np.interp(tu, t, d[:, 1]) / 8
    print("ugf_mhz = %.4g" % (F0 * amplitude(tu, ii, F0) / AMP / 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

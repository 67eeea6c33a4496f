#!/usr/bin/env python3
"""Loop poles from the small-signal response written by benches/blocks/integ_*_loss_ac.sp.

Each pz_K.txt holds frequency, real and imaginary part of V(c1) for a current into c1. A
two-pole, one-zero rational function is fitted (Levy) over +-15% of the resonance; sigma_K is
the real part of the pole pair (1/s, positive: growth), f_K its frequency.
"""
import os
import sys

import numpy as np


def poles(f, h):
    k = np.argmax(np.abs(h))
    keep = np.abs(f / f[k] - 1) < 0.15
    f, h = f[keep], h[keep] / np.abs(h[k])
    w0 = 2 * np.pi * np.median(f)
    s = 1j * 2 * np.pi * f / w0
    # h*(1 + a1 s + a2 s^2) = b0 + b1 s
    a = np.column_stack([h * s, h * s * s, -np.ones_like(s), -s])
    c = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([-h.real, -h.imag]),
                        rcond=None)[0]
    r = np.roots([c[1], c[0], 1]) * w0
    r = r[np.argmax(r.imag)]
    return r.real, r.imag / 2 / np.pi


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    k = 0
    while os.path.exists(os.path.join(run, "pz_%d.txt" % k)):
        d = np.loadtxt(os.path.join(run, "pz_%d.txt" % k))
        sg, fr = poles(d[:, 0], d[:, 1] + 1j * d[:, 2])
        print("sigma_%d = %.4g" % (k, sg))
        print("f_%d = %.5g" % (k, fr / 1e6))
        k += 1
    if k == 0:
        print("loss_pz.py: no pz_0.txt in %s" % run, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

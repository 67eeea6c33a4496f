#!/usr/bin/env python3
"""Plant of the amplitude loop, from benches/plant.sp: vk held at nc + dvk, one run a dvk.

For each run the envelope of pin I (half its peak-to-peak over one period) is followed from the
release of the states, which starts it near 40 uA, and its growth rate sigma (1/s, negative
while it decays) is fitted from 0.2 us after it first passes 20 uA for good (a pass after which
it leaves the band within 0.5 us, as the pins' DC step before the release does, is passed
over) over the stretch in which it stays between 15 and 60 uA. At fast the most damped run
falls from 32 to 20 uA in 0.5 us, so a floor of 20 uA left too short a stretch to fit; 15 uA
moves sigma at tt and slow by under 1%.
The fit of sigma against dvk gives dsigma_dvk (1/(V*s)) and dvk_bal, the dvk at which the
envelope holds 40 uA.
"""
import os
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

DVK = [-0.04, -0.013, 0.013, 0.04]
DT = 0.5e-9


def envelope(path):
    d = np.loadtxt(path)
    tu = np.arange(1.5e-6, d[-1, 0], DT)
    x = -np.interp(tu, d[:, 0], d[:, 1])
    y = x - x.mean()
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(k) < 5:
        raise ValueError("%s: no oscillation" % path)
    n = int(round((k[-1] - k[0]) / (len(k) - 1)))
    w = sliding_window_view(x, n)
    return tu[: len(w)] + n * DT / 2, (w.max(axis=1) - w.min(axis=1)) / 2


def sigma_at_40(path):
    t, env = envelope(path)
    # the release: the first upward pass of 20 uA after which the envelope stays between 15 and
    # 60 uA from 0.2 us on for 0.5 us. The pins' own DC step as the bias rails start, before the
    # release, reads for a moment as an envelope and then falls back: it is passed over
    band = (env >= 15e-6) & (env <= 60e-6)
    n_lead, n_fit = int(0.2e-6 / DT), int(0.5e-6 / DT)
    ups = np.nonzero((env[1:] > 20e-6) & (env[:-1] <= 20e-6))[0] + 1
    if env[0] > 20e-6:
        ups = np.concatenate(([0], ups))
    if len(ups) == 0:
        raise ValueError("%s: the envelope never reaches 20 uA" % path)
    held = [k for k in ups if k + n_lead + n_fit <= len(env)
            and band[k + n_lead:k + n_lead + n_fit].all()]
    if not held:
        raise ValueError("%s: the envelope leaves 15 to 60 uA within 0.5 us" % path)
    k0 = held[0] + n_lead
    out = np.nonzero(~band[k0:])[0]
    k1 = k0 + (out[0] if len(out) else len(env) - k0)
    return np.polyfit(t[k0:k1], np.log(env[k0:k1]), 1)[0]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    # with --preset, the one run of benches/plant_preset.sp, at dvk = 0
    if "--preset" in sys.argv:
        try:
            print("sigma_preset = %.4g" % sigma_at_40(os.path.join(run, "plant_0.txt")))
        except (OSError, ValueError) as err:
            print("plant.py: %s" % err, file=sys.stderr)
            return 1
        return 0
    s = []
    for k, dv in enumerate(DVK):
        try:
            s.append(sigma_at_40(os.path.join(run, "plant_%d.txt" % k)))
        except (OSError, ValueError) as err:
            print("plant.py: %s" % err, file=sys.stderr)
            return 1
        print("sigma_%d = %.4g" % (k, s[-1]))
    p = np.polyfit(DVK, s, 1)
    print("dsigma_dvk = %.4g" % p[0])
    print("dvk_bal = %.4g" % (-p[1] / p[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

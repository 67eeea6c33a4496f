#!/usr/bin/env python3
"""Each integrator's excess phase in the running loop, from loop_phase.sp's runs (vk held).

    python3 loop_phase.py FOLDER [--temp C] [--band 0|1] [--vk0 V]

For each run loop_K.txt in FOLDER: the envelope of pin I (plant.py's), its growth rate sigma
over the first stretch from 2.4 us (4.8 in the second band) in which it stays within 15 to
66 uA, at most 1.5 us (3) long, and the frequency there from pin I's rising crossings. Every
signal is fitted over the whole cycles of that stretch as a line plus e^(sigma*t) times a sine
at that frequency, so that a growing or dying loop reads its phases as a steady one would:
at s = sigma + jw an ideal integrator lags by 90 deg less sigma/w, which is added back. Each
excess is positive for a lag past 90 deg, as the block decks read it (benches/model.py):
integ_inv from the copy i(vba) to its state V(c1) and to its out V(ab), integ_ni from V(c1)
and from V(ab) to the copy. The two of either split add up to 2*sigma/w.
With --vk0 (integ_inv_gd's balance), integ_inv's excess is carried to it along the line through
the runs whose envelope stays under 50 uA: what integ_inv's deck should read there.
"""
import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import plant  # noqa: E402
from fft import rising_crossings  # noqa: E402

K_Q = 1.380649e-23 / 1.602176634e-19
NF = 1.018
ENV_BAND = (15e-6, 66e-6)
# runs whose envelope stays under this are the ones the line to vk0 goes through: at 55 uA
# integ_ni's copy read 0.16 deg less than at 28 and 38 uA (tt, drawn core)
LINE_MAX = 50e-6


def wrap(a):
    return (a + 180.0) % 360.0 - 180.0


def growing_fit(t, x, f, sigma):
    """Amplitude and phase (deg, of a cosine) of x = a + b*t + e^(sigma*t)*A*cos(w*t + phase)."""
    tau = t - t.mean()
    e = np.exp(sigma * tau)
    w = 2 * np.pi * f
    basis = np.column_stack([np.ones_like(t), tau * f, e * np.cos(w * t), e * np.sin(w * t)])
    c = np.linalg.lstsq(basis, x, rcond=None)[0]
    return np.hypot(c[2], c[3]), np.degrees(np.arctan2(-c[3], c[2]))


def excesses(ph, sigma, f):
    """The excess phases (deg) from the fitted phases ph of 'copy', 'c1' and 'ab'."""
    g = math.degrees(sigma / (2 * np.pi * f))
    return {
        "inv_c1": wrap(ph["copy"] + 90.0 - ph["c1"]) + g,
        "inv_ab": wrap(ph["copy"] + 90.0 - ph["ab"]) + g,
        "ni_c1": wrap(ph["c1"] - ph["copy"] - 90.0) + g,
        "ni_ab": wrap(ph["ab"] - ph["copy"] - 90.0) + g,
        "c1_ab_lag": wrap(ph["c1"] - ph["ab"]),
    }


def read_run(path, vt, sc=1.0):
    d = np.loadtxt(path)
    t = d[:, 0]
    te, env = plant.envelope(path)
    ok = (te > 2.4e-6 * sc) & (env > ENV_BAND[0]) & (env < ENV_BAND[1])
    idx = np.nonzero(ok)[0]
    if len(idx) == 0:
        raise ValueError("%s: the envelope is never within 15 to 66 uA" % path)
    stretch = np.split(idx, np.nonzero(np.diff(idx) > 1)[0] + 1)[0]
    ta, tb = te[stretch[0]], min(te[stretch[-1]], te[stretch[0]] + 1.5e-6 * sc)
    m = (te >= ta) & (te <= tb)
    sigma = np.polyfit(te[m], np.log(env[m]), 1)[0]
    pin = -d[:, 1]
    w = (t >= ta) & (t <= tb)
    tc = rising_crossings(t[w], pin[w] - pin[w].mean())
    if len(tc) < 6:
        raise ValueError("%s: %d crossings from %g to %g s" % (path, len(tc), ta, tb))
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    n = int((tb - ta) * f)
    tu = np.linspace(tb - n / f, tb, n * 64, endpoint=False)

    def log_state(col):
        v = np.interp(tu, t, d[:, col])
        return np.exp((v - v.mean()) / vt)
    sig = {"copy": np.interp(tu, t, d[:, 7]), "ab": log_state(9), "c1": log_state(13)}
    ph = {k: growing_fit(tu, v, f, sigma)[1] for k, v in sig.items()}
    out = excesses(ph, sigma, f)
    out.update({"f_mhz": f * 1e-6, "sigma_per_us": sigma * 1e-6, "t_from_us": ta * 1e6,
                "t_to_us": tb * 1e6, "env_ua": float(np.mean(env[m])) * 1e6,
                "vk": float(np.mean(np.interp(tu, t, d[:, 3]))),
                "nc": float(np.mean(np.interp(tu, t, d[:, 5])))})
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--band", type=int, default=0)
    ap.add_argument("--vk0", type=float)
    a = ap.parse_args()
    vt = NF * K_Q * (a.temp + 273.15)
    sc = 2.0 if a.band else 1.0
    runs = []
    for k in range(3):
        path = os.path.join(a.folder, "loop_%d.txt" % k)
        r = read_run(path, vt, sc)
        runs.append(r)
        print("run %d: vk %.4f V (nc %+.1f mV), %.2f to %.2f us, envelope %.1f uA, f %.4f MHz, "
              "sigma %.4g per us" % (k, r["vk"], (r["vk"] - r["nc"]) * 1e3, r["t_from_us"],
                                     r["t_to_us"], r["env_ua"], r["f_mhz"], r["sigma_per_us"]))
        print("  integ_inv: copy to c1 %.3f, to ab %.3f deg; integ_ni: c1 to copy %.3f, ab to "
              "copy %.3f deg; c1 to ab %.3f deg" % (r["inv_c1"], r["inv_ab"], r["ni_c1"],
                                                    r["ni_ab"], r["c1_ab_lag"]))
    line = [r for r in runs if r["env_ua"] < LINE_MAX * 1e6]
    if a.vk0 is not None and len(line) >= 2:
        vk = np.array([r["vk"] for r in line])
        for key in ("inv_c1", "inv_ab"):
            p = np.polyfit(vk, [r[key] for r in line], 1)
            print("integ_inv %s: %.2f deg/V, %.3f deg at vk0 = %.4f V"
                  % (key, p[0], np.polyval(p, a.vk0), a.vk0))
    return 0


if __name__ == "__main__":
    sys.exit(main())

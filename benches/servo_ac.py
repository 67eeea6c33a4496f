#!/usr/bin/env python3
"""Loop gain of the amplitude loop around servo_ota, from benches/servo_ac.sp.

Reads $SIGNOFF_DIR/servo_ac.txt (ngspice wrdata of an ac run: frequency and the complex values
of v(outa), v(pina), v(outb), v(pinb), v(pka)). The loop gain is -v(out)/v(pin) for each of
the two loops (a: half the corner's plant gain, b: twice it). Prints, for each, the crossover
fc_X_khz and the phase margin pm_X_deg, and servo_f0_db, the servo's gain from vpk to vk at
10 MHz (how much of the detector's ripple reaches vk). Exits non-zero, printing no figure, on a
missing file, a loop gain that never crosses 1, or more than one crossing.
"""
import os
import sys

import numpy as np


def columns(path):
    d = np.loadtxt(path)
    f = d[:, 0]
    vals = [d[:, 1 + 3 * k] + 1j * d[:, 2 + 3 * k] for k in range((d.shape[1]) // 3)]
    return f, vals


def margin(f, lg):
    mag = np.abs(lg)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k) != 1:
        raise ValueError("%d crossings of unity loop gain" % len(k))
    k = k[0]
    x = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fc = np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k])))
    ph = np.degrees(np.unwrap(np.angle(lg)))
    pc = ph[k] + x * (ph[k + 1] - ph[k])
    return fc, (180 + pc) % 360


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "servo_ac.txt")
    try:
        f, v = columns(path)
        if len(v) < 5:
            raise ValueError("expected five traces")
        out = {}
        for name, (vo, vi) in (("a", (v[0], v[1])), ("b", (v[2], v[3]))):
            fc, pm = margin(f, -vo / vi)
            out["fc_%s_khz" % name] = fc / 1e3
            out["pm_%s_deg" % name] = pm
        g = np.abs(v[0] / v[4])
        out["servo_f0_db"] = 20 * np.log10(np.interp(10e6, f, g))
    except (OSError, ValueError, IndexError) as err:
        print("servo_ac.py: %s: %s" % (path, err), file=sys.stderr)
        return 1
    for k in ("fc_a_khz", "pm_a_deg", "fc_b_khz", "pm_b_deg", "servo_f0_db"):
        print("%s = %.4g" % (k, out[k]))
    print("pm_min_deg = %.4g" % min(out["pm_a_deg"], out["pm_b_deg"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

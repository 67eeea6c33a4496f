#!/usr/bin/env python3
"""Loop gain of the amplitude loop around servo_ota, from benches/servo_ac.sp.

benches/servo_ac_run.py, the servo_ac bench, runs the deck and takes these figures through
figures(); run on its own, this script reads $SIGNOFF_DIR/servo_ac.txt (ngspice wrdata of an
ac run: frequency and the complex values of v(outa), v(pina), v(outb), v(pinb), v(pka)). The
loop gain is -v(out)/v(pin) for each of the two loops (a: 0.7 times the corner's plant gain, b:
1.4 times it). Prints, for each, the crossover fc_X_khz and the phase margin pm_X_deg, and
pm_min_deg, the lower margin.

The servo's own gain H = v(outa)/v(pka), from vpk to vk, is a PI with vk's filter pole, and
its phase runs from -90 deg up and back down: fz_khz, the zero, is where it rises through
-45 deg, fp_mhz, vk's filter pole, where it next falls through -45 deg, servo_kp is |H(fz)|/sqrt(2),
servo_40m_db |H| at 40 MHz (4*f0; 20 MHz in the second band) and vk_ripple_mv the p-p ripple on vk for 12 mV p-p on vpk
there (3% p-p of amplitude at 0.4 V per unit of ln A).

Exits non-zero, printing no figure, on a missing or garbled file, a loop gain that does not
cross 1 exactly once, or a servo gain with no zero or pole in the band.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import band_scale  # noqa: E402  (the osc bench's rules)

VPK_RIPPLE = 12e-3


def columns(path):
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 15 or d.shape[0] < 10:
        raise ValueError("expected 15 columns of five traces, got %s" % (d.shape,))
    f = d[:, 0]
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency not increasing")
    vals = [d[:, 1 + 3 * k] + 1j * d[:, 2 + 3 * k] for k in range(5)]
    return f, vals


def margin(f, lg):
    mag = np.abs(lg)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k) != 1 or np.any(mag[k[0] + 1:] >= 1):
        raise ValueError("%d crossings of unity loop gain" % len(k))
    k = k[0]
    x = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fc = np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k])))
    ph = np.degrees(np.unwrap(np.angle(lg)))
    pc = ph[k] + x * (ph[k + 1] - ph[k])
    return fc, (180 + pc) % 360


def crossing(f, y, level, k0, rising):
    """First frequency from index k0 on at which y crosses level (log-f interpolation)."""
    d = y[k0:] - level
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0))[0]
    if len(k) == 0:
        return None, None
    k = k0 + k[0]
    x = (level - y[k]) / (y[k + 1] - y[k])
    return np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k]))), k + 1


def servo(f, h):
    mag = np.abs(h)
    ph = np.degrees(np.unwrap(np.angle(h)))
    ph -= 360 * np.round((ph[0] + 90) / 360)
    if abs(ph[0] + 90) > 20:
        raise ValueError("servo gain not an integral at %.3g Hz (%.1f deg)" % (f[0], ph[0]))
    fz, k = crossing(f, ph, -45, 0, True)
    if fz is None:
        raise ValueError("servo phase never rises through -45 deg (no zero in the band)")
    fp, _ = crossing(f, ph, -45, k, False)
    if fp is None:
        raise ValueError("servo phase never falls back through -45 deg (no pole in the band)")
    f4 = 40e6 / band_scale()  # 4*f0: 20 MHz in the second band
    if not f[0] < f4 < f[-1]:
        raise ValueError("band does not hold %.3g MHz" % (f4 / 1e6))
    lm = np.log(mag)
    kp = np.exp(np.interp(np.log(fz), np.log(f), lm)) / np.sqrt(2)
    g40 = np.exp(np.interp(np.log(f4), np.log(f), lm))
    return kp, fz, fp, g40


FIGURES = ("fc_a_khz", "pm_a_deg", "fc_b_khz", "pm_b_deg", "pm_min_deg", "servo_kp",
           "fz_khz", "fp_mhz", "servo_40m_db", "vk_ripple_mv")


def figures(path):
    """Every figure of the ac run in path, by name; OSError or ValueError where one can't be read."""
    try:
        f, v = columns(path)
        out = {}
        for name, (vo, vi) in (("a", (v[0], v[1])), ("b", (v[2], v[3]))):
            fc, pm = margin(f, -vo / vi)
            out["fc_%s_khz" % name] = fc / 1e3
            out["pm_%s_deg" % name] = pm
        kp, fz, fp, g40 = servo(f, v[0] / v[4])
    except IndexError as err:
        raise ValueError(str(err))
    out["pm_min_deg"] = min(out["pm_a_deg"], out["pm_b_deg"])
    out["servo_kp"] = kp
    out["fz_khz"] = fz / 1e3
    out["fp_mhz"] = fp / 1e6
    out["servo_40m_db"] = 20 * np.log10(g40)
    out["vk_ripple_mv"] = g40 * VPK_RIPPLE * 1e3
    return out


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "servo_ac.txt")
    try:
        out = figures(path)
    except (OSError, ValueError) as err:
        print("servo_ac.py: %s: %s" % (path, err), file=sys.stderr)
        return 1
    for k in FIGURES:
        print("%s = %.4g" % (k, out[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Loop gain of the running amplitude loop, from benches/loopgain.sp.

Reads $SIGNOFF_DIR/loopgain.txt (ngspice wrdata: time and each of i(vli), v(vka), v(vkb), vpk,
vref, en and the injection's switch on, 0 before it and 1 once it has ramped up). Side a (vka)
is servo_ota's output, side b (vkb) integ_inv's damping input, and v_inj = b - a the injection.

The read window is the record's last period of the base F_BASE, which every tone (HARMONICS
times F_BASE) fills with whole cycles; it must start at least CLEAR_US after the injection's
ramp has ended. On a uniform grid of the window each side is fitted, by least squares weighted
with a Hann window, with a constant, a straight line and a cosine and a sine at every harmonic
of F_BASE up to twice the highest tone's and two more. With whole cycles that is each tone's
Fourier component, with the drift of the loop's slow tail kept out of it (a rectangular window
read up to 3 deg off at 150 kHz at slow from that tail's curvature), and the carrier and vk's
4*f0 ripple leak in only through the window's far sidelobes. The tones must hold at least
TONE_POWER of v_inj's power about its line, so that the record's injection is the one read here.
The loop gain at each tone is T = -A/B (A and B the components of a and b); the crossover
loop_fc_khz is where |T| falls through 1, interpolated in log |T| against log f between the two
tones that bracket it, and loop_pm_deg is 180 + arg T there, with arg T in (-360, 0] at the
lowest tone, unwrapped from tone to tone and interpolated alike. Each tone's |T| and arg T print
as t_mag_<f>khz and t_deg_<f>khz, with env_pre_span_pct, the settled test's span, env_mod_pct,
the envelope's peak-to-peak over the window's whole cycles in percent of its mean, vinj_pk_mv,
the injection's peak, and vpk_vref_mv, the mean of vpk - vref over the window.

The settled test: over the PRE_US before the injection starts, the whole cycles' half
peak-to-peak of pin I (cycles between rising crossings of its mean), at least MIN_CYCLES of
them, span at most SETTLED of their mean.

Exits non-zero, printing no figure, on a missing file, a file that is not a table of finite
numbers or has too few columns, an injection that never starts or ramps up, a window that does
not fit after it, tones that do not hold the injection, a settled test that fails, or a |T| that
does not fall through 1 exactly once between the tones.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import read_waveform, rising_crossings  # noqa: E402  (the osc bench's rules)

# the second band (SIGNOFF_BAND 1, the band pin high): the deck doubles every time, fb halves
SCALE = 2 if float(os.environ.get("SIGNOFF_BAND", "0")) > 0.5 else 1
F_BASE = 50e3 / SCALE  # the deck's fb: the window is one of its periods
HARMONICS = [3, 5, 7, 9, 11]  # the deck's tones, in multiples of F_BASE
CLEAR_US = 3.0 * SCALE  # least time from the injection's full amplitude to the window
TONE_POWER = 0.95  # least share of v_inj's power about its line in the tones
PRE_US = 1.0 * SCALE  # the stretch before the injection that must be settled
SETTLED = 0.01  # the span of the cycles' amplitudes there, over their mean
MIN_CYCLES = 5  # least whole cycles in that stretch
MIN_ENV_UA = 1.0  # below this there is no oscillation
DT = 1e-9  # uniform grid of the window


class Refused(Exception):
    """A record that reads no figure, with the reason."""


def components(tu, x, ks):
    """Complex amplitudes X_k of x on the uniform grid tu, one period of F_BASE, at the
    harmonics ks of F_BASE: x ~ c0 + c1*t + sum over k = 1..K of Re(X_k e^(j*2*pi*k*F_BASE*t)),
    K = 2*max(ks) + 2, by least squares weighted with a Hann window over tu. Every harmonic up
    to K is fitted, the tones' products among them, so that none leaks into a tone through the
    window's first sidelobe; what the fit leaves out (the carrier, vk's 4*f0 ripple, the slow
    tail's curvature beyond the line) leaks in only through sidelobes that fall as the cube of
    the distance. Also the fitted line, over tu."""
    s = (tu - tu.mean()) / (tu[-1] - tu[0])
    cols = [np.ones_like(s), s]
    for k in range(1, 2 * max(ks) + 3):
        w = 2 * np.pi * k * F_BASE * tu
        cols += [np.cos(w), np.sin(w)]
    m = np.stack(cols, axis=1)
    h = np.sin(np.pi * np.arange(len(tu)) / len(tu))  # the square root of the Hann weights
    coef, *_ = np.linalg.lstsq(m * h[:, None], x * h, rcond=None)
    fit_line = m[:, :2] @ coef[:2]
    idx = np.array(ks)
    return coef[2 * idx] - 1j * coef[2 * idx + 1], fit_line


def settled(t, i_pin, t_on):
    """The span of pin I's cycle amplitudes over PRE_US before t_on, as a fraction of their
    mean; Refused when there are too few cycles or the span is over SETTLED."""
    pre = (t >= t_on - PRE_US * 1e-6) & (t <= t_on)
    tp, xp = t[pre], i_pin[pre]
    zc = rising_crossings(tp, xp)
    env = np.array([np.ptp(xp[(tp >= a) & (tp < b)]) / 2 for a, b in zip(zc[:-1], zc[1:])])
    if len(env) < MIN_CYCLES or env.mean() < MIN_ENV_UA * 1e-6:
        raise Refused("%d whole cycles of pin I over %.1f us before the injection: no oscillation"
                      % (len(env), PRE_US))
    span = np.ptp(env) / env.mean()
    if span > SETTLED:
        raise Refused("the envelope of pin I spans %.2f%% of its mean over the %.1f us before "
                      "the injection (at most %.0f%%): not settled"
                      % (100 * span, PRE_US, 100 * SETTLED))
    return span


def crossover(freqs, lg):
    """(fc, pm) where |lg| falls through 1 between two tones, log-interpolated."""
    mag = np.abs(lg)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k) != 1 or np.any(mag[k[0] + 1:] >= 1):
        raise Refused("|T| = %s at %s kHz: %d falls through 1 and no single crossover"
                      % (np.array2string(mag, precision=3),
                         np.array2string(freqs / 1e3, precision=0), len(k)))
    k = k[0]
    ph = phases(lg)
    x = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    lf = np.log(freqs)
    fc = np.exp(lf[k] + x * (lf[k + 1] - lf[k]))
    return fc, 180 + ph[k] + x * (ph[k + 1] - ph[k])


def phases(lg):
    """arg lg in degrees, in (-360, 0] at the first tone and unwrapped from tone to tone."""
    ph = np.unwrap(np.angle(lg))
    first = np.angle(lg[0])
    shift = ph[0] - (first - 2 * np.pi if first > 0 else first)
    return np.degrees(ph - shift)


def figures(d):
    t, i_pin, va, vb, vpk, vref, on = (d[:, c] for c in (0, 1, 3, 5, 7, 9, 13))
    if not np.all(np.diff(t) > 0):
        raise Refused("time does not increase")
    if not np.any(on > 0) or not np.any(on >= 0.999):
        raise Refused("the injection never starts or never reaches its full amplitude")
    t_on = t[np.argmax(on > 0)]
    t_full = t[np.argmax(on >= 0.999)]
    t0, t1 = t[-1] - 1 / F_BASE, t[-1]
    if t0 < t_full + CLEAR_US * 1e-6:
        raise Refused("the window starts %.2f us after the injection's ramp (at least %.1f)"
                      % ((t0 - t_full) * 1e6, CLEAR_US))
    if np.any(on[t >= t0] < 0.999):
        raise Refused("the injection is not at its full amplitude over the window")
    span = settled(t, i_pin, t_on)
    freqs = F_BASE * np.array(HARMONICS, dtype=float)
    n = int(round((t1 - t0) / DT))
    tu = t0 + (t1 - t0) * np.arange(n) / n
    ua, ub = np.interp(tu, t, va), np.interp(tu, t, vb)
    a, _ = components(tu, ua, HARMONICS)
    b, _ = components(tu, ub, HARMONICS)
    v, line = components(tu, ub - ua, HARMONICS)
    rest = ub - ua - line
    share = np.sum(np.abs(v) ** 2) / 2 / np.mean(rest ** 2)
    if share < TONE_POWER:
        raise Refused("the tones hold %.1f%% of the injection's power (at least %.0f%%): the "
                      "deck's tones are not %s kHz" % (100 * share, 100 * TONE_POWER,
                                                       ", ".join("%g" % (f / 1e3) for f in freqs)))
    lg = -a / b
    fc, pm = crossover(freqs, lg)
    inside = t >= t0
    zc = rising_crossings(t[inside], i_pin[inside])
    ti, xi = t[inside], i_pin[inside]
    env = np.array([np.ptp(xi[(ti >= p) & (ti < q)]) / 2 for p, q in zip(zc[:-1], zc[1:])])
    if len(env) < 2:
        raise Refused("no whole cycle of pin I in the window")
    figs = {"loop_fc_khz": fc / 1e3, "loop_pm_deg": pm,
            "env_pre_span_pct": 100 * span, "env_mod_pct": 100 * np.ptp(env) / env.mean(),
            "vinj_pk_mv": 1e3 * np.max(np.abs(rest)),
            "vpk_vref_mv": 1e3 * np.mean(np.interp(tu, t, vpk - vref))}
    for f, g, p in zip(freqs, lg, phases(lg)):
        figs["t_mag_%dkhz" % round(f / 1e3)] = abs(g)
        figs["t_deg_%dkhz" % round(f / 1e3)] = p
    return figs


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loopgain.txt")
    d = read_waveform(path, 14, "loopgain.py")
    if d is None:
        return 1
    try:
        figs = figures(d)
    except Refused as err:
        print("loopgain.py: %s: %s" % (path, err), file=sys.stderr)
        return 1
    for k, x in figs.items():
        print("%s = %.5g" % (k, x))
    return 0


if __name__ == "__main__":
    sys.exit(main())

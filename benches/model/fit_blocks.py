"""The Verilog-A model's parameters of ptat_bias, peak_det and servo_ota from their block decks.

Each function takes the deck's folder and the text that ngspice printed, and returns the
parameters by their names in the model, in SI units. It raises MeasurementError on a figure
that is missing, not a number or out of its plausible range, and never returns a guess.
"""
import math
import os
import re

import numpy as np

DECKS = {
    "ptat_bias": "benches/model/ptat_bias.sp",
    "peak_det": "benches/model/peak_det.sp",
    "servo_ota": "benches/model/servo_ota.sp",
}

# npn13G2 emission coefficient and the core's emitter ratio, as the model keeps them
NF = 1.018
N_RATIO = 8.0
TNOM = 27.0
K_OVER_Q = 8.617333262e-5
LOG_RATIO = math.log(50.0)

# servo_ota: the amplitude loop's band, five times its highest crossover, where the fit must hold
LOOP_BAND = (1e4, 2e6)
LOOP_FIT_TOL = 0.05
# above the band a point of the fit weighs (band top/f)^2, as the loop's gain falls there (the
# plant integrates the damping current, and the detector lags by det_lag, near 2.6 MHz)
FIT_TOP = 50e6
FIT_STEPS = 50
# the lead's search, in decades of f_lead: 1 MHz, where it would sit inside the band, to 100 GHz,
# where it is no lead at all
LEAD_DECADES = (6.0, 11.0)
# the doublet of the lead across one of Rd's units: its zero in decades, 100 kHz to the band's
# 2 MHz top about the crossover, and its pole at 1 to 4 times the zero (4 for a bypass of three
# units of four); a ratio of 1 is no doublet
DOUBLET_DECADES = (5.0, 6.3)
DOUBLET_RATIO = 4.0

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)",
                     re.M)


class MeasurementError(ValueError):
    pass


def figures(log):
    """Every "name = number" line of the log; a name printed twice keeps its last value."""
    return {m.group(1): float(m.group(2)) for m in _FIGURE.finditer(log)}


def need(figs, name, low, high):
    if name not in figs:
        raise MeasurementError("%s: not printed as a number (its measure failed)" % name)
    value = figs[name]
    if not (math.isfinite(value) and low <= value <= high):
        raise MeasurementError("%s = %.6g outside %.6g to %.6g" % (name, value, low, high))
    return value


def check(name, value, low, high):
    if not (math.isfinite(value) and low <= value <= high):
        raise MeasurementError("%s = %.6g outside %.6g to %.6g" % (name, value, low, high))
    return value


def ptat_bias(folder, log):
    figs = figures(log)
    points = []
    for k in (1, 2, 3):
        temp = need(figs, "temp_%d" % k, -60.0, 130.0)
        ib = need(figs, "ib_%d" % k, 2e-6, 20e-6)
        points.append((temp, ib))
    temps = sorted(round(t) for t, _ in points)
    if temps != [-40, 27, 105]:
        raise MeasurementError("I_B read at %s C, not at -40, 27 and 105" % temps)

    # R_B(T) = nf*V_T*ln(n_ratio)/I_B, a line through the corner's own point (the first run),
    # its slope from the other two by least squares, so that I_B holds exactly at the corner
    resistance = [(t, NF * K_OVER_Q * (t + 273.15) * math.log(N_RATIO) / ib) for t, ib in points]
    t_c, r_c = resistance[0]
    dt = np.array([t - t_c for t, _ in resistance[1:]])
    dr = np.array([r - r_c for _, r in resistance[1:]])
    slope = float(np.dot(dt, dr) / np.dot(dt, dt))
    r_b = r_c + slope * (TNOM - t_c)
    tc_rb = slope / r_b
    for t, r in resistance:
        fit = r_b * (1 + tc_rb * (t - TNOM))
        check("I_B's error of fit at %g C" % t, abs(fit / r - 1), 0.0, 0.01)

    # a first-order start that enters 2% of I_B when the cell's does
    t_settle = need(figs, "t_settle", 20e-9, 2e-6)
    return {
        "nf": NF,
        "n_ratio": N_RATIO,
        "r_b": check("r_b", r_b, 3e3, 15e3),
        "tc_rb": check("tc_rb", tc_rb, -1e-3, 1e-3),
        "t_bias": t_settle / LOG_RATIO,
    }


def peak_det(folder, log):
    figs = figures(log)
    i_dc = need(figs, "i_dc", 1e-6, 100e-6)
    amps = np.array([need(figs, name, 0.1 * i_dc, i_dc) for name in ("a_lo", "a_mid", "a_hi")])
    reads = np.array([need(figs, name, -0.5, 0.5) for name in ("d_lo", "d_mid", "d_hi")])
    if not (np.all(np.diff(amps) > 0) and np.all(np.diff(reads) > 0)):
        raise MeasurementError("vpk - vref %s V does not rise with the amplitude %s A"
                               % (reads, amps))

    # vpk - vref is nearly linear in the crest, so its slope per unit of ln A grows with A: the
    # model takes the slope at balance, from the parabola through the three readings
    x = (amps - amps[1]) / amps[1]
    c2, c1, c0 = np.polyfit(x, reads, 2)
    roots = np.roots([c2, c1, c0]) if abs(c2) > 0 else np.array([-c0 / c1])
    roots = roots[np.isreal(roots)].real
    if len(roots) == 0:
        raise MeasurementError("vpk - vref never crosses vref near %s A" % amps)
    xb = roots[np.argmin(abs(roots))]
    a_bal = amps[1] * (1 + xb)
    check("balance", a_bal, 0.8 * amps[0], 1.2 * amps[2])
    slope = (c1 + 2 * c2 * xb) / amps[1]
    det_gain = a_bal * slope

    lag = need(figs, "lag", 10e-9, 300e-9)
    decay = need(figs, "decay", 0.05e6, 5e6)
    return {
        "det_gain": check("det_gain", float(det_gain), 0.1, 0.6),
        "det_ref": check("det_ref", float(a_bal / i_dc), 0.2, 0.8),
        "det_lag": lag,
        "det_decay": decay,
        "det_ripple": need(figs, "rip", 0.0, 0.1),
    }


def servo_transfer(path):
    """Frequency and vk/(vpk - vref) from the deck's wrdata of v(outa), v(pka), v(inna)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasurementError("%s: %s" % (path, err))
    if data.shape[1] != 9 or data.shape[0] < 20:
        raise MeasurementError("%s: %s values, not nine columns of an ac sweep" % (path, data.shape))
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(data)):
        raise MeasurementError("%s: frequency not rising, or a value not a number" % path)
    vk = data[:, 1] + 1j * data[:, 2]
    vin = (data[:, 4] + 1j * data[:, 5]) - (data[:, 7] + 1j * data[:, 8])
    return freq, vk / vin


def servo_shape(freq, f_lead, f_vk, q_vk, f_dz, f_dp):
    """The servo's transfer over its PI part: the lead and the doublet over vk's pole pair."""
    s = 2j * np.pi * freq
    x = s / (2 * np.pi * f_vk)
    return ((1 + s / (2 * np.pi * f_lead)) * (1 + s / (2 * np.pi * f_dz))
            / ((1 + s / (2 * np.pi * f_dp)) * (1 + x / q_vk + x * x)))


def pi_fit(freq, h, shape, weight):
    """gm*rz and gm/cc of h = (gm*rz + gm/(s*cc))*shape, by least squares of the relative error
    at each point times its weight."""
    s = 2j * np.pi * freq
    w = weight / np.abs(h)
    basis = np.stack([shape, shape / s], axis=1) * w[:, None]
    rows = np.concatenate([basis.real, basis.imag])
    rhs = np.concatenate([(h * w).real, (h * w).imag])
    (gain_p, gain_i), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    return gain_p, gain_i


def line_search(cost, p, k, span, step):
    """p with its k-th entry moved to cost's least over span: the best point of a grid of the
    given step, then a golden-section search about it."""
    def at(v):
        q = list(p)
        q[k] = v
        return cost(q)

    grid = np.arange(span[0], span[1] + 1e-9, step)
    j = int(np.argmin([at(v) for v in grid]))
    lo, hi = grid[max(j - 1, 0)], grid[min(j + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    a, b = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
    ca, cb = at(a), at(b)
    for _ in range(30):
        if ca < cb:
            hi, b, cb = b, a, ca
            a = hi - ratio * (hi - lo)
            ca = at(a)
        else:
            lo, a, ca = a, b, cb
            b = lo + ratio * (hi - lo)
            cb = at(b)
    q = list(p)
    q[k] = 0.5 * (lo + hi)
    return q


def lead_fit(f, h, weight, f_vk, q_vk, start=None):
    """f_lead, f_dz, f_dp, gm*rz, gm/cc and p with vk's pair given, by weighted least squares over
    p = (decades of f_lead, decades of f_dz, f_dp/f_dz): from start, or from the lead alone and
    then a grid of the doublet, each of the three in turn until the cost stops falling."""
    def shape(p):
        return servo_shape(f, 10.0 ** p[0], f_vk, q_vk, 10.0 ** p[1], p[2] * 10.0 ** p[1])

    def cost(p):
        sh = shape(p)
        gain_p, gain_i = pi_fit(f, h, sh, weight)
        err = ((gain_p + gain_i / (2j * np.pi * f)) * sh / h - 1) * weight
        return float(np.sum(np.abs(err) ** 2))

    if start is None:
        p = line_search(cost, [LEAD_DECADES[0], DOUBLET_DECADES[0], 1.0], 0, LEAD_DECADES, 0.1)
        grid = [[p[0], z, r] for z in np.arange(DOUBLET_DECADES[0], DOUBLET_DECADES[1] + 1e-9, 0.1)
                for r in np.arange(1.0, DOUBLET_RATIO + 1e-9, 0.1)]
        p = min(grid, key=cost)
    else:
        p = list(start)
    c = cost(p)
    for _ in range(FIT_STEPS):
        p = line_search(cost, p, 0, LEAD_DECADES, 0.1)
        p = line_search(cost, p, 1, DOUBLET_DECADES, 0.1)
        p = line_search(cost, p, 2, (1.0, DOUBLET_RATIO), 0.1)
        c_new = cost(p)
        # a point's error of 1e-7 is exact to the deck's printed digits
        if c - c_new <= 1e-9 * c or c_new < len(f) * 1e-14:
            break
        c = c_new
    gain_p, gain_i = pi_fit(f, h, shape(p), weight)
    return 10.0 ** p[0], 10.0 ** p[1], p[2] * 10.0 ** p[1], gain_p, gain_i, p


def servo_fit(freq, h):
    """gm*rz, gm/cc, f_lead, f_vk, q_vk, f_dz and f_dp of
    h = (gm*rz + gm/(s*cc))*(1 + s/w_lead)*(1 + s/w_dz)/((1 + s/w_dp)*(1 + s/(q_vk*w_vk) + (s/w_vk)^2)).
    vk's pair is read where the excess phase of h over the PI part, the lead and the doublet
    reaches -90 deg above the band, q_vk as the excess gain there; the rest is then fitted with
    that pair, up to FIT_TOP, until both hold."""
    fit = (freq >= LOOP_BAND[0]) & (freq <= FIT_TOP)
    f, hf = freq[fit], h[fit]
    s = 2j * np.pi * f
    weight = np.minimum(1.0, (LOOP_BAND[1] / f) ** 2)
    f_vk, q_vk, p = 10 * LOOP_BAND[1], 1.0, None
    for _ in range(FIT_STEPS):
        f_lead, f_dz, f_dp, gain_p, gain_i, p = lead_fit(f, hf, weight, f_vk, q_vk, p)
        excess = hf / ((gain_p + gain_i / s) * (1 + s / (2 * np.pi * f_lead))
                       * (1 + s / (2 * np.pi * f_dz)) / (1 + s / (2 * np.pi * f_dp)))
        phase = np.unwrap(np.angle(excess))
        above = np.nonzero((f > LOOP_BAND[1]) & (phase < -np.pi / 2))[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasurementError("vk's excess phase never reaches -90 deg above the loop's band")
        k = above[0]
        x = (-np.pi / 2 - phase[k - 1]) / (phase[k] - phase[k - 1])
        f_new = math.exp(math.log(f[k - 1]) + x * math.log(f[k] / f[k - 1]))
        q_new = math.exp((1 - x) * math.log(abs(excess[k - 1])) + x * math.log(abs(excess[k])))
        if abs(f_new / f_vk - 1) < 1e-6 and abs(q_new / q_vk - 1) < 1e-6:
            return gain_p, gain_i, f_lead, f_vk, q_vk, f_dz, f_dp
        f_vk, q_vk = f_new, q_new
    raise MeasurementError("vk's pair and the fit did not settle in %d steps" % FIT_STEPS)


def servo_ota(folder, log):
    figs = figures(log)
    need(figs, "ib", 2e-6, 20e-6)
    vnc = need(figs, "vnc", 0.3, 1.5)
    cc = need(figs, "cc_kit", 1e-12, 20e-12)
    vk_preset = need(figs, "vk_preset", vnc - 0.1, vnc + 0.1)
    vk_min = need(figs, "vk_min", 0.0, vnc - 0.2)
    vk_max = need(figs, "vk_max", vnc + 0.5, 3.2)

    freq, h = servo_transfer(os.path.join(folder, "servo_ota.txt"))
    band = (freq >= LOOP_BAND[0]) & (freq <= LOOP_BAND[1])
    if band.sum() < 10 or freq[0] > LOOP_BAND[0] or freq[-1] < FIT_TOP:
        raise MeasurementError("the sweep does not hold the loop's band and the pair above it")

    # the PI part, the lead of the first stage (the loads on sa and sb bypass Rd at MHz, and the
    # Rz string's joints add a little), the doublet of the cap across one Rd unit and vk's pole
    # pair (m6's loop closed through Rz and cz)
    gain_p, gain_i, f_lead, f_vk, q_vk, f_dz, f_dp = servo_fit(freq, h)
    model = ((gain_p + gain_i / (2j * np.pi * freq))
             * servo_shape(freq, f_lead, f_vk, q_vk, f_dz, f_dp))
    check("servo transfer's error of fit in the loop's band",
          float(np.max(np.abs(model[band] / h[band] - 1))), 0.0, LOOP_FIT_TOL)

    # only gm/cc and gm*rz act on vk, so cc is the kit's Miller capacitor at the corner
    gm = float(gain_i * cc)
    return {
        "gm": check("gm", gm, 0.1e-6, 20e-6),
        "rz": check("rz", float(gain_p / gm), 10e3, 5e6),
        "cc": cc,
        "f_vk": check("f_vk", float(f_vk), 1e6, 100e6),
        "q_vk": check("q_vk", float(q_vk), 0.3, 5.0),
        "f_lead": check("f_lead", float(f_lead), 1e6, 1e11),
        "f_dz": float(f_dz),
        "f_dp": float(f_dp),
        "vk_min": vk_min,
        "vk_max": vk_max,
        "vk_preset": vk_preset,
    }

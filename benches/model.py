#!/usr/bin/env python3
"""The model bench: evlogq's Verilog-A model with its parameters from block simulations at the
corner, against the transistors on frequency.

Run by signoff as a command bench, once a corner, from the project's root, with
$SIGNOFF_HEADER (the kit's libraries at the corner, .temp, .param vdd and vload), $SIGNOFF_NETLIST
(the five leaf cells, the drawn ones extracted) and $SIGNOFF_DIR. In $SIGNOFF_DIR it
1. runs the transistors (top/evlogq.spice over the same cells) from an enable edge and
   measures their frequency over whole cycles of pin I, f_tr;
2. runs the block decks of benches/model/, each in its own folder, and reads the model's
   parameters from them: ptat_bias first (through benches/model/fit_blocks.py), whose I_B and
   rails the integrator decks then take as their stand-ins; integ_inv, integ_inv_gd and
   integ_ni (read here), the two driven at f_tr, so that each reads its phase at the macro's own
   frequency; peak_det and servo_ota (fit_blocks.py);
3. compiles models/evlogq.va with OpenVAF, writes the parameters as model_params.spice, one
   .model line (the records read it), runs the model from an enable edge and measures its
   frequency as the transistors';
4. prints freq_err_pct (model against transistors), the two frequencies, the model's settling
   and loop overshoot, and every parameter.
It runs in the band that SIGNOFF_BAND names (0, the first, unless set): in the second band each
block deck with banks has bsw at vdd, the model's band pin and the transistors' are high, and
every time after the enable edge is twice the first band's at twice the step, the same points a
period. The banks' capacitances come from the cells in $SIGNOFF_NETLIST (each cap_cmim on a
node of the loop whose far plate only bsw's switches reach), as the kit gives them at the corner;
the model line then carries the first band's figures, the second band's readings referred back
through those capacitances (refer_to_band1), so that one line holds both bands.
A block or run that fails, or a figure that can't be read, ends the bench with a non-zero exit
and no figure, but for the loop overshoot: an envelope that never settles has none, and only
that row then reads no figure.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from sine_fit import whole_cycles  # noqa: E402
from fft import band_scale, rising_crossings  # noqa: E402  (the osc bench's rules)
import loopstep  # noqa: E402

ROOT = os.getcwd()
K_Q = 1.380649e-23 / 1.602176634e-19
NF = 1.018          # npn13G2 emission coefficient, as the model's nf
C_STATE = 4.76e-12  # the model's C1 and C2 (F); the gains per unit bias carry the rest
T_EN = 1e-6         # the enable edge of every deck here; the second band stretches what follows
# how each model parameter is printed: a name suffix for its unit, and the scale to it
SHOWN_AS = {"gd": ("_ua_per_v", 1e6), "phi_ni": ("_deg", 1.0), "phi_inv": ("_deg", 1.0),
            "vk0": ("_v", 1.0), "r_b": ("_kohm", 1e-3), "tc_rb": ("_ppm_per_k", 1e6), "t_bias": ("_ns", 1e9),
            "det_gain": ("_v", 1.0), "det_lag": ("_ns", 1e9), "det_decay": ("_v_per_us", 1e-6),
            "det_ripple": ("_mv", 1e3), "gm": ("_us", 1e6), "rz": ("_kohm", 1e-3),
            "cc": ("_pf", 1e12), "f_vk": ("_mhz", 1e-6), "vk_min": ("_v", 1.0),
            "vk_max": ("_v", 1.0), "vk_preset": ("_v", 1.0), "f_dz": ("_khz", 1e-3),
            "f_dp": ("_khz", 1e-3), "c1_bank": ("_pf", 1e12),
            "c2_bank": ("_pf", 1e12), "c_hold": ("_pf", 1e12), "c_hold_bank": ("_pf", 1e12),
            "c_filt": ("_pf", 1e12), "c_filt_bank": ("_pf", 1e12), "cc_bank": ("_pf", 1e12)}
# the model's capacitors read from the cells: (name, cell, node, which), the fixed caps on the
# node or its bank; cc itself is the servo deck's reading of the kit's Miller cap (fit_blocks.py)
CELL_CAPS = [("c1_bank", "integ_inv", "c1", "bank"), ("c2_bank", "integ_ni", "c2", "bank"),
             ("c_hold", "peak_det", "vh", "fixed"), ("c_hold_bank", "peak_det", "vh", "bank"),
             ("c_filt", "peak_det", "vpk", "fixed"), ("c_filt_bank", "peak_det", "vpk", "bank"),
             ("cc_fixed", "servo_ota", "x1", "fixed"), ("cc_bank", "servo_ota", "x1", "bank")]
BANK_GATES = ("bsw", "bswb")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BenchError(Exception):
    pass


def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for o in OSDI:
        path = os.path.join(kit, o)
        if not os.path.exists(path):
            raise BenchError("no OSDI file %s" % path)
        lines.append("osdi " + path)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run_deck(name, deck_text, header, netlist, work, minutes=20, files=None):
    """Runs one deck in work/name beside the corner's header and cells (and any files given as
    name: text); returns its folder and log."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    for fname, text in (files or {}).items():
        with open(os.path.join(folder, fname), "w") as f:
            f.write(text)
    shutil.copy(header, os.path.join(folder, "header.spice"))
    shutil.copy(netlist, os.path.join(folder, "cells.spice"))
    spiceinit(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck_text)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError("%s: ngspice ran past %d minutes" % (name, minutes))
    log = p.stdout + p.stderr
    with open(os.path.join(folder, "log.txt"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.match(r"\s*(error|fatal)", l, re.I) or "simulation(s) aborted" in l
           or "timestep too small" in l.lower() and "transient op" not in l.lower()]
    if p.returncode != 0 or bad:
        raise BenchError("%s: ngspice failed (exit %d): %s" % (name, p.returncode,
                                                              "; ".join(bad[:3])))
    return folder, log


def band_of(env=None):
    """The run's band, 0 or 1, from SIGNOFF_BAND (0 where unset), as fft.band_scale reads it."""
    return 1 if float((env if env is not None else os.environ).get("SIGNOFF_BAND", "0")) > 0.5 \
        else 0


def set_band(text, band, name):
    """A block deck's text with its `.param band = 0` set to the run's band; a deck without that
    line cannot take the band."""
    lines = [l for l in text.splitlines() if re.match(r"\s*\.param\s+band\s*=\s*0\s*$", l)]
    if len(lines) != 1:
        raise BenchError("%s: no single line `.param band = 0` to set the band" % name)
    return text.replace(lines[0], ".param band = %d" % band)


def subckts(text):
    """{name: [instance lines]} of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    out, name = {}, None
    for line in joined.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            name = w[1]
            out[name] = []
        elif w[0].lower() == ".ends":
            name = None
        elif name is not None:
            out[name].append(w)
    return out


def instance_nodes(w):
    """(nodes, model) of one instance line split into words: a subcircuit call's nodes stand
    before its model, the last word before the parameters."""
    words = [x for x in w[1:] if "=" not in x]
    if w[0][0] in "xX":
        return words[:-1], (words[-1] if words else "")
    return words[:2], ""


def cell_caps(text):
    """Every cap_cmim of CELL_CAPS's nodes: {name: [(w, l), ...]}. A bank is a cap on the node
    whose far plate meets nothing but the channels of MOS switches gated by bsw or bswb; every
    other cap_cmim on the node is fixed. The cells as $SIGNOFF_NETLIST holds them, drawn or not:
    the nets are matched by name, and the instances by their terminals alone."""
    cells = subckts(text)
    found = {}
    for name, cell, node, which in CELL_CAPS:
        if cell not in cells:
            raise BenchError("the netlist holds no subcircuit %s" % cell)
        rows = cells[cell]
        caps = [w for w in rows if w[0][0] in "xX" and instance_nodes(w)[1] == "cap_cmim"]

        def only_switches(net, me):
            # every device on the net but wiring capacitance: a MOS switch gated by bsw or bswb
            # with the net on its channel
            others = [w for w in rows if w is not me and w[0][0] not in "cC"
                      and net in instance_nodes(w)[0]]
            return bool(others) and all(
                "mos" in instance_nodes(w)[1] and len(w) > 4 and w[2] in BANK_GATES
                and net in (w[1], w[3]) for w in others)

        picked = []
        for w in caps:
            if node not in (w[1], w[2]):
                continue
            far = w[2] if w[1] == node else w[1]
            is_bank = far not in ("0", "vss") and only_switches(far, w)
            if is_bank == (which == "bank"):
                size = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)u", " ".join(w[4:])))
                if "w" not in size or "l" not in size:
                    raise BenchError("%s: %s gives no w and l in um" % (cell, w[0]))
                picked.append((float(size["w"]), float(size["l"])))
        if not picked:
            raise BenchError("%s: no %s cap_cmim on %s" % (cell, which, node))
        found[name] = picked
    return found


CAP_DECK = """the kit's capacitance of the cells' cap_cmim at the corner, for the model bench
.include header.spice
%(devices)s
.control
op
%(prints)s
.endc
.end
"""


def kit_caps(sizes, header, netlist, work):
    """{name: F}, the sum of each name's cap_cmim as the kit gives them at the corner (each
    device's own capacitance, as the servo deck reads Cc's)."""
    devices, prints, keys = [], [], []
    for name in sorted(sizes):
        for k, (w, l) in enumerate(sizes[name]):
            tag = "%s_%d" % (name, k)
            devices.append("x%s n%s 0 cap_cmim w=%gu l=%gu" % (tag, tag, w, l))
            devices.append("v%s n%s 0 0" % (tag, tag))
            prints.append("let cap_%s = @c.x%s.c1[capacitance]" % (tag, tag))
            prints.append("print cap_%s" % tag)
            keys.append((name, tag))
    _, log = run_deck("caps", CAP_DECK % {"devices": "\n".join(devices),
                                           "prints": "\n".join(prints)},
                      header, netlist, work, minutes=2)
    got = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^\s*cap_(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    total = {}
    for name, tag in keys:
        c = got.get(tag.lower(), got.get(tag))
        if c is None or not 1e-15 < c < 50e-12:
            raise BenchError("caps: no capacitance of %s" % tag)
        total[name] = total.get(name, 0.0) + c
    return total


def refer_to_band1(params, caps, band):
    """The model line's figures from a run's readings: the first band's as read; the second
    band's referred back through the banks, so that the model with its band pin high gives what
    the decks read. kg: the decks read 2*pi*ugf*C_STATE*V_T/I_B, the node's whole capacitance C_n
    as C_STATE/kg, and C_n less the bank is the first band's; gd is kg times the damping current
    per volt, so it moves with kg; the detector's lag scales with the hold's and filter's
    capacitance and its droop rate with the hold's; gm and rz are read through gm/Cc, and Cc
    holds its bank."""
    if not band:
        return dict(params)
    out = dict(params)
    for kg, bank in (("kg_inv", "c1_bank"), ("kg_ni", "c2_bank")):
        rest = C_STATE / params[kg] - caps[bank]
        if not rest > 0.2 * C_STATE:
            raise BenchError("%s: the node reads %.4g F with its bank, under the bank's %.4g F"
                             % (kg, C_STATE / params[kg], caps[bank]))
        out[kg] = C_STATE / rest
    out["gd"] = params["gd"] * out["kg_inv"] / params["kg_inv"]
    det = (caps["c_hold"] + caps["c_filt"]) / (caps["c_hold"] + caps["c_hold_bank"]
                                               + caps["c_filt"] + caps["c_filt_bank"])
    out["det_lag"] = params["det_lag"] * det
    out["det_decay"] = params["det_decay"] * (caps["c_hold"] + caps["c_hold_bank"]) \
        / caps["c_hold"]
    cc_total = (params["cc"] + caps["cc_bank"]) / params["cc"]
    out["gm"] = params["gm"] * cc_total
    out["rz"] = params["rz"] / cc_total
    return out


def load(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise BenchError("no waveform file %s" % path)
    return np.loadtxt(path)


def vt_at(temp):
    return NF * K_Q * (temp + 273.15)


# ptat_bias's rails that the integrator decks take, by their names in its deck's figures and in
# standins.spice, with the plausible range of each (V). Not the I_DC line nref: the decks' drive
# sets I_DC at 10 uA, and their line is a diode on it (ptat_bias's deck, loaded otherwise than
# the macro, reads nref 5.9 mV under the running loop's at tt, 4% of I_DC)
RAILS = (("vcas0_1", "vc0", 0.5, 2.5), ("vcas1_1", "vc1", 0.5, 3.0), ("pg_1", "vpg", 0.5, 3.0),
         ("pc_1", "vpc", 0.5, 3.0), ("nc_1", "vnc", 0.3, 1.5))


def stand_ins(ib, rails):
    """The integrator decks' standins.spice: their bias stand-ins at what ptat_bias's deck read
    at this point, I_B and the rails (a dict by their names in standins.spice)."""
    return ".param ib=%.6g %s\n" % (ib, " ".join("%s=%.6g" % (k, rails[k])
                                                 for _, k, _, _ in RAILS))


def fundamental_drift(t, x, f):
    """Amplitude and phase (deg, of a cosine) of x at f, fitted beside a straight line. The
    integrator decks' servos hold each state's mean only loosely once the drive runs: at tt on
    the drawn core integ_inv's mean drifted by 2 uA over its read window, and a mean that moves
    leaks into a plain fit's sine term (2.539 deg read where the fit with the line reads 2.17)."""
    tau = (t - t.mean()) * f
    a = np.column_stack([np.ones_like(t), tau, np.cos(2 * np.pi * f * t),
                         np.sin(2 * np.pi * f * t)])
    c = np.linalg.lstsq(a, x, rcond=None)[0]
    return np.hypot(c[2], c[3]), np.degrees(np.arctan2(-c[3], c[2]))


def state_fundamental(tu, v, vt, f):
    """Amplitude (per unit of the state's mean) and phase of I = Is*exp(V/V_T) at f."""
    i = np.exp((v - v.mean()) / vt)
    i /= i.mean()
    return fundamental_drift(tu, i, f)


# ---- integrators: their decks drive at the macro's frequency (drive.spice, fdrive) with AMP
# about I_DC = 10 uA. Driven at 9.6 MHz at every corner, integ_inv read its phase 0.50 deg under
# the running loop's at fast (11.4 MHz), where the two agree at the loop's own frequency; F_DRIVE
# is the first band's frequency at tt, the tests' drive ----
F_DRIVE = 9.6e6
F_DRIVE_RANGE = (2e6, 20e6)
AMP = 5e-6
I_DC = 10e-6
T_DRIVE = 4.5e-6
T_READ = 5.5e-6
DI = 0.15e-6


def stretched(t, sc):
    """A time of the first band's decks in a band whose times after the enable edge are sc
    times the first band's."""
    return T_EN + sc * (t - T_EN)


def drive(f):
    """The AC integrator decks' drive.spice: their drive's frequency."""
    if not F_DRIVE_RANGE[0] < f < F_DRIVE_RANGE[1]:
        raise BenchError("a drive at %.4g Hz, outside %g to %g" % ((f,) + F_DRIVE_RANGE))
    return ".param fdrive=%.7g\n" % f


def drive_window(folder, name, block, sc=1.0, f_dr=None):
    """A deck's waveforms, their time, and the grid of whole drive cycles from T_READ (stretched
    by sc), the drive at f_dr (F_DRIVE/sc unless given)."""
    d = load(folder, name)
    f_dr = F_DRIVE / sc if f_dr is None else f_dr
    tu, n = whole_cycles(d[:, 0], f_dr, stretched(T_READ, sc))
    if tu is None:
        raise BenchError("%s: only %d cycles" % (block, n))
    return d, d[:, 0], tu


def fit_integ_inv(folder, temp, ib, sc=1.0, f_dr=None):
    f_dr = F_DRIVE / sc if f_dr is None else f_dr
    d, t, tu = drive_window(folder, "inv.txt", "integ_inv", sc, f_dr)
    # the pin sinks 8*(2*I_DC - I_I): the state's AC is the pin's over 8 (the state node's own
    # voltage is not a log of I_I: its follower's emitter does not sit at vss)
    a_pin = fundamental_drift(tu, -np.interp(tu, t, d[:, 1]) / 8, f_dr)[0]
    ugf = f_dr * a_pin / AMP
    if not 1e6 < ugf < 30e6:
        raise BenchError("integ_inv: implausible ugf %.4g Hz" % ugf)
    kg = 2 * math.pi * ugf * C_STATE * vt_at(temp) / ib
    g = copy_gain(tu, t, d[:, 3], d[:, 5], a_pin, "integ_inv", f_dr)
    # its phase on 'out', the level shift V(c1) + Vbe(I_B) that integ_ni takes: the inverting
    # integrator's I_I leads the drive I_Q by 90 deg; positive, a lag past that
    ph_out = fundamental_drift(tu, np.interp(tu, t, d[:, 7]), f_dr)[1]
    ph_q = math.degrees(-2 * math.pi * f_dr * stretched(T_DRIVE, sc))
    phi = ((ph_q + 90.0) - ph_out + 180.0) % 360.0 - 180.0
    # vk while driven, where the deck's servo holds the state's mean: the phase is read there,
    # and the model's damping is zero at integ_inv_gd's vk0, which should be the same point
    vk = float(np.mean(np.interp(tu, t, d[:, 9])))
    return {"kg_inv": kg, "phi_inv": phi}, {"ugf_inv_mhz": ugf / 1e6, "det_copy_inv": g,
                                             "vk_inv_drive_v": vk}


def copy_gain(tu, t, i_det, i_detb, a_state, name, f_dr=F_DRIVE):
    """AC of the two detector copies against the state's, the mean of the two."""
    a1 = fundamental_drift(tu, np.interp(tu, t, i_det), f_dr)[0]
    a2 = fundamental_drift(tu, np.interp(tu, t, i_detb), f_dr)[0]
    g = 0.5 * (a1 + a2) / a_state
    if not 0.5 < g < 1.5:
        raise BenchError("%s: detector copies at %.4g of the state's AC" % (name, g))
    return g


# integ_inv_gd's windows (first band's times): the last microsecond before the step and after it
GD_BEFORE = (6.0e-6, 7.0e-6)
GD_AFTER = (11.0e-6, 12.0e-6)
# a window whose halves differ by more than this share of the step's move is not settled
GD_SETTLED = 0.05


def fit_integ_inv_gd(folder, temp, ib, kg_inv, sc=1.0):
    d = load(folder, "gd.txt")
    t = d[:, 0]

    def mean_between(col, a, b):
        a, b = stretched(a, sc), stretched(b, sc)
        m = (t >= a) & (t <= b)
        if m.sum() < 10:
            raise BenchError("integ_inv_gd: no samples from %g to %g s" % (a, b))
        mid = 0.5 * (a + b)
        return float(np.mean(d[m, col])), (float(np.mean(d[m & (t < mid), col])),
                                           float(np.mean(d[m & (t >= mid), col])))
    vk_a, halves_a = mean_between(3, *GD_BEFORE)
    vk_b, halves_b = mean_between(3, *GD_AFTER)
    nc = mean_between(5, *GD_BEFORE)[0]
    dvk = vk_b - vk_a
    if not -0.3 < dvk < -5e-3:
        raise BenchError("integ_inv_gd: vk moved %.4g V for the input's step" % dvk)
    # the deck's servo rings after the release and after the step: a window still moving reads
    # neither balance (the first cut read vk0 16 mV high and gd 27% low at tt, in the ringing)
    for name, (h1, h2) in (("before", halves_a), ("after", halves_b)):
        if abs(h2 - h1) > GD_SETTLED * abs(dvk):
            raise BenchError("integ_inv_gd: vk not settled %s the step (%.4g V to %.4g V over "
                             "its window, against a move of %.4g V)" % (name, h1, h2, dvk))
    # di more sunk from 'in' takes kg*I_B*di/I_DC of net current off c1; the servo restores it
    # by lowering vk: gd is that current per volt, in the model's terms
    gd = kg_inv * ib * DI / I_DC / abs(dvk)
    return {"gd": gd, "vk0": vk_a}, {"vk_step_mv": dvk * 1e3, "vk0_nc_mv": (vk_a - nc) * 1e3}


def fit_integ_ni(folder, temp, ib, sc=1.0, f_dr=None):
    f_dr = F_DRIVE / sc if f_dr is None else f_dr
    d, t, tu = drive_window(folder, "ni.txt", "integ_ni", sc, f_dr)
    ph_i = math.degrees(-2 * math.pi * f_dr * stretched(T_DRIVE, sc))
    vt = vt_at(temp)
    # the copy into integ_inv: current from the 2*I_DC diode into 'out', -I_Q's AC
    a_cp, ph_cp = fundamental_drift(tu, -np.interp(tu, t, d[:, 1]), f_dr)
    ph_st = state_fundamental(tu, np.interp(tu, t, d[:, 3]), vt, f_dr)[1]
    # integ_ni's own input, V(in): in the macro integ_inv's out, whose lag behind its state is
    # integ_inv's phi_inv. The drive reaches 'in' through two diodes of its own (the log of the
    # drive on n1 and a follower in q2's place), which lag it by about 0.6 deg at 9.6 MHz at tt:
    # read against the drive, the phase would hold that lag, which no block of the macro has
    ph_in = state_fundamental(tu, np.interp(tu, t, d[:, 11]), vt, f_dr)[1]
    ugf_copy = f_dr * a_cp / AMP
    # positive: I_Q lags I_I by more than 90 deg, an excess phase that grows the loop
    wrap = lambda a: (a + 180.0) % 360.0 - 180.0
    exc_copy = wrap(ph_in - ph_cp - 90.0)
    exc_state = wrap(ph_in - ph_st - 90.0)
    exc_drive = wrap(ph_i - ph_cp - 90.0)
    a_pin = fundamental_drift(tu, -np.interp(tu, t, d[:, 5]) / 8, f_dr)[0]
    g = copy_gain(tu, t, d[:, 7], d[:, 9], a_pin, "integ_ni", f_dr)
    if not (1e6 < ugf_copy < 30e6):
        raise BenchError("integ_ni: implausible ugf %.4g Hz" % ugf_copy)
    kg = 2 * math.pi * ugf_copy * C_STATE * vt / ib
    return {"kg_ni": kg, "phi_ni": exc_copy}, {
        "ugf_ni_mhz": ugf_copy / 1e6, "det_copy_ni": g,
        "excess_ni_deg": exc_copy, "excess_ni_state_deg": exc_state,
        "excess_ni_drive_deg": exc_drive}


def zero_cross_freq(t, x, t0, t1, name):
    """Frequency from the rising crossings of x's mean over t0..t1, or BenchError under 20."""
    m = (t >= t0) & (t <= t1)
    tc = rising_crossings(t[m], x[m])
    if len(tc) < 21:
        raise BenchError("%s: %d crossings from %g to %g s" % (name, len(tc), t0, t1))
    return (len(tc) - 1) / (tc[-1] - tc[0])


def crest_envelope(t, x, f):
    """Crests of x's AC, one a cycle: times and heights, each between its samples."""
    period = 1.0 / f
    n = int((t[-1] - t[0]) / period)
    tc, hc = [], []
    for j in range(n):
        m = (t >= t[0] + j * period) & (t < t[0] + (j + 1) * period)
        if m.sum() < 4:
            continue
        tm, xm = t[m], x[m]
        k = int(np.argmax(xm))
        if 0 < k < len(xm) - 1:
            # the crest between samples: the vertex of a parabola through three of them
            c2, c1, c0 = np.polyfit(tm[k - 1:k + 2] - tm[k], xm[k - 1:k + 2], 2)
            if c2 < 0:
                dt = -c1 / (2 * c2)
                tc.append(tm[k] + dt)
                hc.append(c0 - c1 * c1 / (4 * c2))
                continue
        tc.append(tm[k])
        hc.append(xm[k])
    return np.array(tc), np.array(hc)


def settle_time(tc, hc, t_en, band, final=None):
    """Time after t_en after which the crests stay within band of their final value (given, or
    the last fifth's mean). An envelope still outside the band at its last crest reads the whole
    span, from t_en to that crest: it was not settled by then."""
    if final is None:
        final = np.mean(hc[tc >= tc[0] + 0.8 * (tc[-1] - tc[0])])
    out = np.abs(hc / final - 1.0) > band
    if out[-1]:
        return tc[-1] - t_en, final
    if not out.any():
        return 0.0, final
    last = np.where(out)[0][-1]
    return tc[last + 1] - t_en, final


MODEL_DECK = """evlogq model at the corner: enable at 1 us, the iamp step at %(t_step)s s, to %(t_end)s s
* the Verilog-A model with its parameters from this corner's block decks (model_params.spice);
* both pins held at vload, iamp sourced at 10 uA, as the osc bench holds the transistors
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd); in the
* second every time after en, the iamp edge too, twice the first band's at twice the step
.include model_params.spice
.temp %(temp)s
vdd vdd 0 %(vdd)s
ven en 0 pwl(0 0 1u 0 1.001u %(vdd)s)
vband band 0 %(v_band)s
* iamp: 10 uA, then the loopstep bench's step to 11 uA along a raised cosine at t_step
biamp 0 iamp i = 10u + 1u * (time < %(t_step)s ? 0 : (time > %(t_step)s + %(t_edge)s ? 1 :
+ 0.5 - 0.5 * cos(pi * (time - %(t_step)s) / %(t_edge)s)))
ndut vdd 0 en band iamp ioi ioq evlogq_m
vli ioi 0 %(vload)s
vlq ioq 0 %(vload)s
.option reltol=1e-4
.control
pre_osdi evlogq.osdi
save i(vli) i(vlq) v(ndut#vkf) v(ndut#vh)
tran %(dt)s %(t_end)s 0 %(dt)s
wrdata model.txt i(vli) i(vlq) v(ndut#vkf) v(ndut#vh)
.endc
.end
"""

TR_DECK = """evlogq transistors for the model bench: frequency after the enable edge
* the osc bench's macro, supply ramp, enable and loads, run only to 6.5 us: the frequency over
* 3 to 6.5 us reads what the osc bench's window from 12 us reads to 0.04%% at each corner. iamp
* ramps up with the supply, as the tempco bench's does: at tt and -40 C the operating point at
* t = 0 did not converge with 10 uA forced into the unpowered macro. In the second band every
* time after en is twice the first band's at twice the step: to 12 us, read from 5 us
.include header.spice
.include cells.spice
.include %(top)s
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp pwl(0 0 0.5u 10u)
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = %(band)d
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli)
.control
tran %(dt)s %(t_end)s 0 %(dt)s
wrdata tr.txt i(vli)
.endc
.end
"""


def deck_text(path, band=None):
    """A deck's text; with band given, its band set (set_band)."""
    with open(os.path.join(ROOT, path)) as f:
        text = f.read()
    return text if band is None else set_band(text, band, path)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        print("model.py: run by signoff (no SIGNOFF_DIR, _HEADER or _NETLIST)", file=sys.stderr)
        return 2
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vload = float(os.environ["SIGNOFF_VLOAD"])
    band = band_of()
    sc = band_scale()
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "fit_blocks", os.path.join(ROOT, "benches", "model", "fit_blocks.py"))
    fb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fb)

    params, shown = {}, {}

    # the transistors, over the same cells, first: the integrator decks drive at their frequency
    folder, _ = run_deck("transistors", TR_DECK % {
        "top": os.path.join(ROOT, "top", "evlogq.spice"), "band": band,
        "dt": "%g" % (1e-9 * sc), "t_end": "%g" % stretched(6.5e-6, sc)},
        header, netlist, work, minutes=40)
    d = load(folder, "tr.txt")
    f_tr = zero_cross_freq(d[:, 0], -d[:, 1], stretched(3e-6, sc), stretched(6.5e-6, sc),
                           "transistors")

    # the capacitors that the model takes from the cells, both bands' in either band
    with open(netlist) as f:
        caps = kit_caps(cell_caps(f.read()), header, netlist, work)
    cc_fixed = caps.pop("cc_fixed")

    # ptat_bias has no bank, and its start does not hang on the band: it runs as in the first
    def block(name):
        text = deck_text(fb.DECKS[name], None if name == "ptat_bias" else band)
        folder, log = run_deck(name, text, header, netlist, work)
        try:
            params.update(getattr(fb, name)(folder, log))
        except fb.MeasurementError as e:
            raise BenchError("%s: %s" % (name, e))
        return fb.figures(log)

    # ptat_bias first: its I_B and rails are the integrator decks' stand-ins
    figs = block("ptat_bias")
    try:
        ib = fb.need(figs, "ib_1", 1e-6, 30e-6)
        rails = {k: fb.need(figs, fig, low, high) for fig, k, low, high in RAILS}
    except fb.MeasurementError as e:
        raise BenchError("ptat_bias: %s" % e)
    shown.update({"ib_ua": ib * 1e6})
    shown.update({fig.replace("_1", "_v"): rails[k] for fig, k, _, _ in RAILS})

    def integ(name):
        return run_deck(name, deck_text("benches/model/%s.sp" % name, band), header, netlist,
                        work, files={"standins.spice": stand_ins(ib, rails),
                                     "drive.spice": drive(f_tr)})[0]

    p, s_ = fit_integ_inv(integ("integ_inv"), temp, ib, sc, f_tr)
    params.update(p)
    shown.update(s_)
    p, s_ = fit_integ_inv_gd(integ("integ_inv_gd"), temp, ib, params["kg_inv"], sc)
    params.update(p)
    shown.update(s_)
    p, s_ = fit_integ_ni(integ("integ_ni"), temp, ib, sc, f_tr)
    params.update(p)
    shown.update(s_)
    block("peak_det")
    block("servo_ota")
    # peak_det's deck feeds it ideal copies of the state; the integrators' own copies carry
    # det_copy of the state's AC, so the model's crest at balance is det_ref over their mean
    g_det = 0.5 * (shown["det_copy_inv"] + shown["det_copy_ni"])
    shown["det_ref_block"] = params["det_ref"]
    params["det_ref"] /= g_det
    # the servo deck's Cc against the cells' cap_cmim on x1, the same device at the same corner
    if abs(cc_fixed / params["cc"] - 1) > 1e-3:
        raise BenchError("servo_ota: Cc %.5g F in its deck, %.5g F from the cells"
                         % (params["cc"], cc_fixed))
    # the band's readings as the deck took them, then the model line's (refer_to_band1)
    if band:
        for k in ("kg_inv", "kg_ni", "gd", "det_lag", "det_decay", "gm", "rz"):
            suffix, scale = SHOWN_AS.get(k, ("", 1.0))
            shown["read_%s%s" % (k, suffix)] = params[k] * scale
    params = refer_to_band1(params, caps, band)
    params.update(caps)

    # the model, compiled here, with the parameters found
    osdi = os.path.join(work, "evlogq.osdi")
    p = subprocess.run(["openvaf", os.path.join(ROOT, "models", "evlogq.va"), "-o", osdi],
                       capture_output=True, text=True)
    if p.returncode != 0 or not os.path.exists(osdi):
        raise BenchError("openvaf failed: %s" % (p.stdout + p.stderr)[-400:])
    card = ".model evlogq_m evlogq (%s)\n" % " ".join(
        "%s=%.6g" % (k, v) for k, v in sorted(params.items()))
    mfold = os.path.join(work, "model")
    os.makedirs(mfold, exist_ok=True)
    for f in (work, mfold):
        with open(os.path.join(f, "model_params.spice"), "w") as fh:
            fh.write("* evlogq model parameters from the block decks at %s (%s, %.3g V, %g C)\n"
                     % (os.environ.get("SIGNOFF_CORNER", "?"),
                        os.environ.get("SIGNOFF_PROCESS", "?"), vdd, temp))
            fh.write(card)
    shutil.copy(osdi, os.path.join(mfold, "evlogq.osdi"))
    # every time after en stretched by sc: the step, the end, the windows and the time step
    t_step, t_end = stretched(25e-6, sc), stretched(40e-6, sc)
    t_from = stretched(15e-6, sc)
    with open(os.path.join(mfold, "deck.sp"), "w") as f:
        f.write(MODEL_DECK % {"t_step": "%g" % t_step, "t_end": "%g" % t_end,
                              "t_edge": "%g" % (0.5e-6 * sc), "dt": "%g" % (1e-9 * sc),
                              "v_band": "%g" % (vdd * band), "temp": "%g" % temp,
                              "vdd": "%g" % vdd, "vload": "%g" % vload})
    with open(os.path.join(mfold, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=mfold, capture_output=True,
                           text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError("the model's run took over 300 s (it takes seconds)")
    with open(os.path.join(mfold, "log.txt"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError("model run failed: %s" % (p.stdout + p.stderr)[-400:])
    d = load(mfold, "model.txt")
    t, pin_i = d[:, 0], -d[:, 1]
    # frequency and settling after en, before the step; the step's overshoot as loopstep reads it
    f_model = zero_cross_freq(t, pin_i, t_from, t_step, "model")
    m = (t >= T_EN) & (t < t_step)
    tc, hc = crest_envelope(t[m], pin_i[m] - np.mean(pin_i[(t >= t_from) & (t < t_step)]),
                            f_model)
    vk_model = float(np.mean(d[(t >= t_from) & (t < t_step), 5]))
    # final: the crests' mean over the 10 us (first band) before the step
    final = float(np.mean(hc[tc >= t_from]))
    t10, _ = settle_time(tc, hc, T_EN, 0.10, final)
    t1, _ = settle_time(tc, hc, T_EN, 0.01, final)
    try:
        over = loopstep.overshoot(t, pin_i, t_step, scale=sc)[0]
    except ValueError as e:
        # an envelope that never settles has no overshoot to read: the row reads no figure
        over = None
        print("model.py: the iamp step's overshoot: %s" % e, file=sys.stderr)

    print("freq_err_pct = %.4g" % abs(100.0 * (f_model - f_tr) / f_tr))
    print("freq_err_signed_pct = %.4g" % (100.0 * (f_model - f_tr) / f_tr))
    print("f_model_mhz = %.5g" % (f_model / 1e6))
    print("f_tr_mhz = %.5g" % (f_tr / 1e6))
    print("t_env10_us = %.4g" % (t10 * 1e6))
    print("t_env1_us = %.4g" % (t1 * 1e6))
    print("peak_i_ua = %.4g" % (final * 1e6))
    print("vk_v = %.4g" % vk_model)
    if over is not None:
        print("loop_overshoot_pct = %.4g" % max(over, 0.0))
    for k, v in sorted(shown.items()):
        print("%s = %.5g" % (k, v))
    for k, v in sorted(params.items()):
        suffix, scale = SHOWN_AS.get(k, ("", 1.0))
        print("p_%s%s = %.6g" % (k, suffix, v * scale))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print("model.py: %s" % e, file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The servo_ac bench: the amplitude loop's gain around servo_ota, with the plant's gain, the
detector's gain and lag and the frequency taken from decks run at the corner.

Run by signoff as a command bench, once a corner, from the project's root, with $SIGNOFF_HEADER
(the kit's libraries at the corner, .temp, .param vdd and vload), $SIGNOFF_NETLIST (ptat_bias,
integ_inv, integ_ni, peak_det and servo_ota, the drawn ones extracted) and $SIGNOFF_DIR. In
$SIGNOFF_DIR, each deck in its own folder as the model bench runs its block decks
(benches/model.py's run_deck), it
1. runs benches/plant.sp (folder plant) with outer = 1: the loop without its servo, vk held at
   nc + dvk, one 3.5 us transient at each of plant.DVK's two outer values (-40 and +40 mV;
   7 us in the second band). Each run's growth rate is plant.py's sigma_at_40, and the line
   through the two gives dsigma_dvk (1/(V*s), negative: a higher vk damps the loop) and dvk_bal,
   within 0.3% of the four 6 us runs' fit at each corner (design note 152). f0 is the frequency
   of pin I over the last 0.8 us of both runs (1.6 in the second band), after the states'
   release at every corner, from the rising crossings of its mean (fft.py's rule);
2. runs benches/blocks/peak_det_tb.sp (folder peak_det), the detector's block bench on stand-in
   copies, and reads gain_mv_per_ua, vpk - vref per uA of crest about 5 uA, a_bal_ua, the crest
   at which vpk meets vref, and lag_ns, the larger of the time constants after its +-2% amplitude
   steps (from their 30% and 80% crossings); in the second band the eleven detectors' band pins
   are tied to vdd. The servo holds the detector at its balance, so its gain per unit of ln A
   there is gain_mv_per_ua times a_bal_ua; the bench's own gain_v_per_lna takes 5 uA in place of
   the balance, which the replica offset's retrim to 0.43R moved to about 5.4 uA (design note 62);
3. writes kint = -dsigma_dvk * gain (V/s per V of vk), tdet = lag and f0 as .param lines above
   benches/servo_ac.sp, which sets none of them itself, and runs it (folder servo_ac);
4. prints servo_ac.py's figures of that run, then kint_per_us, tdet_ns, f0_mhz and what they
   came from (dsigma_dvk_per_v_us, dvk_bal_mv, det_gain_v, det_bal_ua).
Each deck's CPU time goes to stderr (command.log) and to cpu.txt in $SIGNOFF_DIR.
A deck that fails, or a figure that can't be read or is out of its plausible range, ends the
bench with a non-zero exit and no figure.
"""
import os
import re
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import plant  # noqa: E402
import servo_ac  # noqa: E402
from fft import rising_crossings  # noqa: E402  (the osc bench's crossing rule)
from model import BenchError, deck_text, run_deck  # noqa: E402  (the model bench's deck runs)

PLANT_DECK = "benches/plant.sp"
DET_DECK = "benches/blocks/peak_det_tb.sp"
SERVO_DECK = "benches/servo_ac.sp"
# the plant runs read (plant.DVK's outer two) and the stretch at each run's end read for f0
PLANT_RUNS = (0, 3)
F0_SPAN = 0.8e-6
F0_CYCLES = 5
N_DETECTORS = 11
# plausible ranges; a figure outside one is a failed read, not a figure
RANGES = {"dsigma_dvk": (-1e9, -1e5), "gain_mv_per_ua": (5.0, 500.0), "a_bal_ua": (2.5, 10.0),
          "lag_ns": (5.0, 500.0), "f0": (2e6, 20e6)}


def band():
    return float(os.environ.get("SIGNOFF_BAND", "0"))


def set_param(body, name, value):
    """The deck's one .param NAME line set to value (a deck without one is left as it is)."""
    body, n = re.subn(r"(?m)^\.param %s = \S+$" % name, ".param %s = %g" % (name, value), body)
    if n > 1:
        raise BenchError("more than one .param %s line" % name)
    return body, n


def with_includes(text, params=""):
    """A signoff deck (title line, no includes) made to stand alone beside header.spice and
    cells.spice, with the corner's band in place of the deck's own .param band line."""
    title, _, body = text.partition("\n")
    body, _ = set_param(body, "band", band())
    return "%s\n.include header.spice\n.include cells.spice\n%s%s" % (title, params, body)


def plant_deck(text):
    """The plant deck with its two outer runs alone (.param outer = 1)."""
    text, n = set_param(text, "outer", 1)
    if n != 1:
        raise BenchError("%s: no .param outer line" % PLANT_DECK)
    return text


def det_deck(text):
    """peak_det's block deck; in the second band its detectors' band pins (bsw, the port after
    nref) are tied to vdd in place of vss."""
    if band() <= 0.5:
        return text
    text, n = re.subn(r"(?m)^(x\d+ .* ir\d+) 0 peak_det$", r"\1 vdd peak_det", text)
    if n != N_DETECTORS:
        raise BenchError("%s: %d of %d detectors' band pins found" % (DET_DECK, n, N_DETECTORS))
    return text


def in_range(name, value):
    low, high = RANGES[name]
    if not (np.isfinite(value) and low <= value <= high):
        raise BenchError("%s = %.6g outside %.6g to %.6g" % (name, value, low, high))
    return value


def plant_fit(folder, runs=PLANT_RUNS):
    """dsigma_dvk and dvk_bal from the plant runs in folder (the indices of plant.DVK given),
    each run's sigma from plant.py's sigma_at_40."""
    dvk, s = [], []
    for k in runs:
        try:
            s.append(plant.sigma_at_40(os.path.join(folder, "plant_%d.txt" % k)))
        except (OSError, ValueError) as err:
            raise BenchError("plant: %s" % err)
        dvk.append(plant.DVK[k])
    p = np.polyfit(dvk, s, 1)
    return in_range("dsigma_dvk", p[0]), -p[1] / p[0], s


def plant_f0(folder):
    """Frequency of pin I over the last F0_SPAN of the runs PLANT_RUNS (twice as long in the
    second band), their mean."""
    span = F0_SPAN * (2 if band() > 0.5 else 1)
    f = []
    for k in PLANT_RUNS:
        path = os.path.join(folder, "plant_%d.txt" % k)
        try:
            d = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as err:
            raise BenchError("plant: %s" % err)
        if d.shape[1] < 2 or d.shape[0] < 100:
            raise BenchError("plant: %s holds %s" % (path, d.shape))
        t, x = d[:, 0], -d[:, 1]
        m = t >= t[-1] - span
        tc = rising_crossings(t[m], x[m])
        if len(tc) < F0_CYCLES + 1:
            raise BenchError("plant: %d cycles in the last %.2g us of %s"
                             % (max(len(tc) - 1, 0), span * 1e6, path))
        f.append((len(tc) - 1) / (tc[-1] - tc[0]))
    return in_range("f0", float(np.mean(f)))


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                    re.M)


def det_figures(log):
    """The detector's gain per unit of ln A at its balance (V), that balance (uA) and its lag
    (ns), from its block deck's printout."""
    figs = {m.group(1): float(m.group(2)) for m in FIGURE.finditer(log)}
    out = []
    for name in ("gain_mv_per_ua", "a_bal_ua", "lag_ns"):
        if name not in figs:
            raise BenchError("peak_det: %s not printed as a number" % name)
        out.append(in_range(name, figs[name]))
    slope, a_bal, lag_ns = out
    return slope * 1e-3 * a_bal, a_bal, lag_ns


def servo_params(kint, tdet, f0):
    return (".param kint = %.6g\n.param tdet = %.6g\n.param f0 = %.6g\n" % (kint, tdet, f0))


class Cpu:
    """CPU time of the decks run, from the children's resource usage."""

    def __init__(self, work):
        self.path = os.path.join(work, "cpu.txt")
        self.lines = []

    def run(self, name, *args, **kw):
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        out = run_deck(name, *args, **kw)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        minutes = (r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime) / 60
        self.lines.append("%s %.3f" % (name, minutes))
        print("servo_ac_run.py: %s took %.2f CPU-minutes" % (name, minutes), file=sys.stderr)
        with open(self.path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
        return out


def main():
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        raise BenchError("run by signoff (no SIGNOFF_DIR, _HEADER or _NETLIST)")
    cpu = Cpu(work)

    folder, _ = cpu.run("plant", with_includes(plant_deck(deck_text(PLANT_DECK))), header,
                        netlist, work, minutes=40)
    dsdv, dvk_bal, _ = plant_fit(folder)
    f0 = plant_f0(folder)

    _, log = cpu.run("peak_det", with_includes(det_deck(deck_text(DET_DECK))), header, netlist,
                     work)
    gain, a_bal, lag_ns = det_figures(log)

    kint = -dsdv * gain
    tdet = lag_ns * 1e-9
    folder, _ = cpu.run("servo_ac", with_includes(deck_text(SERVO_DECK),
                                                  servo_params(kint, tdet, f0)),
                        header, netlist, work, minutes=10)
    try:
        figs = servo_ac.figures(os.path.join(folder, "servo_ac.txt"))
    except (OSError, ValueError) as err:
        raise BenchError("servo_ac: %s" % err)

    for k in servo_ac.FIGURES:
        print("%s = %.4g" % (k, figs[k]))
    print("kint_per_us = %.4g" % (kint * 1e-6))
    print("tdet_ns = %.4g" % lag_ns)
    print("f0_mhz = %.4g" % (f0 * 1e-6))
    print("dsigma_dvk_per_v_us = %.4g" % (dsdv * 1e-6))
    print("dvk_bal_mv = %.4g" % (dvk_bal * 1e3))
    print("det_gain_v = %.4g" % gain)
    print("det_bal_ua = %.4g" % a_bal)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print("servo_ac_run.py: %s" % e, file=sys.stderr)
        sys.exit(1)

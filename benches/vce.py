#!/usr/bin/env python3
"""V_CE and reverse V_EB figures of every npn13G2, from the vce bench (design review R5).

Reads benches/vce_npn.txt (the NPNs and saved nets, written by scripts/gen_npn_probe.py) and
$SIGNOFF_DIR/vce_NN.txt (ngspice wrdata, 8 nets a file). Prints vce_max_v (largest V_CE over
the whole run: disabled, both edges, enabled), vce_min_on_v (smallest V_CE while enabled and
settled, 7 to 10 us, or 12.5 to 18.5 us in the second band) and veb_rev_max_v (largest V_E - V_B over the whole run), and names the
device behind each on stderr. Exits non-zero, printing no figure, on a missing file or net.
"""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import band_scale  # noqa: E402  (the osc bench's rules)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    npns, nets = [], []
    for line in open(os.path.join(ROOT, "benches", "vce_npn.txt")):
        if line.startswith("#"):
            continue
        w = line.split()
        if w[0] == "net":
            nets.append(w[1])
        else:
            npns.append(w)
    files = sorted(glob.glob(os.path.join(run, "vce_*.txt")))
    if len(files) != (len(nets) + 7) // 8:
        print("vce.py: %d waveform files for %d nets" % (len(files), len(nets)), file=sys.stderr)
        return 1
    v = {}
    t = None
    for k, path in enumerate(files):
        d = np.loadtxt(path)
        t = d[:, 0]
        for j, n in enumerate(nets[8 * k:8 * k + 8]):
            v[n] = d[:, 2 * j + 1]
    v["0"] = np.zeros_like(t)
    # enabled and settled: the last 3 us before the disable edge (doubled in the second band)
    sc = band_scale()
    on = (t >= 1.5e-6 + sc * 5.5e-6) & (t <= 1.5e-6 + sc * 8.5e-6)
    worst = {"max": (-1e9, ""), "min": (1e9, ""), "veb": (-1e9, "")}
    for inst, c, b, e in npns:
        for n in (c, b, e):
            if n not in v:
                print("vce.py: net %s of %s not saved" % (n, inst), file=sys.stderr)
                return 1
        vce = v[c] - v[e]
        veb = v[e] - v[b]
        if vce.max() > worst["max"][0]:
            worst["max"] = (vce.max(), inst)
        if vce[on].min() < worst["min"][0]:
            worst["min"] = (vce[on].min(), inst)
        if veb.max() > worst["veb"][0]:
            worst["veb"] = (veb.max(), inst)
    print("vce_max_v = %.4g" % worst["max"][0])
    print("vce_min_on_v = %.4g" % worst["min"][0])
    print("veb_rev_max_v = %.4g" % worst["veb"][0])
    print("vce.py: vce_max at %s, vce_min_on at %s, veb_rev_max at %s"
          % (worst["max"][1], worst["min"][1], worst["veb"][1]), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

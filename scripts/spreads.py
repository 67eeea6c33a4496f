#!/usr/bin/env python3
"""The datasheet's table of spreads over the mismatch seeds of quad_mismatch, in markdown.

Reads a run folder of the osc bench with its seeds (signoff's spec/osc/tt_sample_K for K = 1 to
N) and takes each seed's figures from its post.log (fft.py's "name = number" lines). For each
figure of FIGURES: how many seeds read it, its smallest, median and largest value and its sample
standard deviation; f0's spread is also given as the standard deviation of ln f0. A seed whose
window failed (drifting, too few cycles) reads only the DC figures that fft.py prints for it, and
a seed with no post.log reads none: both are counted, not skipped. The last line gives the phase
error atan(g) - 45 deg that a demodulator reading the pilot's phase from I and Q makes at the
smallest and largest swing ratio g. A post.log line that names a figure but holds no number, or
a folder with no seed, fails the script.

    python3 scripts/spreads.py RUN_FOLDER [N]
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
# the same post.log rules and seed folders as the seeds' table
from seeds_table import FIGURE, Unreadable, folder_and_count, seed_dir  # noqa: E402

FIGURES = (("freq_mhz", "f0 (MHz)", "%.2f"), ("mean_i_ua", "mean of I (uA)", "%.1f"),
           ("mean_q_ua", "mean of Q (uA)", "%.1f"), ("peak_i_ua", "half swing of I (uA)", "%.1f"),
           ("peak_q_ua", "half swing of Q (uA)", "%.1f"),
           ("swing_ratio", "Q's swing over I's", "%.3f"), ("thd_i_pct", "THD of I (%)", "%.2f"),
           ("thd_q_pct", "THD of Q (%)", "%.2f"), ("quad_err_deg", "quadrature error (deg)", "%.3f"),
           ("vk_mean_v", "vk (V)", "%.3f"))


def figures(path):
    figs = {}
    for line in open(path).read().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise Unreadable("%s: figure %s holds %r" % (path, m.group(1), m.group(2)))
    return figs


def table(folder, n):
    seeds = []
    for k in range(1, n + 1):
        post = os.path.join(seed_dir(folder, k), "post.log")
        seeds.append(figures(post) if os.path.exists(post) else {})
    if not any(seeds):
        raise Unreadable("%s holds no seed's post.log" % folder)
    out = ["| figure | seeds read | min | median | max | sigma |", "|---|---|---|---|---|---|"]
    for key, label, fmt in FIGURES:
        v = np.array([s[key] for s in seeds if key in s])
        if len(v) == 0:
            out.append("| %s | 0 of %d | | | | |" % (label, n))
            continue
        sigma = fmt % np.std(v, ddof=1) if len(v) > 1 else ""
        if key == "freq_mhz" and len(v) > 1:
            sigma += " (ln f0: %.3f)" % np.std(np.log(v), ddof=1)
        out.append("| %s | %d of %d | %s | %s | %s | %s |" % (
            label, len(v), n, fmt % v.min(), fmt % np.median(v), fmt % v.max(), sigma))
    g = [s["swing_ratio"] for s in seeds if "swing_ratio" in s]
    if g:
        err = [math.degrees(math.atan(x)) - 45 for x in (min(g), max(g))]
        out.append("")
        out.append("A demodulator that reads the pilot's phase from I and Q as atan(Q/I) errs by "
                   "%+.1f deg at the smallest swing ratio (%.3f) and %+.1f deg at the largest (%.3f)."
                   % (err[0], min(g), err[1], max(g)))
    return out


def main(argv):
    got = folder_and_count(argv, __doc__)
    if got is None:
        return 2
    try:
        lines = table(*got)
    except (Unreadable, OSError) as e:
        print("spreads.py: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

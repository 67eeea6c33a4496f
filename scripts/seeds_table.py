#!/usr/bin/env python3
"""The table of the 30 mismatch seeds of quad_mismatch, in the design notes' markdown.

Reads a run folder of the osc bench with its seeds (signoff's spec/osc/tt_sample_K, or
tt_tmax_2n_sample_K at the row's own step, for K = 1 to N): each seed's figures from its post.log
(fft.py's "name = number" lines), the reason a window failed (its drift or its cycle count), and
vk's mean over the last VK_MEAN_US and its drift (a straight line's slope) over the last
VK_DRIFT_US of osc.txt. A seed with no post.log reads 'stopped' with the simulator's reason from
its run.log. A post.log line that names a figure but holds no number, a run.log without a known
reason, or a missing osc.txt fails the script.

    python3 scripts/seeds_table.py RUN_FOLDER [N]
"""
import os
import re
import sys

import numpy as np

VK_MEAN_US = 1.5
VK_DRIFT_US = 4.5
VK_COLUMN = 7  # osc.sp's wrdata: time and value pairs, vk is the fourth
FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLUMNS = ("quad_err_deg", "thd_i_pct", "mean_i_ua", "mean_q_ua", "trough_i_ua", "trough_q_ua",
           "vref_v", "trim_i", "trim_q")
HEAD = ("| seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | "
        "trim_i | trim_q | vk (V) | vk's drift (mV/us) |")


class Unreadable(Exception):
    pass


def figures(text):
    """Figures and the failed window's reason from a post.log."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise Unreadable("figure %s holds %r" % (m.group(1), m.group(2)))
    why = None
    m = re.search(r"drifts by ([-+0-9.]+)%", text)
    if m:
        why = "drifts %s%%" % m.group(1)
    m = re.search(r"only (\d+) cycles", text)
    if m:
        why = "%s cycles" % m.group(1)
    if "not oscillating" in text:
        why = "not oscillating"
    return figs, why


def vk_figures(path):
    """vk's mean over the last VK_MEAN_US and its slope in mV/us over the last VK_DRIFT_US."""
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] <= VK_COLUMN:
        raise Unreadable("%s has %d columns" % (path, d.shape[1]))
    t, v = d[:, 0], d[:, VK_COLUMN]
    late = t > t[-1] - VK_MEAN_US * 1e-6
    win = t > t[-1] - VK_DRIFT_US * 1e-6
    if late.sum() < 2 or win.sum() < 2:
        raise Unreadable("%s is shorter than %g us" % (path, VK_DRIFT_US))
    slope = np.polyfit(t[win], v[win], 1)[0]
    return v[late].mean(), slope * 1e-3


def stopped(run_log):
    if not os.path.exists(run_log):
        raise Unreadable("no post.log and no run.log in %s" % os.path.dirname(run_log))
    text = open(run_log).read()
    if "initial timepoint" in text:
        return "stopped: time step too small at the initial point"
    if re.search(r"time ?step too small", text, re.I):
        return "stopped: time step too small"
    raise Unreadable("%s: no post.log, and the run log names no reason" % run_log)


def seed_dir(folder, k):
    """Seed k's run folder: tt_tmax_2n_sample_K where the row runs its seeds at its own largest
    step (quad_mismatch's 2 ns), else tt_sample_K."""
    for name in ("tt_tmax_2n_sample_%d", "tt_sample_%d"):
        d = os.path.join(folder, "spec", "osc", name % k)
        if os.path.isdir(d):
            return d
    return os.path.join(folder, "spec", "osc", "tt_sample_%d" % k)


def row(folder, k):
    d = seed_dir(folder, k)
    post = os.path.join(d, "post.log")
    if not os.path.exists(post):
        return "| %d | %s |%s" % (k, stopped(os.path.join(d, "run.log")), "  |" * 10)
    figs, why = figures(open(post).read())
    vk, drift = vk_figures(os.path.join(d, "osc.txt"))
    cells = [why or "%.2f" % figs["quad_err_deg"], "" if why else "%.2f" % figs["thd_i_pct"]]
    for name, fmt in zip(COLUMNS[2:], ("%.1f",) * 4 + ("%.3f",) * 3):
        if name not in figs:
            raise Unreadable("%s names no %s" % (post, name))
        cells.append(fmt % figs[name])
    cells += ["%.3f" % vk, "%.1f" % drift]
    return "| %d | %s |" % (k, " | ".join(cells))


def folder_and_count(argv, doc):
    """RUN_FOLDER and N (30 unless given) from the command line, or None with the usage line
    of doc on stderr."""
    if len(argv) not in (2, 3):
        print(doc.strip().splitlines()[-1], file=sys.stderr)
        return None
    return argv[1], int(argv[2]) if len(argv) == 3 else 30


def main(argv):
    got = folder_and_count(argv, __doc__)
    if got is None:
        return 2
    folder, n = got
    try:
        rows = [row(folder, k) for k in range(1, n + 1)]
    except (Unreadable, OSError, ValueError, KeyError) as e:
        print("seeds_table.py: %s" % e, file=sys.stderr)
        return 1
    print(HEAD)
    print("|" + "---|" * 12)
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

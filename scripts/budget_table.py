#!/usr/bin/env python3
"""Shares of the single-device runs against the nominal run, their root sums by what each
device is in the circuit, the family seeds, and the area or unit factors that the 4-sigma margins
ask of each group of devices."""
import math
import os
import sys

B = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "budget")
PIN_IDC = 80.0
# the figures that shares() takes from each run
NEEDED = ["s_mean_i_ua", "s_mean_q_ua", "s_amp_i_ua", "s_amp_q_ua", "idc_inv_ua", "idc_ni_ua",
          "k8_inv", "k8_ni", "mean_i_ua", "mean_q_ua", "amp_fin_i_ua", "amp_fin_q_ua",
          "s_trough_i_ua", "s_trough_q_ua", "s_head_i_ua", "s_head_q_ua", "rel_off_i_pct",
          "rel_off_q_pct", "cen_i_pct", "cen_q_pct", "trim_i", "trim_q", "vref", "vbb", "vpk",
          "vk", "m_first"]
# cases listed whose run read no figures: the listing then ends in an error
MISSING = []


def read_figs(p):
    """The figures of one post.log, or None where it is missing, garbled or short of a figure
    that the shares take."""
    if not os.path.exists(p):
        return None
    out = {}
    for line in open(p):
        k, _, v = line.partition(" = ")
        if _:
            try:
                out[k.strip()] = float(v)
            except ValueError:
                return None
            if not math.isfinite(out[k.strip()]):
                return None
    return out if all(k in out for k in NEEDED) else None


def figs(name):
    return read_figs(os.path.join(B, "runs", name, "spec", "budget", "tt", "post.log"))


def shares(f, n):
    d = {}
    core = 10.0
    for x, c in (("i", "inv"), ("q", "ni")):
        d["mean_" + x] = (f["s_mean_%s_ua" % x] - n["s_mean_%s_ua" % x]) / core * 100
        # the mean against its own window's middle, in points of % of the cell's I_DC
        d["cen_" + x] = f["cen_%s_pct" % x] - n["cen_%s_pct" % x]
        # the centring trim, in points of % of the reference current (ln units times 100)
        d["trim_" + x] = (f["trim_" + x] - n["trim_" + x]) * 100
        d["amp_" + x] = (f["s_amp_%s_ua" % x] - n["s_amp_%s_ua" % x]) / core * 100
        d["win_" + x] = 2 * (f["idc_%s_ua" % c] - n["idc_%s_ua" % c]) / core * 100
        d["k8_" + x] = (f["k8_" + c] / n["k8_" + c] - 1) * 100
        d["pmean_" + x] = (f["mean_%s_ua" % x] - n["mean_%s_ua" % x]) / PIN_IDC * 100
        d["pamp_" + x] = (f["amp_fin_%s_ua" % x] - n["amp_fin_%s_ua" % x]) / PIN_IDC * 100
        d["trough_" + x] = (f["s_trough_%s_ua" % x] - n["s_trough_%s_ua" % x]) / core * 100
        d["head_" + x] = (f["s_head_%s_ua" % x] - n["s_head_%s_ua" % x]) / core * 100
        # the same margins in % of the cell's own I_DC: what moves against the window
        for m in ("trough", "head"):
            d["r%s_%s" % (m, x)] = (f["s_%s_%s_ua" % (m, x)] / f["idc_%s_ua" % c]
                                    - n["s_%s_%s_ua" % (m, x)] / n["idc_%s_ua" % c]) * 100
        d["rel_" + x] = f["rel_off_%s_pct" % x] - n["rel_off_%s_pct" % x]
    for v in ("vref", "vbb", "vpk", "vk"):
        d[v] = (f[v] - n[v]) * 1e3
    d["m_first"] = f["m_first"] - n["m_first"]
    return d


COLS = ["mean_i", "mean_q", "cen_i", "cen_q", "amp_i", "amp_q", "win_i", "win_q", "k8_i", "k8_q",
        "pmean_i", "pmean_q", "pamp_i", "pamp_q", "trough_i", "trough_q", "head_i", "head_q",
        "rtrough_i", "rtrough_q", "rhead_i", "rhead_q", "trim_i", "trim_q", "vref", "vbb", "vpk",
        "vk", "rel_i", "rel_q", "m_first"]
# the markdown table's and the family listing's columns
MD_COLS = ["cen_i", "cen_q", "amp_i", "amp_q", "win_i", "win_q", "k8_i", "k8_q", "pmean_i",
           "pmean_q", "trough_i", "trough_q", "head_i", "head_q", "rtrough_i", "rtrough_q",
           "rhead_i", "rhead_q", "trim_i", "trim_q", "vref", "vbb", "vpk", "vk", "rel_i",
           "rel_q", "m_first"]
VOLTS = ("vref", "vbb", "vpk", "vk")
# devices that stand for several identical ones: the x8 outputs (8 draws each)
MULT = {"mos_inv_xmno1": 8, "mos_ni_xmno1": 8}


def load():
    """The nominal figures and each case's shares; a case without figures goes to MISSING."""
    nom = figs("nom")
    if nom is None:
        raise SystemExit("budget_table.py: no figures in the nominal run (%s)" %
                         os.path.join(B, "runs", "nom"))
    rows = {}
    for line in open(os.path.join(B, "cases", "list.txt")):
        name, sig = line.split()
        f = figs(name)
        if f is None:
            MISSING.append(name)
        else:
            rows[name] = shares(f, nom)
    return nom, rows


def main():
    nom, rows = load()
    sig = dict(l.split() for l in open(os.path.join(B, "cases", "list.txt")))
    fmt = "%-16s %6s " + " ".join(["%6s"] * len(COLS))
    print(fmt % (("device", "sigma") + tuple(COLS)))
    groups = {}
    for name, d in rows.items():
        kind = name.split("_")[0]
        print(fmt % ((name, sig[name]) + tuple("%.2f" % d[c] for c in COLS)))
        for g in (kind, "all", kind + "_" + name.split("_")[1]):
            acc = groups.setdefault(g, {c: 0.0 for c in COLS})
            for c in COLS:
                acc[c] += MULT.get(name, 1) * d[c] ** 2
    for g, acc in groups.items():
        print(fmt % (("rss " + g, "") + tuple("%.2f" % math.sqrt(acc[c]) for c in COLS)))
    print("nominal: " + ", ".join("%s %.4g" % (k, v) for k, v in nom.items()))


# the margins of design note 86, in % of the nominal I_DC (10 uA), and the same in % of each
# cell's own I_DC (r...): the first carry the I_DC line's own spread, the second do not
MARGINS = ["trough_i", "trough_q", "head_i", "head_q"]
MARGINS_REL = ["rtrough_i", "rtrough_q", "rhead_i", "rhead_q"]
NEED = {"trough_i": "s_trough_i_ua", "trough_q": "s_trough_q_ua", "head_i": "s_head_i_ua",
        "head_q": "s_head_q_ua"}
# the rows by what they are in the circuit (name: kind_cell_inst)
GROUPS = [
    ("det copies", lambda k, c, i: k == "mos" and c in ("inv", "ni")
     and i in ("xmnk", "xmnb", "xmpd", "xmpk", "xmba", "xmbb")),
    ("pin diode", lambda k, c, i: k == "mos" and c in ("inv", "ni") and i == "xmnd"),
    ("x8 output", lambda k, c, i: k == "mos" and c in ("inv", "ni") and i == "xmno1"),
    ("window sources", lambda k, c, i: k == "mos" and c in ("inv", "ni")
     and i in ("xmsa", "xmsb", "xmrd")),
    ("nref copies", lambda k, c, i: k == "mos" and (c, i) in (
        ("inv", "xmref"), ("ni", "xmref"), ("pk", "xmr0"), ("pb", "xmnf"), ("pb", "xmpn"),
        ("pb", "xmpr"))),
    ("centre", lambda k, c, i: c in ("ct", "cti", "ctq")),
    ("detector, servo", lambda k, c, i: c in ("pk", "sv")),
    # iamp's diode and its copy into the I_DC line's P diode
    ("I_DC line", lambda k, c, i: k == "hbt" and c == "pb"),
    ("HBT, loops", lambda k, c, i: k == "hbt"),
    ("other MOS", lambda k, c, i: True),
]


def group(name):
    k, c, i = name.split("_", 2)
    return next(g for g, f in GROUPS if f(k, c, i))


def rss(rows, col):
    return math.sqrt(sum(MULT.get(n, 1) * d[col] ** 2 for n, d in rows.items()))


def allowed(nom):
    """One sigma that leaves each margin 0.2*I_DC at 4 sigma, % of I_DC (of the nominal 10 uA,
    or for MARGINS_REL of the cell's own)."""
    out = {c: (nom[NEED[c]] / 10 * 100 - 20) / 4 for c in MARGINS}
    for c in MARGINS:
        idc = nom["idc_%s_ua" % ("inv" if c.endswith("_i") else "ni")]
        out["r" + c] = (nom[NEED[c]] / idc * 100 - 20) / 4
    return out


def movable(name, names):
    return group(name) in names


def resize(rows, names, k):
    """The rows of the named groups with each MOS device k times larger in area (W and L by
    sqrt(k), the current kept) or each npn13G2 split into k units: each share by 1/sqrt(k)."""
    return {n: ({c: v / math.sqrt(k) for c, v in d.items()} if movable(n, names) else d)
            for n, d in rows.items()}


def sizes(rows, allow, margins):
    """For each set of groups, the factor k (MOS area, or npn13G2 units) that brings every
    margin within its allowance, with the margins at k = 4 and 9 and what the other rows
    leave."""
    ng = ["det copies", "pin diode"]
    mos = ng + ["window sources", "nref copies", "centre", "other MOS"]
    for sel in (["det copies"], ng, ["centre"], ng + ["centre"], mos, ["HBT, loops"],
                ["I_DC line"], mos + ["HBT, loops"], mos + ["I_DC line"],
                mos + ["HBT, loops", "I_DC line"]):
        fixed = {c: rss({n: d for n, d in rows.items() if not movable(n, sel)}, c)
                 for c in margins}
        var = {c: rss({n: d for n, d in rows.items() if movable(n, sel)}, c) for c in margins}
        need = max((var[c] ** 2 / (allow[c] ** 2 - fixed[c] ** 2)) if allow[c] > fixed[c]
                   else float("inf") for c in margins)
        k = "none reaches" if need == float("inf") else "met as drawn" if need <= 1 else \
            "%.1f" % max(need, 1.0)
        at = {k: resize(rows, sel, k) for k in (4, 9)}
        name = ["every MOS group"] + sel[len(mos):] if sel[:len(mos)] == mos else sel
        print("%-40s k %s | " % (" + ".join(name), k)
              + " | ".join("k=%d: " % k + " ".join("%.2f" % rss(r, c) for c in margins)
                           for k, r in at.items())
              + " | left by the others: " + " ".join("%.2f" % fixed[c] for c in margins))


def grid(rows, allow, margins, lines=(1,)):
    """The worst margin's one sigma over its allowance, for the devices on ng (pin diode and
    det copies) k_ng times larger and centre's k_ct times, with the loops' npn13G2 as drawn or
    each split into 4 units and the I_DC line's in each of lines: under 1 is within reach."""
    ks = (1, 4, 9, 16)
    for n_line in lines:
        for n_hbt in (1, 4):
            print("loops' npn13G2 in %d, the I_DC line's in %d; rows k_ng, columns k_ct %s" %
                  (n_hbt, n_line, " ".join("%6d" % k for k in ks)))
            for k_ng in ks:
                out = []
                for k_ct in ks:
                    r = resize(resize(resize(resize(rows, ["det copies", "pin diode"], k_ng),
                                             ["centre"], k_ct), ["HBT, loops"], n_hbt),
                               ["I_DC line"], n_line)
                    out.append(max(rss(r, c) / allow[c] for c in margins))
                print("%60d " % k_ng + " ".join("%6.2f" % x for x in out))


def moves():
    nom, rows = load()
    allow = allowed(nom)
    print("nominal: cen_i %.2f cen_q %.2f %%, trough %.3f / %.3f, head %.3f / %.3f I_DC, "
          "trims %.3f / %.3f" % (nom["cen_i_pct"], nom["cen_q_pct"], nom["s_trough_i_ua"] / 10,
                                  nom["s_trough_q_ua"] / 10, nom["s_head_i_ua"] / 10,
                                  nom["s_head_q_ua"] / 10, nom["trim_i"], nom["trim_q"]))
    print("allowed sigma at 4 sigma: " + " ".join("%s %.2f" % (c, allow[c])
                                                  for c in MARGINS + MARGINS_REL))
    cols = ["cen_i", "cen_q", "amp_i", "amp_q", "win_i", "win_q"] + MARGINS + MARGINS_REL + \
        ["pmean_i", "pmean_q", "trim_i", "trim_q"]
    fmt = "%-20s %4s " + " ".join(["%9s"] * len(cols))
    print(fmt % (("group", "rows") + tuple(cols)))
    for g in [g for g, _ in GROUPS] + ["all"]:
        sub = {n: d for n, d in rows.items() if g == "all" or group(n) == g}
        print(fmt % ((g, len(sub)) + tuple("%.2f" % rss(sub, c) for c in cols)))
    for title, margins in (("own I_DC", MARGINS_REL), ("nominal I_DC", MARGINS)):
        top = sorted(rows, key=lambda n: -max(MULT.get(n, 1) * rows[n][c] ** 2 for c in margins))
        print("largest shares of the margins in %% of the %s (x8 counted eight times): " % title
              + ", ".join("%s %.2f" % (n, math.sqrt(max(MULT.get(n, 1) * rows[n][c] ** 2
                                                          for c in margins))) for n in top[:12]))
        print("-- margins in %% of the %s: k, the named groups' MOS area or npn13G2 units "
              "(shares by 1/sqrt(k)); %s" % (title, " ".join(margins)))
        sizes(rows, allow, margins)
        grid(rows, allow, margins, (1,) if margins == MARGINS_REL else (1, 16))


def fam(names):
    import glob
    nom, rows = load()
    keys = MD_COLS
    for name in names:
        seeds = []
        for d in sorted(glob.glob(os.path.join(B, "runs", name, "spec", "budget", "tt_sample_*")),
                        key=lambda x: int(x.rsplit("_", 1)[1])):
            f = read_figs(os.path.join(d, "post.log"))
            if f is None:
                print("%s %s: no figures" % (name, os.path.basename(d)))
                MISSING.append("%s %s" % (name, os.path.basename(d)))
                continue
            seeds.append((os.path.basename(d), shares(f, nom), f))
        fam = {"fam_hbt": "hbt", "fam_mos": "mos", "fam_all": None, "fam_rc": "rc"}[name]
        sub = {n: d for n, d in rows.items() if fam is None or n.startswith(fam)} or {"none": {k: 0.0 for k in COLS}}
        print("== %s: %d seeds" % (name, len(seeds)))
        print("%-14s" % "seed" + "".join("%9s" % k for k in keys))
        for sd, d, f in seeds:
            print("%-14s" % sd + "".join("%9.2f" % d[k] for k in keys))
        import statistics as st
        print("%-14s" % "mean" + "".join("%9.2f" % st.mean(d[k] for _, d, _ in seeds) for k in keys))
        print("%-14s" % "sigma" + "".join("%9.2f" % st.stdev([d[k] for _, d, _ in seeds]) for k in keys))
        print("%-14s" % "rms" + "".join("%9.2f" % math.sqrt(st.mean(d[k] ** 2 for _, d, _ in seeds)) for k in keys))
        print("%-14s" % "rss rows" + "".join("%9.2f" % rss(sub, k) for k in keys))
        print("nominal m_first %.3f; seeds' m_first %s" % (nom["m_first"], " ".join("%.3f" % f["m_first"] for _, _, f in seeds)))
        print("seeds' vref %s" % " ".join("%.3f" % f["vref"] for _, _, f in seeds))
        print("seeds' pin means I %s" % " ".join("%.0f" % f["mean_i_ua"] for _, _, f in seeds))
        print("seeds' pin means Q %s" % " ".join("%.0f" % f["mean_q_ua"] for _, _, f in seeds))
        print("seeds' settled half swings I %s" % " ".join("%.1f" % f["amp_fin_i_ua"] for _, _, f in seeds))
        print("seeds' cycles %s" % " ".join("%d" % f["cycles"] for _, _, f in seeds))
        print("seeds' drift %s" % " ".join("%.2f" % f["mean_drift_pct"] for _, _, f in seeds))
        print("seeds' trims I %s" % " ".join("%.3f" % f["trim_i"] for _, _, f in seeds))
        print("seeds' trims Q %s" % " ".join("%.3f" % f["trim_q"] for _, _, f in seeds))
        print("seeds' centring error I %s" % " ".join("%.2f" % f["cen_i_pct"] for _, _, f in seeds))
        print("seeds' centring error Q %s" % " ".join("%.2f" % f["cen_q_pct"] for _, _, f in seeds))


def md():
    nom, rows = load()
    sig = dict(l.split() for l in open(os.path.join(B, "cases", "list.txt")))
    cols = MD_COLS
    cell = {"inv": "integ_inv", "ni": "integ_ni", "pk": "peak_det", "pb": "ptat_bias",
            "sv": "servo_ota", "ct": "centre", "cti": "centre I loop", "ctq": "centre Q loop"}
    print("| device | 1 sigma | " + " | ".join(cols) + " |")
    print("|---|---|" + "---|" * len(cols))
    small = []

    def cells_of(vals):
        return " | ".join(("%.1f" % vals[k]) if k in VOLTS else ("%.2f" % vals[k]) for k in cols)

    for n, d in rows.items():
        kind, c, inst = n.split("_", 2)
        label = "%s %s" % (cell[c], inst) + (" (x8)" if n in MULT else "")
        sg = "Nx 1.1" if kind == "hbt" else "%s mV" % sig[n]
        if max(abs(d[k]) for k in cols if k not in VOLTS) < 0.1 and \
                max(abs(d[k]) for k in VOLTS) < 1.0:
            small.append(label)
            continue
        print("| %s | %s | %s |" % (label, sg, cells_of(d)))
    for g in [g for g, _ in GROUPS] + ["npn13G2", "MOS", "all"]:
        sub = {n: d for n, d in rows.items()
               if g == "all" or (g == "npn13G2" and n.startswith("hbt"))
               or (g == "MOS" and n.startswith("mos")) or group(n) == g}
        if sub:
            print("| rss %s | | %s |" % (g, cells_of({k: rss(sub, k) for k in cols})))
    print()
    print("under 0.1 in every column (1 mV for the voltages): " + ", ".join(small))
    print()
    print("nominal: " + ", ".join("%s %.4g" % (k, v) for k, v in nom.items()))


def dispatch(argv):
    """No argument: the share table; md: the notes' markdown table; fam NAME...: the family
    runs; moves: what each move buys."""
    if not argv:
        main()
    elif argv == ["md"]:
        md()
    elif argv[0] == "fam":
        fam(argv[1:])
    elif argv == ["moves"]:
        moves()
    else:
        print("budget_table.py: usage: [md | fam NAME... | moves]", file=sys.stderr)
        return 1
    if MISSING:
        print("budget_table.py: no figures: " + ", ".join(MISSING), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(dispatch(sys.argv[1:]))

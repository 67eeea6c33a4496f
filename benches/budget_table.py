#!/usr/bin/env python3
"""Shares of the single-device runs against the nominal run, and their root sums."""
import math
import os
import sys

B = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "budget")
PIN_IDC = 80.0


def figs(name):
    p = os.path.join(B, "runs", name, "spec", "budget", "tt", "post.log")
    if not os.path.exists(p):
        return None
    out = {}
    for line in open(p):
        k, _, v = line.partition(" = ")
        if _:
            out[k.strip()] = float(v)
    return out if "mean_i_ua" in out else None


def shares(f, n):
    d = {}
    core = 10.0
    for x, c in (("i", "inv"), ("q", "ni")):
        d["mean_" + x] = (f["s_mean_%s_ua" % x] - n["s_mean_%s_ua" % x]) / core * 100
        d["amp_" + x] = (f["s_amp_%s_ua" % x] - n["s_amp_%s_ua" % x]) / core * 100
        d["win_" + x] = 2 * (f["idc_%s_ua" % c] - n["idc_%s_ua" % c]) / core * 100
        d["k8_" + x] = (f["k8_" + c] / n["k8_" + c] - 1) * 100
        d["pmean_" + x] = (f["mean_%s_ua" % x] - n["mean_%s_ua" % x]) / PIN_IDC * 100
        d["pamp_" + x] = (f["amp_fin_%s_ua" % x] - n["amp_fin_%s_ua" % x]) / PIN_IDC * 100
        d["trough_" + x] = (f["s_trough_%s_ua" % x] - n["s_trough_%s_ua" % x]) / core * 100
        d["head_" + x] = (f["s_head_%s_ua" % x] - n["s_head_%s_ua" % x]) / core * 100
        d["rel_" + x] = f["rel_off_%s_pct" % x] - n["rel_off_%s_pct" % x]
    for v in ("vref", "vbb", "vpk", "vk"):
        d[v] = (f[v] - n[v]) * 1e3
    d["m_first"] = f["m_first"] - n["m_first"]
    return d


COLS = ["mean_i", "mean_q", "amp_i", "amp_q", "win_i", "win_q", "k8_i", "k8_q", "pmean_i",
        "pmean_q", "pamp_i", "pamp_q", "trough_i", "trough_q", "head_i", "head_q", "vref", "vbb",
        "vpk", "vk", "rel_i", "rel_q", "m_first"]
# devices that stand for several identical ones: the x8 outputs (8 draws each)
MULT = {"mos_inv_xmno1": 8, "mos_ni_xmno1": 8}


def main():
    nom = figs("nom")
    rows = []
    for line in open(os.path.join(B, "cases", "list.txt")):
        name, sig = line.split()
        f = figs(name)
        if f is None:
            print("no figures: " + name, file=sys.stderr)
            continue
        rows.append((name, sig, shares(f, nom)))
    fmt = "%-16s %6s " + " ".join(["%6s"] * len(COLS))
    print(fmt % (("device", "sigma") + tuple(COLS)))
    groups = {}
    for name, sig, d in rows:
        kind = name.split("_")[0]
        print(fmt % ((name, sig) + tuple("%.2f" % d[c] for c in COLS)))
        for g in (kind, "all", kind + "_" + name.split("_")[1]):
            acc = groups.setdefault(g, {c: 0.0 for c in COLS})
            for c in COLS:
                acc[c] += MULT.get(name, 1) * d[c] ** 2
    for g, acc in groups.items():
        print(fmt % (("rss " + g, "") + tuple("%.2f" % math.sqrt(acc[c]) for c in COLS)))
    print("nominal: " + ", ".join("%s %.4g" % (k, v) for k, v in nom.items()))


def load():
    nom = figs("nom")
    rows = {}
    for line in open(os.path.join(B, "cases", "list.txt")):
        name, sig = line.split()
        f = figs(name)
        if f is not None:
            rows[name] = shares(f, nom)
    return nom, rows


MARGINS = ["trough_i", "trough_q", "head_i", "head_q"]
NEED = {"trough_i": "s_trough_i_ua", "trough_q": "s_trough_q_ua", "head_i": "s_head_i_ua",
        "head_q": "s_head_q_ua"}
# vref per unit ln I_pd: 1.154 V read at 0.402 V (xqr0's row), vref + Vbe = 1.43 V at 0.7 V
S04, S07 = 1.154, 1.43
IPD_ROWS = ("hbt_pk_xqr0", "hbt_pb_xqin", "mos_pk_xmpd1", "mos_pk_xmpd2", "mos_pk_xmpo1",
            "mos_pk_xmpo2")


def rss(rows, col):
    return math.sqrt(sum(MULT.get(n, 1) * d[col] ** 2 for n, d in rows.items()))


def report(title, rows, nom, units=True):
    s = {c: rss(rows, c) for c in MARGINS + ["vref07", "rel_i", "rel_q"]}
    allow = {c: (nom[NEED[c]] / 10 * 100 - 20) / 4 for c in MARGINS}
    hb = {c: rss({n: d for n, d in rows.items() if n.startswith("hbt")}, c) for c in MARGINS}
    mo = {c: rss({n: d for n, d in rows.items() if not n.startswith("hbt")}, c) for c in MARGINS}
    n_need = max((hb[c] ** 2 / (allow[c] ** 2 - mo[c] ** 2)) if allow[c] > mo[c] else float("inf")
                 for c in MARGINS)
    rel = "rel_i %.1f rel_q %.1f" % (s["rel_i"], s["rel_q"]) if s["rel_i"] == s["rel_i"] else "rel n/a"
    print("%-40s " % title + " ".join("%s %.1f" % (c, s[c]) for c in MARGINS)
          + " | vref@0.7 %.0f mV | %s" % (s["vref07"], rel) + (" | N %.1f" % n_need if units else ""))
    return s, allow


def scaled(d, k):
    return {c: v * k for c, v in d.items()}


def moves():
    nom, rows = load()
    for n, d in rows.items():
        d["vref07"] = d["vref"] * (S07 / S04 if n in IPD_ROWS else 1.0)
    s, allow = report("as drawn", rows, nom)
    print("vref today: %.0f mV" % rss(rows, "vref"))
    print("allowed sigma at 4 sigma: " + " ".join("%s %.2f" % (c, allow[c]) for c in MARGINS))
    for x in ("i", "q"):
        m, a, w = rss(rows, "mean_" + x), rss(rows, "amp_" + x), rss(rows, "win_" + x)
        print("columns %s: mean %.1f amp %.1f win %.1f; trough sqrt(mean^2+amp^2) %.1f, "
              "head sqrt(mean^2+amp^2+win^2) %.1f" % (x, m, a, w, math.hypot(m, a),
                                                      math.sqrt(m * m + a * a + w * w)))
    copies = ["hbt_inv_xqref", "hbt_ni_xqref", "hbt_pk_xqr0"]

    def mos_copies(r, pct=1.0):
        r = dict(r)
        for n in copies:
            r[n] = scaled(r[n], pct / 10)
        # xqin then sets only the precharge: each state's pre moves 10%, its mean not
        d = {c: 0.0 for c in COLS}
        d["rel_i"] = d["rel_q"] = 10.0
        d["vref07"] = 0.0
        r["hbt_pb_xqin"] = d
        return r

    def centred(r):
        out = {}
        for n, d in r.items():
            e = dict(d)
            for x in ("i", "q"):
                e["mean_" + x] = d["win_" + x] / 2
                e["trough_" + x] = e["mean_" + x] - d["amp_" + x]
                e["head_" + x] = d["win_" + x] - e["mean_" + x] - d["amp_" + x]
                # where the precharge then lands is not in the table
                e["rel_" + x] = float("nan")
            out[n] = e
        return out

    def ref_from_window(r):
        # the servo's reference from the windows' line: the swing keeps its share of the
        # window, and vref moves with that line (here integ_inv's) by 1.43 V per unit ln
        out = {}
        a_w = nom["s_amp_i_ua"] / (2 * nom["idc_inv_ua"])
        for n, d in r.items():
            e = dict(d)
            if n in IPD_ROWS:
                for x in ("i", "q"):
                    e["trough_" + x] += d["amp_" + x]
                    e["head_" + x] += d["amp_" + x]
                    e["amp_" + x] = 0.0
                e["vref07"] = 0.0
            da = a_w * (d["win_i"] + d["win_q"]) / 2
            for x in ("i", "q"):
                e["trough_" + x] -= da
                e["head_" + x] -= da
                e["amp_" + x] += da
            e["vref07"] += S07 * 1e3 * d["win_i"] / 200
            out[n] = e
        return out

    def precharged(r):
        return {n: dict(d, rel_i=0.0, rel_q=0.0) for n, d in r.items()}

    def split(r, n_units):
        return {n: (scaled(d, 1 / math.sqrt(n_units)) if n.startswith("hbt") else d)
                for n, d in r.items()}

    m1 = mos_copies(rows)
    print("-- one move")
    report("MOS copy of iref for every cell (1%)", m1, nom)
    report("reference from the windows' line", ref_from_window(rows), nom)
    report("loop that centres each mean", centred(rows), nom)
    report("precharge at each state's own balance", precharged(rows), nom)
    for k in (4, 9, 16, 25):
        report("every HBT split into %d units" % k, split(rows, k), nom, False)
    print("-- combined")
    report("MOS copies + reference", ref_from_window(m1), nom)
    report("MOS copies + centring", centred(m1), nom)
    report("MOS copies + reference + centring", centred(ref_from_window(m1)), nom)
    report("MOS copies + ref + centring + precharge", precharged(centred(ref_from_window(m1))), nom)
    for k in (4, 9, 16, 25):
        report("MOS copies + reference + split %d" % k, split(ref_from_window(m1), k), nom, False)
    report("centring + split 4", centred(split(rows, 4)), nom, False)


def fam(names):
    import glob
    nom, rows = load()
    keys = ["mean_i", "mean_q", "amp_i", "amp_q", "win_i", "win_q", "k8_i", "k8_q", "pmean_i",
            "pmean_q", "trough_i", "trough_q", "head_i", "head_q", "vref", "vbb", "vpk", "vk",
            "rel_i", "rel_q", "m_first"]
    for name in names:
        seeds = []
        for d in sorted(glob.glob(os.path.join(B, "runs", name, "spec", "budget", "tt_sample_*")),
                        key=lambda x: int(x.rsplit("_", 1)[1])):
            p = os.path.join(d, "post.log")
            f = {}
            for line in open(p):
                k, _, v = line.partition(" = ")
                if _:
                    try:
                        f[k.strip()] = float(v)
                    except ValueError:
                        pass
            if "s_mean_i_ua" not in f:
                print("%s %s: no figures (%s)" % (name, os.path.basename(d), open(p).read()[-200:].strip()))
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


def md():
    nom, rows = load()
    sig = dict(l.split() for l in open(os.path.join(B, "cases", "list.txt")))
    cols = ["mean_i", "mean_q", "amp_i", "amp_q", "win_i", "win_q", "k8_i", "k8_q", "pmean_i",
            "pmean_q", "trough_i", "trough_q", "head_i", "head_q", "vref", "vbb", "vpk", "vk",
            "rel_i", "rel_q", "m_first"]
    cell = {"inv": "integ_inv", "ni": "integ_ni", "pk": "peak_det", "pb": "ptat_bias", "sv": "servo_ota"}
    print("| device | 1 sigma | " + " | ".join(cols) + " |")
    print("|---|---|" + "---|" * len(cols))
    small = []
    for n, d in rows.items():
        kind, c, inst = n.split("_", 2)
        label = "%s %s" % (cell[c], inst) + (" (x8)" if n in MULT else "")
        sg = "Nx 1.1" if kind == "hbt" else "%s mV" % sig[n]
        if max(abs(d[k]) for k in cols if k not in ("vref", "vbb", "vpk", "vk")) < 0.1 and \
                max(abs(d[k]) for k in ("vref", "vbb", "vpk", "vk")) < 1.0:
            small.append(label)
            continue
        print("| %s | %s | " % (label, sg) + " | ".join(
            ("%.1f" % d[k]) if k in ("vref", "vbb", "vpk", "vk") else ("%.2f" % d[k]) for k in cols) + " |")
    for g in ("hbt", "mos", "all"):
        sub = {n: d for n, d in rows.items() if g == "all" or n.startswith(g)}
        print("| rss %s | | " % {"hbt": "npn13G2", "mos": "MOS", "all": "all"}[g] + " | ".join(
            ("%.1f" % rss(sub, k)) if k in ("vref", "vbb", "vpk", "vk") else ("%.2f" % rss(sub, k))
            for k in cols) + " |")
    print()
    print("under 0.1 in every column (1 mV for the voltages): " + ", ".join(small))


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
    return 0


if __name__ == "__main__":
    sys.exit(dispatch(sys.argv[1:]))

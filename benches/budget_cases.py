#!/usr/bin/env python3
"""Copies of the five cell netlists for the DC-level budget runs (build/budget/cases/NAME/).

make budget runs them with signoff/budget.toml and benches/budget_table.py reads the results.

hbt cases: Nx=1.1 on one npn13G2 (area 10% high, 1 sigma of the kit's draw).
mos cases: a series source on one MOS gate, |Vth| up by A_VT/sqrt(W*L) (the device weaker).
family folders: mm_ok=0 on every instance but those of one family (hbt, mos, rc: rppd, rhigh
and cap_cmim).
check folder: mm_ok=0 on every instance but integ_inv's xqref.
"""
import math
import os
import re
import shutil

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["ptat_bias", "integ_inv", "integ_ni", "peak_det", "servo_ota"]
OUT = os.path.join(ROOT, "build", "budget", "cases")
SHORT = {"ptat_bias": "pb", "integ_inv": "inv", "integ_ni": "ni", "peak_det": "pk", "servo_ota": "sv"}

HBT = {
    "integ_inv": "xqref xq1 xqb xqx xqr1 xqrb xqc xqt xqs xq2 xqh",
    "integ_ni": "xqref xqx xqr1 xqrb xqc xqt xqs xqo xqh",
    "peak_det": "xqfi xqfib xqfq xqfqb xqr0 xqr",
    "ptat_bias": "xqin xqr",
}
MOS = {
    "integ_inv": "xmrd xmr1 xmi1 xmi2 xmsa xmsb xmba xmbb xmpa xmni xmpb xmnr xmpo xmn2 "
                 "xmnd xmno1 xmnk xmnb xmpd xmpk xmds xmdo xmrel xmqb",
    "integ_ni": "xmrd xmr1 xmsa xmsb xmba xmbb xmpb xmnr xmnd xmno1 xmnk xmnb xmpd xmpk xmrel",
    "peak_det": "xmpd1 xmpd2 xmpo1 xmpo2 xms xmbl",
    "servo_ota": "xm1 xm2 xmla xmlb xmta xmtb",
}
AVT = {"sg13_hv_nmos": 7.0e-3, "sg13_hv_pmos": 4.5e-3}


def val(s):
    m = re.fullmatch(r"([0-9.]+)u", s)
    return float(m[1])


def text(cell):
    return open(os.path.join(ROOT, "cells", cell + ".spice")).read().split("\n")


def write(name, lines_by_cell):
    d = os.path.join(OUT, name)
    os.makedirs(d, exist_ok=True)
    for cell in CELLS:
        lines = lines_by_cell.get(cell, text(cell))
        open(os.path.join(d, cell + ".spice"), "w").write("\n".join(lines))


def instance(line):
    w = line.split()
    return w[0] if w and not line.startswith(("*", ".", "+")) else None


def one_hbt(cell, inst):
    lines, hits = [], 0
    for line in text(cell):
        if instance(line) == inst:
            assert "npn13G2" in line and "Nx=1 " in line, line
            line, hits = line.replace("Nx=1 ", "Nx=1.1 "), hits + 1
        lines.append(line)
    assert hits == 1, (cell, inst)
    return lines


def one_mos(cell, inst):
    lines, hits, sig = [], 0, None
    for line in text(cell):
        if instance(line) == inst:
            w = line.split()
            model = w[5]
            wd = val(re.search(r"\bw=(\S+)", line)[1])
            ln = val(re.search(r"\bl=(\S+)", line)[1])
            sig = AVT[model] / math.sqrt(wd * ln)
            g = w[2]
            ng = "%s_vt_%s" % (g, inst)
            w[2] = ng
            lines.append(" ".join(w))
            # nmos gate sig under its node, pmos gate sig over it: |Vth| up in both
            dv = -sig if model == "sg13_hv_nmos" else sig
            lines.append("vvt_%s %s %s dc %.6g" % (inst, ng, g, dv))
            hits += 1
            continue
        lines.append(line)
    assert hits == 1, (cell, inst)
    return lines, sig


def family(keep):
    out = {}
    for cell in CELLS:
        lines = []
        for line in text(cell):
            inst = instance(line)
            if inst and inst[0].lower() == "x":
                kind = "hbt" if "npn13G2" in line else "mos" if "sg13_hv_" in line else "rc"
                if kind != keep and not (keep == (cell, inst)):
                    line += " mm_ok=0"
            lines.append(line)
        out[cell] = lines
    return out


def main():
    if os.path.isdir(OUT):
        shutil.rmtree(OUT)
    names = []
    for cell, insts in HBT.items():
        for inst in insts.split():
            n = "hbt_%s_%s" % (SHORT[cell], inst)
            write(n, {cell: one_hbt(cell, inst)})
            names.append((n, "1.1"))
    for cell, insts in MOS.items():
        for inst in insts.split():
            n = "mos_%s_%s" % (SHORT[cell], inst)
            lines, sig = one_mos(cell, inst)
            write(n, {cell: lines})
            names.append((n, "%.4g" % (sig * 1e3)))
    write("fam_hbt", family("hbt"))
    write("fam_mos", family("mos"))
    write("fam_rc", family("rc"))
    write("check_inv_xqref", family(("integ_inv", "xqref")))
    # a precharge switch 20 um wide in both integrators, on the nominal and two shares
    for base, cell, inst in (("stiff_nom", None, None), ("stiff_hbt_inv_xq1", "integ_inv", "xq1"),
                             ("stiff_hbt_ni_xqref", "integ_ni", "xqref")):
        by = {c: text(c) for c in ("integ_inv", "integ_ni")}
        if cell:
            by[cell] = one_hbt(cell, inst)
        for c in by:
            by[c] = [l.replace("sg13_hv_nmos w=1u l=0.5u", "sg13_hv_nmos w=20u l=0.5u")
                     if instance(l) == "xmpre" else l for l in by[c]]
        write(base, by)
    with open(os.path.join(OUT, "list.txt"), "w") as fh:
        for n, s in names:
            fh.write("%s %s\n" % (n, s))
    print(len(names), "single-device cases")


if __name__ == "__main__":
    main()

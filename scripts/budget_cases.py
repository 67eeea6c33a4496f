#!/usr/bin/env python3
"""Copies of the six cell netlists for the DC-level budget runs (build/budget/cases/NAME/).

make budget runs them with design/budget.toml and scripts/budget_table.py reads the results.

hbt cases: Nx=1.1 on one npn13G2 (area 10% high, 1 sigma of the kit's draw).
mos cases: a series source on one MOS gate, |Vth| up by A_VT/sqrt(W*L) (the device weaker).
centre's two loops are one subcircuit (centre_gm) placed twice: a case on one loop's device
moves it in a renamed copy of the subcircuit that only that loop's instance takes (cti: xci,
I's loop; ctq: xcq, Q's loop).
family folders: mm_ok=0 on every kit device but those of one family (hbt, mos, rc: rppd, rhigh
and cap_cmim).
check folder: mm_ok=0 on every kit device but integ_inv's xqc.
"""
import math
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["ptat_bias", "integ_inv", "integ_ni", "peak_det", "servo_ota", "centre"]
OUT = os.path.join(ROOT, "build", "budget", "cases")
SHORT = {"ptat_bias": "pb", "integ_inv": "inv", "integ_ni": "ni", "peak_det": "pk",
         "servo_ota": "sv", "centre": "ct"}
# centre_gm's devices, by loop: the instance in centre that takes the moved copy
LOOP = {"cti": "xci", "ctq": "xcq"}
GM = "centre_gm"

HBT = {
    "integ_inv": "xq1 xqb xqx xqr1 xqrb xqc xqt xqs xq2 xqh",
    "integ_ni": "xqx xqr1 xqrb xqc xqt xqs xqo xqh",
    "peak_det": "xqfi xqfib xqfq xqfqb xqr xqvb",
    # xqr sinks iref into the I_DC line's P diode, so it sets nref and every window with it
    "ptat_bias": "xqin xqr",
    "centre": "xqbr",
}
MOS = {
    # q2's source and sink, xmds and the damping mirror's output are series stacks: each
    # device of a stack is its own case
    "integ_inv": "xmref xmrd xmr1 xmi1 xmi2 xmsa xmsb xmba xmbb xmpa xmni xmpb xmnr xmpoa xmpob "
                 "xmn2s1 xmn2s2 xmn2s3 xmn2s4 xmnd xmno1 xmnk xmnb xmpd xmpk xmdsa xmdsb xmdoa "
                 "xmdob xmrel xmqb",
    "integ_ni": "xmref xmrd xmr1 xmsa xmsb xmba xmbb xmpb xmnr xmnd xmno1 xmnk xmnb xmpd xmpk "
                "xmrel",
    "peak_det": "xmr0 xmpd1 xmpd2 xmpo1 xmpo2 xms xmbl",
    "servo_ota": "xm1 xm2 xmla xmlb xmta xmtb",
    "ptat_bias": "xmpr xmpn xmnf",
    # base-current replica of qt, shared by both trims
    "centre": "xmrn xmrp xmrq xmbf xmbd xmbi xmbq",
}
# each loop's own devices in centre_gm
GM_MOS = "xma xmb xmta xmtb xmla xmlb xmoa xmob xmpm xmpo"
AVT = {"sg13_hv_nmos": 7.0e-3, "sg13_hv_pmos": 4.5e-3}
RC = ("rppd", "rhigh", "cap_cmim")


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


def kind(line):
    """hbt, mos or rc for a kit device's line; None for anything else (a subcircuit's call)."""
    if instance(line) is None:
        return None
    w = line.split()
    if "npn13G2" in w:
        return "hbt"
    if any(x.startswith("sg13_hv_") for x in w):
        return "mos"
    if any(x in RC for x in w):
        return "rc"
    return None


def subckt(lines, name):
    """First and last line index of .subckt name ... .ends."""
    a = next(k for k, l in enumerate(lines) if l.split()[:2] == [".subckt", name])
    b = next(k for k, l in enumerate(lines) if k > a and l.split()[:1] == [".ends"])
    return a, b


def one_hbt(lines, inst):
    out, hits = [], 0
    for line in lines:
        if instance(line) == inst:
            assert kind(line) == "hbt" and "Nx=1 " in line, line
            line, hits = line.replace("Nx=1 ", "Nx=1.1 "), hits + 1
        out.append(line)
    assert hits == 1, inst
    return out


def one_mos(lines, inst):
    out, hits, sig = [], 0, None
    for line in lines:
        if instance(line) == inst:
            w = line.split()
            model = w[5]
            assert model in AVT, line
            wd = val(re.search(r"\bw=(\S+)", line)[1])
            ln = val(re.search(r"\bl=(\S+)", line)[1])
            sig = AVT[model] / math.sqrt(wd * ln)
            g = w[2]
            ng = "%s_vt_%s" % (g, inst)
            w[2] = ng
            out.append(" ".join(w))
            # nmos gate sig under its node, pmos gate sig over it: |Vth| up in both
            dv = -sig if model == "sg13_hv_nmos" else sig
            out.append("vvt_%s %s %s dc %.6g" % (inst, ng, g, dv))
            hits += 1
            continue
        out.append(line)
    assert hits == 1, inst
    return out, sig


def in_cell(cell, inst):
    """The cell's lines with inst moved outside any subcircuit but the cell's own."""
    lines = text(cell)
    if cell == "centre":
        a, b = subckt(lines, GM)
        head, gm = lines[:a], lines[a:]
        moved, sig = (one_hbt(head, inst), None) if inst in HBT["centre"].split() \
            else one_mos(head, inst)
        return moved + gm, sig
    if inst in HBT.get(cell, "").split():
        return one_hbt(lines, inst), None
    return one_mos(lines, inst)


def in_loop(loop, inst):
    """centre with one loop's inst moved in a copy of centre_gm that only that loop calls."""
    lines = text("centre")
    a, b = subckt(lines, GM)
    copy, sig = one_mos(lines[a:b + 1], inst)
    new = GM + "_mv"
    copy[0] = copy[0].replace(".subckt " + GM, ".subckt " + new, 1)
    copy[-1] = ".ends " + new
    out, hits = [], 0
    for line in lines:
        w = line.split()
        if instance(line) == LOOP[loop]:
            assert w[-1] == GM, line
            line, hits = " ".join(w[:-1] + [new]), hits + 1
        out.append(line)
    assert hits == 1, loop
    return out + [""] + copy, sig


def family(keep):
    out = {}
    for cell in CELLS:
        lines = []
        for line in text(cell):
            inst, k = instance(line), kind(line)
            if inst and inst[0].lower() == "x" and k is not None:
                if k != keep and not (keep == (cell, inst)):
                    line += " mm_ok=0"
            lines.append(line)
        out[cell] = lines
    return out


def cases():
    """(name, cell, inst, loop) for every single-device case, in the order of the tables."""
    out = []
    for cell, insts in HBT.items():
        for inst in insts.split():
            out.append(("hbt_%s_%s" % (SHORT[cell], inst), cell, inst, None))
    for cell, insts in MOS.items():
        for inst in insts.split():
            out.append(("mos_%s_%s" % (SHORT[cell], inst), cell, inst, None))
    for loop in LOOP:
        for inst in GM_MOS.split():
            out.append(("mos_%s_%s" % (loop, inst), "centre", inst, loop))
    return out


def main():
    if os.path.isdir(OUT):
        shutil.rmtree(OUT)
    names = []
    for n, cell, inst, loop in cases():
        lines, sig = in_loop(loop, inst) if loop else in_cell(cell, inst)
        write(n, {cell: lines})
        names.append((n, "1.1" if sig is None else "%.4g" % (sig * 1e3)))
    write("fam_hbt", family("hbt"))
    write("fam_mos", family("mos"))
    write("fam_rc", family("rc"))
    write("check_inv_xqc", family(("integ_inv", "xqc")))
    with open(os.path.join(OUT, "list.txt"), "w") as fh:
        for n, s in names:
            fh.write("%s %s\n" % (n, s))
    print(len(names), "single-device cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())

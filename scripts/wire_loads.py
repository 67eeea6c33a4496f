#!/usr/bin/env python3
"""Writes the estimated wire loads of the schematic blocks ptat_bias, peak_det, servo_ota, centre
and band_sel.

Each net of a block other than vdd and vss gets one capacitor to vss of BASE_FF plus
PER_TERMINAL_FF for every device terminal on it inside the block. The two figures are a fit over
the 133 signal nets of the extracted integ_ni and integ_inv (design notes, wire loads). A joint
between two units of a resistor string, drawn as a short strap, gets BASE_FF alone. The lines
stand at the end of each subcircuit, after the marker comment, and this script rewrites them;
run it again whenever a block gains or loses a device (make wire-loads). With --check it writes
nothing and exits 1 if a block's lines are not what it would write.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("ptat_bias", "peak_det", "servo_ota", "centre", "centre_gm", "band_sel")
# a subcircuit that lives in another block's file
FILES = {"centre_gm": "centre"}
BASE_FF = 3.0
PER_TERMINAL_FF = 3.0
SUPPLIES = ("vdd", "vss")
MARKER = "* wire loads: %g fF a net and %g fF a device terminal, written by scripts/wire_loads.py" \
    % (BASE_FF, PER_TERMINAL_FF)


RESISTORS = ("rppd", "rhigh", "rsil")


def terminal_counts(lines):
    """net -> (device terminals on it, resistor ends among them), from a subcircuit's
    instance lines."""
    counts = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0].lower().startswith("cw_"):
            continue
        if not words[0].lower().startswith("x"):
            raise ValueError("unexpected element %r: the blocks hold kit devices only" % words[0])
        pins = [w for w in words[1:] if "=" not in w]
        nets, model = pins[:-1], pins[-1].lower() if pins else ""
        if not nets:
            raise ValueError("instance %s has no nets" % words[0])
        for k, net in enumerate(nets):
            n, r = counts.get(net, (0, 0))
            counts[net] = (n + 1, r + (model in RESISTORS and k < 2))
    return counts


def wire_lines(counts):
    out = [MARKER]
    for net in sorted(counts):
        if net in SUPPLIES:
            continue
        n, r = counts[net]
        c = BASE_FF if (n == 2 and r == 2) else BASE_FF + PER_TERMINAL_FF * n
        out.append("cw_%s %s vss %gf" % (net, net, c))
    return out


def rewrite(text, cell):
    """The cell file's text with its wire-load lines as this script writes them."""
    lines = text.split("\n")
    start = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt %s " % cell)]
    end = [i for i, l in enumerate(lines) if l.lower().strip() == ".ends %s" % cell]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ValueError("cells/%s.spice: no single .subckt %s ... .ends %s" % (cell, cell, cell))
    body = lines[start[0] + 1:end[0]]
    for i, l in enumerate(body):
        if l.startswith("* wire loads:"):
            body = body[:i]
            break
    while body and not body[-1].strip():
        body.pop()
    joined = []
    for l in body:
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:]
        else:
            joined.append(l)
    new = body + [""] + wire_lines(terminal_counts(joined)) + [""]
    return "\n".join(lines[:start[0] + 1] + new + lines[end[0]:])


def main(argv):
    check = "--check" in argv
    stale = []
    for cell in CELLS:
        path = os.path.join(ROOT, "cells", FILES.get(cell, cell) + ".spice")
        with open(path) as f:
            text = f.read()
        new = rewrite(text, cell)
        if new != text:
            stale.append(cell)
            if not check:
                with open(path, "w") as f:
                    f.write(new)
    if check and stale:
        print("wire_loads.py: stale wire loads in %s" % ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Generated files are what their generators write now."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_vce_deck_is_current(tmp_path):
    for name in ("vce.sp", "vce_npn.txt"):
        with open(os.path.join(ROOT, "benches", name)) as f:
            before = f.read()
        subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_npn_probe.py")],
                       check=True)
        with open(os.path.join(ROOT, "benches", name)) as f:
            after = f.read()
        assert before == after, "benches/%s is stale: run make vce-deck" % name


def test_wire_loads_are_current():
    got = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wire_loads.py"),
                          "--check"], capture_output=True, text=True)
    assert got.returncode == 0, got.stderr + " (run make wire-loads)"


def test_wire_loads_count_terminals():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import wire_loads
    lines = ["xm1 a g vss vss sg13_hv_nmos w=1u l=1u",
             "xm2 a g b vdd sg13_hv_pmos w=1u l=1u",
             "xr1 b j vss rppd w=0.5u l=19u b=0",
             "xr2 j c vss rppd w=0.5u l=19u b=0",
             "xc1 c vss cap_cmim w=5u l=5u"]
    loads = {w[1]: w[3] for w in (l.split() for l in
             wire_loads.wire_lines(wire_loads.terminal_counts(lines))[1:])}
    # a: two drains; g: two gates; b: a source and a resistor end; j: a resistor joint
    assert loads == {"a": "9f", "g": "9f", "b": "9f", "j": "3f", "c": "9f"}


def test_wire_loads_refuse_unknown_elements():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import wire_loads
    import pytest
    with pytest.raises(ValueError):
        wire_loads.terminal_counts(["r1 a b 1k"])
    with pytest.raises(ValueError):
        wire_loads.rewrite("* no subcircuit here\n", "peak_det")


def test_wire_loads_cover_schematic_blocks():
    # every block that the macro takes from its schematic carries wire loads
    import tomllib
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import wire_loads
    with open(os.path.join(ROOT, "signoff", "evlogq.toml"), "rb") as f:
        conf = tomllib.load(f)
    drawn = {c["name"] for c in conf.get("cell", []) if "layout" in c}
    schematic = set(conf["library"]["cells"]) - drawn
    assert schematic and schematic <= set(wire_loads.CELLS), schematic - set(wire_loads.CELLS)


def test_wire_loads_servo_ota():
    # the Rz string's nine joints a strap each; m and out with their terminals
    text = open(os.path.join(ROOT, "cells", "servo_ota.spice")).read()
    loads = dict(l.split()[1::2] for l in text.splitlines() if l.startswith("cw_"))
    assert all(loads["z%d" % k] == "3f" for k in range(1, 10))
    assert "z10" not in loads
    # m: Rz's end, Cc, cz, the preset switch and the second band's two transmission gates (four
    # devices); out: Rz, cz, cz's bank, m6 and its second-band unit, m7, two clamps
    assert loads["m"] == "27f" and loads["out"] == "27f"

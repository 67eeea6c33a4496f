"""Tests of scripts/spreads.py on sample folders whose table is known (tests/cases/spreads.json):
two seeds with every figure, one with a failed window's DC figures and one with no post.log."""
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "spreads.json")))


def write_seeds(folder, seeds):
    for k, s in enumerate(seeds, 1):
        d = folder / "spec" / "osc" / ("tt_sample_%d" % k)
        d.mkdir(parents=True)
        if s is None:
            continue
        if isinstance(s, str):
            (d / "post.log").write_text(s)
            continue
        text = "".join("%s = %g\n" % (k, v) for k, v in s.items() if not k.startswith("_"))
        (d / "post.log").write_text(text)


def spreads(folder, n):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spreads.py"),
                           str(folder), str(n)], capture_output=True, text=True)


def test_known_rows(tmp_path):
    write_seeds(tmp_path, CASES["seeds"])
    p = spreads(tmp_path, len(CASES["seeds"]))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    for label, want in CASES["rows"].items():
        got = [x for x in lines if x.startswith("| %s |" % label)]
        assert got == [want], label
    assert CASES["demodulator"] in p.stdout


def test_garbled_figure_fails(tmp_path):
    write_seeds(tmp_path, [CASES["garbled_post"]])
    p = spreads(tmp_path, 1)
    assert p.returncode == 1 and "abc" in p.stderr


def test_no_seed_fails(tmp_path):
    write_seeds(tmp_path, [None, None])
    p = spreads(tmp_path, 2)
    assert p.returncode == 1 and "no seed" in p.stderr

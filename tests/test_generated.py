"""Generated files are what their generators write now."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_vce_deck_is_current(tmp_path):
    for name in ("vce.sp", "vce_npn.txt"):
        with open(os.path.join(ROOT, "benches", name)) as f:
            before = f.read()
        subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_npn_probe.py")],
                       check=True)
        with open(os.path.join(ROOT, "benches", name)) as f:
            after = f.read()
        assert before == after, "benches/%s is stale: run make vce-deck" % name

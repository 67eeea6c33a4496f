"""The DC-level budget's post script checks itself on synthetic waveforms (benches/budget.py)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_budget_post_selftest():
    got = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "budget.py"), "--test"],
                         capture_output=True, text=True)
    assert got.returncode == 0, got.stdout + got.stderr

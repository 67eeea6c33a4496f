"""Tests of scripts/seeds_table.py on sample folders whose rows are known (tests/cases/seeds_table.json):
a settled seed, a drifting one and a stopped one in both orders, and inputs that must fail."""
import json
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "seeds_table.json")))


def write_seed(folder, k, seed):
    d = folder / "spec" / "osc" / ("tt_sample_%d" % k)
    d.mkdir(parents=True)
    if "post" in seed:
        (d / "post.log").write_text(seed["post"])
        t_end = CASES["t_end_us"] * 1e-6
        t = np.linspace(0, t_end, 3501)
        vk = seed["vk0"] + seed["slope_mv_us"] * 1e3 * (t - t_end)
        cols = []
        for j in range(9):
            cols += [t, vk if j == 3 else np.zeros_like(t)]
        np.savetxt(d / "osc.txt", np.column_stack(cols))
    if "run_log" in seed:
        (d / "run.log").write_text(seed["run_log"])
    return d


def table(folder, n):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "seeds_table.py"),
                           str(folder), str(n)], capture_output=True, text=True)


def test_known_rows_in_both_orders(tmp_path):
    seeds = CASES["seeds"]
    for name, order in (("fwd", seeds), ("rev", seeds[::-1])):
        folder = tmp_path / name
        for k, s in enumerate(order, 1):
            write_seed(folder, k, s)
        p = table(folder, len(order))
        assert p.returncode == 0, p.stderr
        rows = p.stdout.splitlines()[2:]
        for k, (r, s) in enumerate(zip(rows, order), 1):
            want = s["row"].split(" | ", 1)[1]
            assert r == "| %d | %s" % (k, want)


def test_vk_mean_is_the_last_1p5_us():
    # a ramp's mean over its last 1.5 us sits 0.75 us back: 4 mV/us puts it 3 mV under its end
    s = CASES["seeds"][1]
    assert s["row"].endswith("| 0.867 | 4.0 |") and abs(s["vk0"] - 0.870) < 1e-12


def test_garbled_figure_fails(tmp_path):
    write_seed(tmp_path, 1, dict(CASES["seeds"][0], post=CASES["garbled_post"]))
    p = table(tmp_path, 1)
    assert p.returncode == 1 and "abc" in p.stderr


def test_missing_figure_fails(tmp_path):
    write_seed(tmp_path, 1, dict(CASES["seeds"][0], post=CASES["short_post"]))
    p = table(tmp_path, 1)
    assert p.returncode == 1 and "mean_i_ua" in p.stderr


def test_missing_waveform_fails(tmp_path):
    d = write_seed(tmp_path, 1, CASES["seeds"][0])
    (d / "osc.txt").unlink()
    assert table(tmp_path, 1).returncode == 1


def test_stop_without_reason_fails(tmp_path):
    write_seed(tmp_path, 1, {"run_log": CASES["silent_run_log"]})
    p = table(tmp_path, 1)
    assert p.returncode == 1 and "no reason" in p.stderr


def test_missing_seed_folder_fails(tmp_path):
    write_seed(tmp_path, 1, CASES["seeds"][0])
    assert table(tmp_path, 2).returncode == 1

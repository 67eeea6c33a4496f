"""The DC-level budget's scripts: the post script on synthetic waveforms (scripts/budget.py), the
case copies (scripts/budget_cases.py) on the cells as they stand, and the share table
(scripts/budget_table.py) on figures with a known answer."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import budget_cases  # noqa: E402
import budget_table  # noqa: E402


def test_budget_post_selftest():
    got = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "budget.py"), "--test"],
                         capture_output=True, text=True)
    assert got.returncode == 0, got.stdout + got.stderr


def follows(lines, inst):
    k = next(k for k, l in enumerate(lines) if budget_cases.instance(l) == inst)
    return lines[k], lines[k + 1]


def test_mos_case_sigma_and_sign():
    # 2/0.5 N: 7 mV*um / 1 um = 7 mV, gate under its node; 4/0.5 P: 4.5/sqrt(2) mV, over it
    lines, sig = budget_cases.in_cell("integ_inv", "xmnk")
    assert sig == pytest.approx(7.0e-3)
    dev, src = follows(lines, "xmnk")
    assert dev.split()[2] == "ng_vt_xmnk"
    assert src.split() == ["vvt_xmnk", "ng_vt_xmnk", "ng", "dc", "-0.007"]
    lines, sig = budget_cases.in_cell("integ_ni", "xmpk")
    assert sig == pytest.approx(4.5e-3 / 2 ** 0.5)
    assert float(follows(lines, "xmpk")[1].split()[-1]) == pytest.approx(+sig)


def test_hbt_case_and_missing_device():
    lines, sig = budget_cases.in_cell("ptat_bias", "xqr")
    assert sig is None
    assert "Nx=1.1 " in follows(lines, "xqr")[0]
    assert sum("Nx=1.1 " in l for l in lines) == 1
    # a device the cell no longer holds (the removed Q units on iref) must not pass
    with pytest.raises(AssertionError):
        budget_cases.in_cell("integ_inv", "xqref")
    with pytest.raises(AssertionError):
        budget_cases.in_cell("peak_det", "xqr0")


def test_loop_case_moves_one_loop_only():
    # Q's loop: xcq calls the moved copy, xci the cell's own centre_gm, untouched
    for loop, moved, kept in (("ctq", "xcq", "xci"), ("cti", "xci", "xcq")):
        lines, sig = budget_cases.in_loop(loop, "xma")
        assert sig == pytest.approx(4.5e-3 / 2)
        calls = {l.split()[0]: l.split()[-1] for l in lines if budget_cases.instance(l) in
                 ("xci", "xcq")}
        assert calls == {moved: "centre_gm_mv", kept: "centre_gm"}
        a, b = budget_cases.subckt(lines, "centre_gm")
        c, d = budget_cases.subckt(lines, "centre_gm_mv")
        assert not any("vvt_" in l for l in lines[a:b + 1])
        assert sum(l.startswith("vvt_xma ") for l in lines[c:d + 1]) == 1


def test_family_leaves_subcircuit_calls_alone():
    fam = budget_cases.family("hbt")
    for cell, lines in fam.items():
        for l in lines:
            k = budget_cases.kind(l)
            if budget_cases.instance(l) in ("xci", "xcq"):
                assert "mm_ok" not in l
            elif k == "hbt":
                assert "mm_ok" not in l, l
            elif k is not None:
                assert l.endswith(" mm_ok=0"), l


def post(d, name, figs):
    p = os.path.join(d, "runs", name, "spec", "budget", "tt")
    os.makedirs(p, exist_ok=True)
    with open(os.path.join(p, "post.log"), "w") as fh:
        for k, v in figs.items():
            fh.write("%s = %s\n" % (k, v))


def nominal():
    f = {k: 1.0 for k in budget_table.NEEDED}
    f.update(cen_i_pct=0.5, cen_q_pct=0.5, idc_inv_ua=10.0, idc_ni_ua=10.0, trim_i=0.0,
             trim_q=0.0, s_trough_i_ua=4.5, s_trough_q_ua=4.5, s_head_i_ua=4.5, s_head_q_ua=4.5)
    return f


def test_table_shares_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(budget_table, "B", str(tmp_path))
    monkeypatch.setattr(budget_table, "MISSING", [])
    n = nominal()
    post(tmp_path, "nom", n)
    a = dict(n, cen_i_pct=1.0, cen_q_pct=-2.0, idc_inv_ua=10.1, trim_q=0.05)
    b = dict(n, cen_i_pct=-2.0, cen_q_pct=1.0, idc_ni_ua=10.1, trim_i=0.05)
    post(tmp_path, "mos_inv_xmnk", a)
    post(tmp_path, "mos_ni_xmnk", b)
    # the x8 output: one run that stands for eight draws
    post(tmp_path, "mos_inv_xmno1", dict(n, s_trough_i_ua=4.6))
    os.makedirs(tmp_path / "cases")
    (tmp_path / "cases" / "list.txt").write_text("mos_inv_xmnk 7\nmos_ni_xmnk 7\nmos_inv_xmno1 7\n")
    nom, rows = budget_table.load()
    x, y = rows["mos_inv_xmnk"], rows["mos_ni_xmnk"]
    assert (x["cen_i"], x["cen_q"], y["cen_i"], y["cen_q"]) == pytest.approx((0.5, -2.5, -2.5, 0.5))
    # 0.1 uA on one cell's I_DC is 2% of I_DC on its window, none on the other's
    assert (x["win_i"], x["win_q"], y["win_i"], y["win_q"]) == pytest.approx((2.0, 0, 0, 2.0))
    assert (x["trim_q"], y["trim_i"]) == pytest.approx((5.0, 5.0))
    # the same trough on a cell whose own I_DC is 1% high is 0.45 points lower in its terms
    assert (x["rtrough_i"], x["rtrough_q"], y["rtrough_i"], y["rtrough_q"]) == \
        pytest.approx((4.5 / 10.1 * 100 - 45, 0, 0, 4.5 / 10.1 * 100 - 45))
    assert (x["trough_i"], y["trough_q"]) == pytest.approx((0, 0))
    assert budget_table.rss(rows, "trough_i") == pytest.approx(8 ** 0.5)
    assert budget_table.group("mos_inv_xmnk") == "det copies"
    assert budget_table.group("mos_ctq_xma") == "centre"
    assert budget_table.group("hbt_ct_xqbr") == "centre"
    assert budget_table.group("hbt_pb_xqr") == "I_DC line"
    assert budget_table.group("hbt_inv_xqc") == "HBT, loops"
    # four times the area halves a det copy's share and leaves the x8 output's
    r = budget_table.resize(rows, ["det copies"], 4)
    assert r["mos_inv_xmnk"]["cen_q"] == pytest.approx(-1.25)
    assert r["mos_inv_xmno1"]["trough_i"] == pytest.approx(1.0)
    assert budget_table.allowed(nom)["trough_i"] == pytest.approx(6.25)
    assert budget_table.allowed(nom)["rtrough_q"] == pytest.approx(6.25)
    assert budget_table.MISSING == []


def test_table_garbled_and_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(budget_table, "B", str(tmp_path))
    monkeypatch.setattr(budget_table, "MISSING", [])
    os.makedirs(tmp_path / "cases")
    (tmp_path / "cases" / "list.txt").write_text("mos_inv_xmnk 7\nmos_ni_xmnk 7\n")
    with pytest.raises(SystemExit):
        budget_table.load()
    post(tmp_path, "nom", nominal())
    post(tmp_path, "mos_inv_xmnk", dict(nominal(), cen_i_pct="nan?"))
    short = nominal()
    del short["trim_q"]
    post(tmp_path, "mos_ni_xmnk", short)
    assert budget_table.read_figs(
        os.path.join(tmp_path, "runs", "mos_inv_xmnk", "spec", "budget", "tt", "post.log")) is None
    assert budget_table.dispatch(["md"]) == 1
    assert budget_table.MISSING == ["mos_inv_xmnk", "mos_ni_xmnk"]

"""Tests of meas/lvstress.py: device list from a listing, and the maxima in ngspice."""
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import lvstress as ls  # noqa: E402

MODEL = "psp103va type=+1 level=103.60 tr=27.0"


def listing(devices):
    """A `listing e` text: title, a model line, then one line per device."""
    lines = ["\ttest", "", "     1 : test",
             f"   181 : .model x1.xm1:sg13g2_lv_nmos_psp {MODEL}"]
    lines += [f"   212 : {d}" for d in devices]
    lines.append("   590 : .end")
    return "\n".join(lines) + "\n"


LV = "n.xdut.{0}.nsg13_lv_nmos {1} xdut.{0}:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07"
HV = "n.xdut.{0}.nsg13_hv_nmos {1} xdut.{0}:sg13g2_hv_nmos_psp w= 1e-06 l= 4.5e-07"
HBT = "q.xdut.{0}.qnpn13g2 {1} xdut.{0}.s1 xdut.{0}.t xdut.{0}:npn13g2_nx_vbic dtemp= 0 m=1"


def test_devices_pairs_and_prefix():
    text = listing([
        LV.format("xm1", "a b 0 0"),          # pairs a/b, a/0, b/0
        LV.format("xm2", "a c b 0"),          # adds a/c, b/c, c/0
        HV.format("xm3", "a d 0 0"),          # hv: not counted
        HBT.format("xq1", "c a b"),           # c-e = c/b
        "n.xbench.nsg13_lv_pmos z a vdd vdd xbench:sg13g2_lv_pmos_psp w= 1e-06",
    ])
    devs = ls.select(ls.parse_listing(text), "xdut")
    assert [d[0] for d in devs] == ["lv", "lv", "hbt"]
    assert ls.lv_pairs(devs) == [("0", "a"), ("0", "b"), ("0", "c"),
                                 ("a", "b"), ("a", "c"), ("b", "c")]
    assert ls.hbt_ce(devs) == [("c", "b")]
    # without a prefix the bench's own device counts too
    assert len(ls.lv_pairs(ls.parse_listing(text))) == 6 + 3


def test_missing_and_garbled_listing_fail(tmp_path):
    with pytest.raises(ls.StressError):
        ls.main([str(tmp_path / "none.lst"), "--lv", "lv_max_v"])
    bad = tmp_path / "bad.lst"
    bad.write_text("garbage\nnot a listing\n")
    with pytest.raises(ls.StressError):
        ls.main([str(bad), "--lv", "lv_max_v"])
    with pytest.raises(ls.StressError):
        ls.parse_figure("lv_max_v:4e-9:1e-9")


DECK = """lvstress test
Va a 0 pwl(0 {va0} 1n {va0} 1.1n {va1} 2n {va1})
Vb b 0 {vb}
Vc c 0 pwl(0 {vc0} 1n {vc0} 1.1n {vc1} 2n {vc1})
.tran 10p 2n
.control
source lvstress_run.ctl
source lvstress_max.ctl
.endc
.end
"""


def run_ngspice(tmp_path, devices, figures_lv, figures_hbt, **levels):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on the path")
    lst = tmp_path / "x.lst"
    lst.write_text(listing(devices))
    args = [str(lst), "--under", "xdut"]
    args += sum((["--lv", f] for f in figures_lv), [])
    args += sum((["--hbt", f] for f in figures_hbt), [])
    ls.main(args)
    (tmp_path / "t.sp").write_text(DECK.format(**levels))
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60).stdout
    vals = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith(" "):
            name, _, val = line.partition(" = ")
            try:
                vals[name.strip()] = float(val)
            except ValueError:
                pass
    return vals


@pytest.mark.parametrize("order", [0, 1])
def test_largest_pair_in_both_orders(tmp_path, order):
    # a-c is the worst pair (1.5 V, from 1.1 ns); b-0 is 0.4 V; the device order is swapped
    devs = [LV.format("xm1", "a c c c"), LV.format("xm2", "b 0 0 0")]
    if order:
        devs.reverse()
    v = run_ngspice(tmp_path, devs, ["lv_max_v", "lv_early_v:0:1e-9"], [],
                    va0=0.2, va1=1.0, vb=0.4, vc0=0.1, vc1=-0.5)
    assert v["lv_max_v"] == pytest.approx(1.5, abs=1e-6)
    # before 1 ns: a-c is 0.1 V, so b-0 (0.4 V) is the worst
    assert v["lv_early_v"] == pytest.approx(0.4, abs=1e-6)


def test_hbt_vce_is_signed(tmp_path):
    # collector a, emitter c: a - c reaches 1.5 V; the reversed device would read -0.1 V
    v = run_ngspice(tmp_path, [HBT.format("xq1", "a b c"), LV.format("xm1", "b 0 0 0")],
                    [], ["vce_max_v"], va0=0.2, va1=1.0, vb=0.4, vc0=0.1, vc1=-0.5)
    assert v["vce_max_v"] == pytest.approx(1.5, abs=1e-6)
    v = run_ngspice(tmp_path, [HBT.format("xq1", "c b a"), LV.format("xm1", "b 0 0 0")],
                    [], ["vce_max_v"], va0=0.2, va1=1.0, vb=0.4, vc0=0.1, vc1=-0.5)
    assert v["vce_max_v"] == pytest.approx(-0.1, abs=1e-6)


def test_channel_pairs_leave_the_bulk_out():
    text = listing([
        LV.format("xm1", "a b 0 0"),          # d a, g b, s and bulk 0: channel pairs a/b, a/0, b/0
        LV.format("xm2", "a c b z"),          # bulk z on its own: a/c, a/b, b/c only
    ])
    devs = ls.select(ls.parse_listing(text), "xdut")
    assert ls.lv_pairs(devs, 3) == [("0", "a"), ("0", "b"), ("a", "b"), ("a", "c"), ("b", "c")]
    assert ("a", "z") in ls.lv_pairs(devs) and ("a", "z") not in ls.lv_pairs(devs, 3)

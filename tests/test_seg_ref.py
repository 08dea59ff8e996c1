"""Short tests of the seg_ref bench's measurement code (meas/seg_ref_bench.py) on known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import seg_ref_bench as sr  # noqa: E402
import kfmeas as km  # noqa: E402

F = np.logspace(1, 10, 181)


def injections(f, gm, go, gl, cl):
    """Tian's four readings on an amplifier node x that draws gm * v(y) and has go to ground,
    probed against a load y of gl and cl to ground, worked out by hand. The loop gain is
    gm / (go + yl)."""
    yl = gl + 2j * math.pi * np.asarray(f) * cl
    vy = -go / (go + gm + yl)          # 1 V between x and y
    vxv, ivv = 1 + vy, yl * vy
    vxi = 1 / (go + gm + yl)           # 1 A into x
    ivi = yl * vxi
    return (vxv, ivv, vxi, ivi), gm / (go + yl)


def test_tian_gives_the_loop_gain_of_a_known_loop():
    readings, t_ref = injections(F, 1e-3, 2e-5, 1e-6, 1e-12)
    t = sr.tian(*readings)
    assert np.allclose(t, t_ref, rtol=1e-9)
    fig = sr.margins(F, t)
    # one pole at (go + gl) / (2 pi cl), unity gain near gm / (2 pi cl)
    assert fig["t0"] == pytest.approx(1e-3 / 2.1e-5, rel=1e-3)
    assert fig["fc"] == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=0.02)
    pm = 180 - math.degrees(math.atan(2 * math.pi * fig["fc"] * 1e-12 / 2.1e-5))
    assert fig["pm"] == pytest.approx(pm, abs=0.1)


def test_tian_not_fooled_by_exchanged_injections():
    (vxv, ivv, vxi, ivi), t_ref = injections(F, 1e-3, 2e-5, 1e-6, 1e-12)
    t = sr.tian(vxi, ivi, vxv, ivv)
    assert not np.allclose(t, t_ref, rtol=1e-2)


def test_supply_slope_of_a_straight_line():
    vdd = np.arange(1.08, 1.3201, 0.01)
    lt = 0.8 + 0.016 * (vdd - 1.2)
    assert sr.supply_slope_pct(vdd, lt, 1.2) == pytest.approx(2.0, rel=1e-6)


def test_supply_slope_takes_the_steepest_step_wherever_it_is():
    vdd = np.array([1.08, 1.10, 1.20, 1.32])
    for lt in (np.array([0.78, 0.79, 0.791, 0.792]), np.array([0.78, 0.781, 0.782, 0.794])):
        steps = np.abs(np.diff(lt) / np.diff(vdd))
        ref = np.interp(1.2, vdd, lt)
        assert sr.supply_slope_pct(vdd, lt, 1.2) == pytest.approx(steps.max() / ref * 100)


def test_supply_slope_refuses_a_bad_sweep():
    with pytest.raises(km.MeasError):
        sr.supply_slope_pct([1.2, 1.1, 1.3], [0.8, 0.8, 0.8], 1.2)
    with pytest.raises(km.MeasError):
        sr.supply_slope_pct([1.08, 1.2, 1.32], [0.8, 0.8, 0.8], 1.4)
    with pytest.raises(km.MeasError):
        sr.supply_slope_pct([1.08, 1.2], [0.8, 0.8], 1.2)


def test_start_error_takes_the_worst_ramp_in_either_order():
    assert sr.start_error_pct([0.79, 0.1], 0.79) == pytest.approx(87.34, abs=0.01)
    assert sr.start_error_pct([0.1, 0.79], 0.79) == pytest.approx(87.34, abs=0.01)
    assert sr.start_error_pct([0.7905, 0.7897], 0.79) == pytest.approx(0.0633, abs=1e-3)
    with pytest.raises(km.MeasError):
        sr.start_error_pct([0.79], 0.0)


NETLIST = """* cells
.subckt kf_bias a b
R1 a b 1k
.ends kf_bias
.subckt kf_seg vtune vg1 vg2 vg3 iseg vdd vss
XMoa rg ra ot vss sg13_lv_nmos w=16u l=4u ng=4
XMok rg od vdd vdd sg13_lv_pmos w=18u l=2u ng=2
XMra ra rg vdd vdd sg13_lv_pmos w=72u l=1u ng=4
Cw0 rg vss 1e-15
.ends kf_seg
"""


def test_probe_splits_rg_at_the_amplifier_only():
    lines = sr.probed(NETLIST).split("\n")
    assert "XMoa rg_amp ra ot vss sg13_lv_nmos w=16u l=4u ng=4" in lines
    assert "XMok rg_amp od vdd vdd sg13_lv_pmos w=18u l=2u ng=2" in lines
    assert "XMra ra rg vdd vdd sg13_lv_pmos w=72u l=1u ng=4" in lines
    assert "Cw0 rg vss 1e-15" in lines
    end = lines.index(".ends kf_seg")
    assert lines[end - 2:end] == ["Vloop rg_amp rg dc 0 ac 0", "Iloop 0 rg_amp dc 0 ac 0"]
    assert "R1 a b 1k" in lines


def test_probe_refuses_a_netlist_it_cannot_split():
    with pytest.raises(km.MeasError, match="XMok"):
        sr.probed(NETLIST.replace("XMok", "XMxx"))
    with pytest.raises(km.MeasError, match="not rg"):
        sr.probed(NETLIST.replace("XMoa rg ", "XMoa rx "))
    with pytest.raises(km.MeasError, match="no kf_seg"):
        sr.probed(NETLIST.replace("kf_seg", "kf_other"))

"""Short tests of the model bench's measurement code (meas/modelmeas.py, meas/model_bench.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import kfmeas as km  # noqa: E402
import model_bench as mb  # noqa: E402
import modelmeas as mm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def series_rl(f, leq, q_at, f_q):
    """A coil with series loss R = w_q L / Q (Q = q_at at f_q), as an admittance."""
    r = 2 * math.pi * f_q * leq / q_at
    return 1 / (r + 2j * math.pi * np.asarray(f, float) * leq)


def test_lc_formula_with_q_correction():
    f_lc = 1 / (2 * math.pi * math.sqrt(0.8e-9 * 55e-15))
    assert mm.f_model(0.8e-9, 55e-15, 1e9) == pytest.approx(f_lc, rel=1e-9)
    assert mm.f_model(0.8e-9, 55e-15, 4.0) == pytest.approx(f_lc / math.sqrt(1 + 1 / 16), rel=1e-9)
    assert mm.f_model(0.8e-9, 55e-15, 4.0) < mm.f_model(0.8e-9, 55e-15, 8.0)
    with pytest.raises(km.MeasError):
        mm.f_model(0.8e-9, -55e-15, 4.0)


def test_tank_point_of_known_rlc():
    # series R-L across p/n with a parallel C: the exact resonance is
    # w^2 = 1/(L C) - (R/L)^2, i.e. f_LC / sqrt(1 + 1/Q^2) with Q = w L / R there
    f = np.linspace(15e9, 35e9, 801)
    leq, cap = 0.8e-9, 50e-15
    r = 2 * math.pi * 24e9 * leq / 5
    y = 1 / (r + 2j * math.pi * f * leq)
    w0 = math.sqrt(1 / (leq * cap) - (r / leq) ** 2)
    p = mm.tank_point(f, y, np.full_like(f, 30e-15), 20e-15)
    assert p["f0"] == pytest.approx(w0 / (2 * math.pi), rel=2e-5)
    assert p["leq"] == pytest.approx(leq, rel=1e-4)
    assert p["q"] == pytest.approx(w0 * leq / r, rel=1e-3)
    assert p["cap"] == pytest.approx(cap, rel=1e-12)
    assert mm.f_model(p["leq"], p["cap"], p["q"]) == pytest.approx(p["f0"], rel=2e-5)


def test_tank_point_takes_c_again_at_the_resonance():
    # C of the load falls with frequency: taken at 24 GHz it would be 52 fF, at the
    # resonance (near 25.2 GHz) it is less, and the second pass must use that
    f = np.linspace(15e9, 35e9, 801)
    c_load = 52e-15 - 2e-15 * (f - 24e9) / 1e9
    p = mm.tank_point(f, series_rl(f, 0.75e-9, 6, 25e9), c_load, 0.0)
    assert p["cap"] == pytest.approx(np.interp(p["f0"], f, c_load), rel=2e-3)
    assert p["cap"] < 51e-15


def test_tank_point_with_no_resonance_fails():
    f = np.linspace(15e9, 35e9, 801)
    with pytest.raises(km.MeasError):
        mm.tank_point(f, series_rl(f, 0.1e-9, 6, 25e9), np.full_like(f, 5e-15), 0.0)


def test_along_calibration_points():
    c = mm.along([0.1, 0.25, 0.5, 0.9], [0.2, 0.3, 0.8], [10e-15, 14e-15, 6e-15])
    assert c == pytest.approx([10e-15, 12e-15, 12e-15, 6e-15], rel=1e-9)
    with pytest.raises(km.MeasError):
        mm.along([0.5], [0.3, 0.2], [1, 2])


def test_worst_error_in_both_orders():
    vt = [0.1, 0.5, 1.0]
    ref = np.array([22e9, 24e9, 26e9])
    a = ref * np.array([1.002, 0.995, 1.001])
    b = ref * np.array([1.006, 0.999, 0.997])
    assert mm.worst_error(vt, a, ref)[:2] == pytest.approx((0.005, 0.5))
    assert mm.worst_error(vt, a, ref)[2] == pytest.approx(-0.005)
    assert mm.worst_error(vt, b, ref)[:2] == pytest.approx((0.006, 0.1))
    assert mm.worst_error(vt[::-1], b[::-1], ref[::-1])[:2] == pytest.approx((0.006, 0.1))


def test_worst_error_bad_input_fails():
    with pytest.raises(km.MeasError):
        mm.worst_error([0.1, 0.2], [1e9], [1e9, 1e9])
    with pytest.raises(km.MeasError):
        mm.worst_error([0.1], [float("nan")], [1e9])
    with pytest.raises(km.MeasError):
        mm.worst_error([], [], [])


def test_ac_blocks_good_and_garbled():
    # the model bench's files through the shared reader, kfmeas.read_ac_blocks
    blocks = km.read_ac_blocks(os.path.join(CASES, "model_ac_good.dat"), 4)
    assert [b[0] for b in blocks] == pytest.approx([0.1, 0.125])
    assert blocks[1][2].shape == (4, 6)
    for name in ("model_ac_garbled.dat", "model_ac_short_row.dat", "no_such_file.dat"):
        with pytest.raises(km.MeasError):
            km.read_ac_blocks(os.path.join(CASES, name), 4)


def test_staircase_reaches_each_level():
    levels = [0.1, 0.15, 0.3]
    text = mb.staircase(levels, 8e-9, 4e-9, 0.1e-9).format(name="t", node="x")
    expr = text.split("=", 1)[1].replace("\n+", " ").replace("uramp", "ur")

    def value(t):
        def ur(x):
            return max(x, 0.0)
        return eval(expr, {"ur": ur, "time": t})

    assert value(1e-9) == pytest.approx(0.1)
    assert value(10e-9) == pytest.approx(0.15)
    assert value(14e-9) == pytest.approx(0.3)


def test_model_frequencies_per_level(tmp_path):
    # a model record with a known frequency on each 1 ns level: 22, 24, 26 GHz
    levels = [0.1, 0.55, 1.0]
    t = np.arange(0, 3001) * 1e-12
    f = np.select([t < 1.01e-9, t < 2.01e-9], [22e9, 24e9], 26e9)
    phase = np.cumsum(f) * 1e-12
    vlo = 0.4 * np.sin(2 * math.pi * phase)
    rows = np.column_stack([t, vlo, t, f / 1e9, t, 0.6 + 0 * t])
    path = tmp_path / "model_lo.dat"
    np.savetxt(path, rows)
    got = mb.model_frequencies(str(path), levels)
    assert [g[0] for g in got] == pytest.approx([22e9, 24e9, 26e9], rel=1e-4)
    assert [g[1] for g in got] == pytest.approx([22e9, 24e9, 26e9], rel=1e-9)
    with pytest.raises(km.MeasError):
        mb.model_frequencies(str(path), levels + [0.2])

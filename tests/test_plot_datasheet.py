"""Short tests of the datasheet plots' computations (doc/plot_datasheet.py)."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import plot_datasheet as pd  # noqa: E402
import kfmeas as km  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_gain_of_a_line():
    vt = np.arange(0.1, 1.0001, 0.05)
    vm, k, fm = pd.adjacent_gain(vt, 21.5 + 5.0 * vt)
    assert k == pytest.approx(np.full(len(vt) - 1, 5.0))
    assert vm[0] == pytest.approx(0.125)
    assert fm[0] == pytest.approx(21.5 + 5.0 * 0.125)


def test_gain_sign_and_steps():
    # a falling curve gives a negative gain; a step twice as steep gives twice the gain
    _, k, _ = pd.adjacent_gain([0.1, 0.2, 0.3], [24.0, 23.5, 22.5])
    assert k == pytest.approx([-5.0, -10.0])


def test_gain_rejects_bad_input():
    with pytest.raises(km.MeasError):
        pd.adjacent_gain([0.1, 0.1, 0.2], [22.0, 22.1, 22.2])
    with pytest.raises(km.MeasError):
        pd.adjacent_gain([0.1, 0.2], [22.0, 22.1, 22.2])
    with pytest.raises(km.MeasError):
        pd.adjacent_gain([0.1, 0.2, 0.3], [22.0, float("nan"), 22.2])


def test_in_band_edges():
    assert list(pd.in_band([22.4, 22.5, 24.0, 25.5, 25.6])) == [False, True, True, True, False]


def test_garbled_values_fail():
    with pytest.raises(km.MeasError):
        pd.read_values(os.path.join(CASES, "values_garbled.csv"))
    with pytest.raises(km.MeasError):
        pd.read_values(os.path.join(CASES, "no_such_file.csv"))


def test_garbled_steps_fail(tmp_path):
    path = tmp_path / "sweep_steps.csv"
    path.write_text("vtune_v,f_ghz,swing_v\n0.10,21.8,0.98\n0.15,twenty-two,0.91\n0.20,22.3,0.85\n")
    with pytest.raises(km.MeasError):
        km.read_csv_columns(str(path), pd.STEP_COLUMNS)


def test_div_sens_csv():
    rows = pd.read_div_sens(os.path.join(CASES, "div_sens_good.csv"))
    assert rows[0]["vpk_min_v"] == pytest.approx(0.12)
    assert rows[1]["vpk_fail_v"] is None and rows[1]["status"] == "open bracket"
    with pytest.raises(km.MeasError):
        pd.read_div_sens(os.path.join(CASES, "div_sens_garbled.csv"))


def test_leeson_curve_slope_and_value():
    point = {"f_ghz": 24.0, "q": 4.0, "rp_ohm": 500.0, "swing_v": 0.7, "noise_factor": 3.0}
    lee = pd.leeson_curve(point, [1e6, 10e6])
    # 20 dB a decade, and the value by hand: 2 F k T / Ps (f0 / (2 Q fm))^2
    assert lee[0] - lee[1] == pytest.approx(20.0, abs=1e-9)
    ps = 0.7 ** 2 / 1000.0
    want = 10 * math.log10(2 * 3.0 * 1.380649e-23 * 300.15 / ps * (24e9 / (8 * 10e6)) ** 2)
    assert lee[1] == pytest.approx(want, abs=1e-6)


def test_fm_curve_known_answer():
    # 100 nV/rtHz on vg1 alone at 1 GHz/V: S_f = 1e4 Hz^2/Hz, L(10 MHz) = S_f / (2 fm^2)
    offsets = np.array([1e6, 10e6])
    dens = {"s11": np.full(2, 1e-14), "s22": np.zeros(2), "s33": np.zeros(2),
            "sd12": np.full(2, 1e-14), "sd13": np.full(2, 1e-14), "sd23": np.zeros(2)}
    seg = pd.fm_curve([1e9, 0, 0], dens, offsets)
    assert seg[1] == pytest.approx(10 * math.log10(1e4 / 2e14), abs=1e-6)   # -103.0 dBc/Hz
    assert seg[0] - seg[1] == pytest.approx(20.0, abs=1e-9)


def test_gate_noise_grid_mismatch_fails(tmp_path):
    for name in pd.GATE_DENSITIES:
        f = [1e5, 1e6, 1e7] if name != "sd23" else [1e5, 1e6, 2e7]
        (tmp_path / f"noise_offset_0_{name}.dat").write_text("".join(f"{x:e} 1e-15\n" for x in f))
    with pytest.raises(km.MeasError):
        pd.read_gate_noise(str(tmp_path), 0)

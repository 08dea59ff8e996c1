"""Short tests of the measurement code on signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import kfmeas as km  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(f, a, tend, dt=0.5e-12, phase=0.3):
    t = np.arange(0, tend, dt)
    return t, a * np.sin(2 * math.pi * f * t + phase)


def test_frequency_of_known_sine():
    t, v = sine(24.1e9, 0.4, 2e-9)
    f = km.frequency(t, v, 0.1e-9, 1.9e-9)
    assert abs(f / 24.1e9 - 1) < 1e-4          # a factor of 2 or a harmonic is far outside


def test_frequency_ignores_dc_offset_of_level():
    t, v = sine(22.0e9, 0.3, 2e-9)
    f = km.frequency(t, v + 0.6, 0.1e-9, 1.9e-9, level=0.6)
    assert abs(f / 22.0e9 - 1) < 1e-4


def test_crossing_edges_are_not_swapped():
    t = np.linspace(0, 1, 1001)
    v = np.where(t < 0.3, -1.0, 1.0) * np.where(t < 0.7, 1.0, -1.0)   # rises at 0.3, falls at 0.7
    r = km.crossings(t, v, 0.0, "rise")
    fl = km.crossings(t, v, 0.0, "fall")
    assert len(r) == 1 and abs(r[0] - 0.3) < 2e-3
    assert len(fl) == 1 and abs(fl[0] - 0.7) < 2e-3


def test_swing_is_half_peak_to_peak_not_peak_to_peak():
    t, v = sine(24e9, 0.55, 1e-9)
    assert abs(km.peak_swing(t, v + 1.2, 0.1e-9, 0.9e-9) - 0.55) < 2e-3


def test_tuning_figures_rising_and_falling_curve():
    vt = np.arange(0.1, 1.0001, 0.05)
    f = 21.5e9 + 6e9 * (vt - 0.1)                       # 6 GHz/V, flat
    r = km.tuning_figures(vt, f)
    assert abs(r["kvco_ratio"] - 1) < 1e-9
    assert abs(r["rise_min"] - 0.3e9) < 1e3
    f2 = f.copy()
    f2[8] = f2[7] - 10e6                                 # a 10 MHz reversal
    r2 = km.tuning_figures(vt, f2)
    assert r2["rise_min"] == pytest.approx(-10e6, abs=1e3)   # the sign is kept


def test_kvco_ratio_worst_picked_in_both_orders():
    vt = np.arange(0.1, 1.0001, 0.05)
    slopes = np.full(len(vt) - 1, 5e9)
    slopes[6] = 10e9          # a steep interval early ...
    slopes[12] = 2.5e9        # ... and a shallow one late
    f = 21.8e9 + np.concatenate([[0], np.cumsum(slopes * 0.05)])
    r = km.tuning_figures(vt, f)
    assert r["kvco_ratio"] == pytest.approx(4.0, rel=1e-6)
    slopes2 = slopes.copy()
    slopes2[6], slopes2[12] = 2.5e9, 10e9     # the same values in the other order
    f2 = 21.8e9 + np.concatenate([[0], np.cumsum(slopes2 * 0.05)])
    assert km.tuning_figures(vt, f2)["kvco_ratio"] == pytest.approx(4.0, rel=1e-6)


def test_kvco_only_counts_band():
    vt = np.arange(0.1, 1.0001, 0.05)
    f = 20.0e9 + 8e9 * (vt - 0.1)      # crosses 22.5 to 25.5 GHz in mid sweep
    f[1] = f[0] + 1e6                  # a flat step at 20 GHz, outside the band
    r = km.tuning_figures(vt, f)
    assert r["kvco_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_settled_rejects_a_moving_frequency():
    t = np.arange(0, 4e-9, 0.5e-12)
    f_inst = 22e9 + 1e9 * t / 4e-9                     # chirp: 22 to 23 GHz
    v = np.sin(2 * math.pi * np.cumsum(f_inst) * 0.5e-12)
    with pytest.raises(km.MeasError):
        km.settled(t, v, 0.0, 4e-9, tol=1e-3)
    t2, v2 = sine(22e9, 0.5, 4e-9)
    f, d = km.settled(t2, v2, 0.0, 4e-9, tol=1e-3)
    assert abs(f / 22e9 - 1) < 1e-4 and d < 1e-3


def test_t90_of_known_exponential_growth():
    dt = 0.5e-12
    t = np.arange(0, 8e-9, dt)
    ten = 1e-9
    tau = 0.4e-9
    a = np.where(t < ten, 0.0, 0.6 * (1 - np.exp(-(t - ten) / tau)))
    v = a * np.sin(2 * math.pi * 24e9 * t)
    tt, aset = km.t90(t, v, ten, 5e-9, 1 / 24e9)
    assert abs(aset - 0.6) < 0.01
    assert tt == pytest.approx(tau * math.log(10), abs=0.06e-9)   # 0.92 ns


def test_t90_fails_when_no_growth():
    t, v = sine(24e9, 1e-3, 8e-9)
    v = v * (t / 8e-9) ** 3             # still growing at the end
    with pytest.raises(km.MeasError):
        km.t90(t, v, 1e-9, 5e-9, 1 / 24e9)


def test_division_ratio_of_known_pair():
    dt = 0.5e-12
    t = np.arange(0, 60e-9, dt)
    vin = np.sin(2 * math.pi * 24e9 * t)
    vout = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 24e9 / 128 * t + 0.1))
    r = km.division_ratio(t, vin, vout, 2e-9, 58e-9)
    assert r == pytest.approx(128, abs=0.05)
    vout64 = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 24e9 / 64 * t + 0.1))
    assert km.division_ratio(t, vin, vout64, 2e-9, 58e-9) == pytest.approx(64, abs=0.05)


def test_read_wrdata_good_and_garbled():
    t, (a, b) = km.read_wrdata(os.path.join(CASES, "wrdata_good.dat"), 2)
    assert len(t) == 4 and a[2] == pytest.approx(0.25) and b[3] == pytest.approx(-1.0)
    with pytest.raises(km.MeasError):
        km.read_wrdata(os.path.join(CASES, "wrdata_garbled.dat"), 2)
    with pytest.raises(km.MeasError):
        km.read_wrdata(os.path.join(CASES, "wrdata_short_row.dat"), 2)
    with pytest.raises(km.MeasError):
        km.read_wrdata(os.path.join(CASES, "no_such_file.dat"), 2)


def test_missing_signal_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(km.MeasError):
        km.frequency(t, np.zeros_like(t), 0.1e-9, 0.9e-9)          # no crossing
    with pytest.raises(km.MeasError):
        km.frequency(t, np.sin(t), 0.5e-9, 2e-9)                    # window off the record
    with pytest.raises(km.MeasError):
        km.tuning_figures([0.1, 0.2], [22e9, 23e9])                 # too short


def test_leeson_known_answer_and_scaling():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
    import noise_post as npost
    # F = 2, T = 300 K, A = 0.5 V, Rp = 500 ohm (Ps = 250 uW), f0 = 24 GHz, Q = 4, 10 MHz
    pn, fn, ps = npost.leeson(24e9, 4.0, 500.0, 0.5, 2e-23, 1e-23, 300 - 273.15)
    expect = 10 * math.log10(2 * 2 * 1.380649e-23 * 300 / 250e-6 * (24e9 / (2 * 4 * 10e6)) ** 2)
    assert fn == pytest.approx(2.0) and ps == pytest.approx(250e-6)
    assert pn == pytest.approx(expect, abs=1e-9)
    pn2, _, _ = npost.leeson(24e9, 8.0, 500.0, 0.5, 2e-23, 1e-23, 27)
    assert pn2 == pytest.approx(pn - 20 * math.log10(2) + 10 * math.log10(300.15 / 300), abs=1e-6)
    with pytest.raises(km.MeasError):
        npost.leeson(24e9, 0.0, 500.0, 0.5, 2e-23, 1e-23, 27)


# ---- the shared .ac block reader and C_eff (fine, noise and the model bench)

def test_read_ac_blocks_known_values():
    blocks = km.read_ac_blocks(os.path.join(CASES, "ac_blocks_good.dat"), 2)
    assert [b[0] for b in blocks] == pytest.approx([0.3, 0.305], abs=1e-12)
    (_, f0, v0), (_, f1, v1) = blocks
    assert len(f0) == 5 and len(f1) == 6            # a 5-point block is the least allowed
    assert f1 == pytest.approx(20e9 + 1e9 * np.arange(6))
    assert v1.shape == (2, 6)
    assert v1[0] == pytest.approx(f1 / 1e9)          # first value column, not vtune or f
    assert v1[1] == pytest.approx(-3.05 - np.arange(6))


def test_read_ac_blocks_bad_inputs_fail():
    for name, nvals in (("ac_blocks_short_block.dat", 2),   # a 4-point block
                        ("ac_blocks_freq_falls.dat", 2),    # frequency falls in a block
                        ("ac_blocks_nan.dat", 2),           # a non-finite value
                        ("ac_blocks_good.dat", 3),          # too few columns for 3 values
                        ("ac_blocks_good.dat", 1),          # too many columns for 1
                        ("no_such_file.dat", 2)):
        with pytest.raises(km.MeasError):
            km.read_ac_blocks(os.path.join(CASES, name), nvals)


def rest_admittance(f, f_r, c0, g):
    """A parallel G, C0, L resonating at f_r: Y = G + j (w C0 - 1 / (w L))."""
    w = 2 * math.pi * np.asarray(f, float)
    lp = 1 / ((2 * math.pi * f_r) ** 2 * c0)
    return g + 1j * (w * c0 - 1 / (w * lp))


def test_c_eff_known_answer_and_sign():
    # resonating at 27 GHz with 40 fF, running at 24.3 GHz: C_eff = C0 ((27/24.3)^2 - 1)
    f = np.linspace(24.2e9, 24.4e9, 21)
    c0 = 40e-15
    y = rest_admittance(f, 27e9, c0, 2e-3)
    assert km.c_eff(f, y, 24.3e9) == pytest.approx(c0 * ((27 / 24.3) ** 2 - 1), rel=1e-4)
    # resonating below f_osc: the core must take capacitance away (negative C_eff)
    y = rest_admittance(f, 22e9, c0, 2e-3)
    want = c0 * ((22 / 24.3) ** 2 - 1)
    assert want < 0
    assert km.c_eff(f, y, 24.3e9) == pytest.approx(want, rel=1e-4)
    # a rest that already resonates at f_osc needs none
    y = rest_admittance(f, 24.3e9, c0, 2e-3)
    assert abs(km.c_eff(f, y, 24.3e9)) < 1e-3 * c0


def test_c_eff_end_points_and_least_points():
    f = np.linspace(24.2e9, 24.4e9, 5)
    y = rest_admittance(f, 27e9, 40e-15, 2e-3)
    want = -y.imag / (2 * math.pi * f)
    # the fine and model benches' checks: end points allowed, 3 points enough
    assert km.c_eff(f, y, f[0]) == pytest.approx(want[0], rel=1e-12)
    assert km.c_eff(f, y, f[-1]) == pytest.approx(want[-1], rel=1e-12)
    assert km.c_eff(f[:3], y[:3], f[1]) == pytest.approx(want[1], rel=1e-12)
    # the noise bench's: 5 points, f_osc from the second to the second-last point
    assert km.c_eff(f, y, f[1], min_points=5, inner=True) == pytest.approx(want[1], rel=1e-12)
    assert km.c_eff(f, y, f[-2], min_points=5, inner=True) == pytest.approx(want[-2], rel=1e-12)
    for fosc in (f[0], f[-1], 0.5 * (f[0] + f[1])):
        with pytest.raises(km.MeasError):
            km.c_eff(f, y, fosc, min_points=5, inner=True)
    with pytest.raises(km.MeasError):
        km.c_eff(f[:4], y[:4], f[1], min_points=5, inner=True)
    with pytest.raises(km.MeasError):
        km.c_eff(f[:2], y[:2], f[0])                  # 2 points


def test_c_eff_bad_inputs_fail():
    f = np.linspace(24.2e9, 24.4e9, 21)
    y = rest_admittance(f, 27e9, 40e-15, 2e-3)
    bad_y = y.copy()
    bad_y[4] = complex(float("nan"), 0)
    for args in ((f, y, 24.5e9),                      # outside the scan
                 (f, y, 24.1e9),
                 (f[::-1], y[::-1], 24.3e9),          # frequency not rising
                 (f, bad_y, 24.3e9),                  # non-finite admittance
                 (f, y[:-1], 24.3e9),                 # lengths differ
                 (f, y, 0.0),                         # no oscillation
                 (f, y, float("nan"))):
        with pytest.raises(km.MeasError):
            km.c_eff(*args)


def test_fine_and_noise_take_the_same_c_eff():
    import fine_post as fp
    import noise_post as npost
    f = np.linspace(24.2e9, 24.4e9, 201)
    y = rest_admittance(f, 27e9, 40e-15, 2e-3)
    z = 1 / y
    t = np.arange(0, 6.501e-9, 0.5e-12)
    vd = 0.6 * np.sin(2 * math.pi * 24.3e9 * t)
    fosc, c_fine = fp.calibration(t, vd, f, z.real, z.imag)
    c_noise = npost.tank_at(f, z.real, z.imag, fosc)[0]
    assert c_fine == c_noise == km.c_eff(f, y, fosc)
    assert c_fine == pytest.approx(40e-15 * ((27e9 / fosc) ** 2 - 1), rel=1e-4)


def test_at_frequency_reads_between_the_points_around_f0():
    # swing falling then rising along a rising curve: the edge value is read between
    # the two points that bracket it, not at the nearest one
    f = np.array([22.27e9, 22.50e9, 22.86e9, 25.33e9, 25.66e9])
    sw = np.array([0.98, 0.90, 0.86, 0.82, 0.81])
    assert km.at_frequency(f, sw, 22.5e9) == pytest.approx(0.90)
    assert km.at_frequency(f, sw, 22.68e9) == pytest.approx(0.88)
    assert km.at_frequency(f, sw, 25.5e9) == pytest.approx(0.82 - 0.01 * 0.17 / 0.33)
    # the same points in the other order of swing give the other values
    assert km.at_frequency(f, sw[::-1], 22.5e9) == pytest.approx(0.82)
    assert km.at_frequency(f, sw[::-1], 22.68e9) == pytest.approx(0.84)


def test_at_frequency_fails_outside_or_on_a_falling_curve():
    f = np.array([22.6e9, 23.0e9, 24.0e9])
    with pytest.raises(km.MeasError):
        km.at_frequency(f, np.ones(3), 22.5e9)
    with pytest.raises(km.MeasError):
        km.at_frequency(f[::-1], np.ones(3), 23.5e9)
    with pytest.raises(km.MeasError):
        km.at_frequency(f, np.array([1.0, np.nan, 1.0]), 23.5e9)
    with pytest.raises(km.MeasError):
        km.at_frequency(f, np.ones(2), 23.5e9)


def test_settle_time_of_known_exponential():
    t = np.linspace(0, 3e-6, 3001)
    v = 0.5 + 0.2 * np.exp(-np.maximum(t - 100e-9, 0) / 50e-9)
    # 0.2 exp(-x / 50 ns) falls to 1 mV at x = 50 ns ln(200) = 264.9 ns
    assert km.settle_time(t, v, 100e-9, 1e-3) == pytest.approx(264.9e-9, abs=2e-9)
    # falling towards the value or rising towards it read the same
    assert km.settle_time(t, 1.0 - v, 100e-9, 1e-3) == pytest.approx(264.9e-9, abs=2e-9)
    # a tighter tolerance takes longer
    assert km.settle_time(t, v, 100e-9, 1e-4) > km.settle_time(t, v, 100e-9, 1e-3)
    assert km.settle_time(t, np.full_like(t, 0.5), 100e-9, 1e-3) == 0.0


def test_settle_time_fails_when_still_moving_or_garbled():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(km.MeasError):
        km.settle_time(t, t * 1e6, 0.0, 1e-3)
    with pytest.raises(km.MeasError):
        km.settle_time(t, np.where(t > 5e-7, np.nan, 0.0), 0.0, 1e-3)
    with pytest.raises(km.MeasError):
        km.settle_time(t, np.zeros_like(t), 2e-6, 1e-3)

"""Short tests of the fine bench's measurement code (meas/fine_post.py) on known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import fine_post as fp  # noqa: E402
import kfmeas as km  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rlc(f, f0, q, r):
    """Impedance of a parallel RLC: r at f0, loaded Q q."""
    f = np.asarray(f, float)
    return r / (1 + 1j * q * (f / f0 - f0 / f))


def test_resonance_of_parallel_rlc():
    f = np.linspace(24.07e9, 24.13e9, 61)          # 1 MHz steps, resonance off the grid
    z = rlc(f, 24.1037e9, 4.0, 620.0)
    f0, q, rp = fp.resonance(f, z.real, z.imag)
    assert f0 == pytest.approx(24.1037e9, abs=20e3)
    assert q == pytest.approx(4.0, rel=0.01)       # a factor of 2 (bandwidth vs half) is far outside
    assert rp == pytest.approx(620.0, rel=0.01)
    z8 = rlc(f, 24.1037e9, 8.0, 620.0)
    assert fp.resonance(f, z8.real, z8.imag)[1] == pytest.approx(8.0, rel=0.01)


def test_resonance_needs_a_falling_zero_of_im_z():
    f = np.linspace(24.07e9, 24.13e9, 61)
    z = rlc(f, 24.1e9, 4.0, 620.0)
    with pytest.raises(km.MeasError):
        fp.resonance(f, z.real, -z.imag)            # sign flipped: a rising zero, not a resonance
    with pytest.raises(km.MeasError):
        fp.resonance(f, -z.real, z.imag)            # negative Re(Z) at the zero
    zoff = rlc(f, 25e9, 4.0, 620.0)                 # resonance outside the scan
    with pytest.raises(km.MeasError):
        fp.resonance(f, zoff.real, zoff.imag)


def test_read_blocks_good_case():
    # the fine bench's files through the shared reader, kfmeas.read_ac_blocks
    blocks = km.read_ac_blocks(os.path.join(CASES, "fine_ac_good.dat"), 2)
    assert [round(b[0], 4) for b in blocks] == [0.1, 0.105, 0.11]
    f0 = [fp.resonance(f, zr, zi)[0] for (_, f, (zr, zi)) in blocks]
    assert f0 == pytest.approx([24.000e9, 24.030e9, 24.060e9], abs=20e3)
    q = [fp.resonance(f, zr, zi)[1] for (_, f, (zr, zi)) in blocks]
    assert q == pytest.approx([5.0] * 3, rel=0.01)


def test_read_blocks_garbled_short_or_missing_fail():
    for name in ("fine_ac_garbled.dat", "fine_ac_short_row.dat", "no_such_file.dat"):
        with pytest.raises(km.MeasError):
            km.read_ac_blocks(os.path.join(CASES, name), 2)


def grid():
    return 0.1 + 0.005 * np.arange(181)


def test_curve_linear_known_answer():
    vt = grid()
    f = 21.5e9 + 6e9 * (vt - 0.1)                   # 6 GHz/V: 30 MHz a 5 mV step
    r = fp.curve_figures(vt, f)
    assert r["rise_min"] == pytest.approx(30e6, rel=1e-6)
    assert r["kvco_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert r["kvco_max"] == pytest.approx(6e9, rel=1e-6)


def test_curve_reversal_keeps_its_sign_and_place():
    vt = grid()
    f = 21.5e9 + 6e9 * (vt - 0.1)
    f[41:] -= 32e6                                  # the step from point 40 to 41 falls 2 MHz
    r = fp.curve_figures(vt, f)
    assert r["rise_min"] == pytest.approx(-2e6, abs=1e3)
    assert r["rise_min_vt"] == pytest.approx(0.3, abs=1e-9)


def test_kvco_ratio_worst_in_both_orders():
    vt = grid()
    slopes = np.full(180, 5e9)
    slopes[60:80] = 10e9                            # 100 mV steep, early
    slopes[110:130] = 2.5e9                         # 100 mV shallow, late
    f = 22.0e9 + np.concatenate([[0], np.cumsum(slopes * 0.005)])
    assert fp.curve_figures(vt, f)["kvco_ratio"] == pytest.approx(4.0, rel=1e-6)
    s2 = slopes.copy()
    s2[60:80], s2[110:130] = 2.5e9, 10e9
    f2 = 22.0e9 + np.concatenate([[0], np.cumsum(s2 * 0.005)])
    assert fp.curve_figures(vt, f2)["kvco_ratio"] == pytest.approx(4.0, rel=1e-6)


def test_kvco_smoothing_is_25_mv():
    vt = grid()
    slopes = np.full(180, 5e9)
    slopes[90:95] = 15e9                            # 25 mV at three times the gain
    f = 22.0e9 + np.concatenate([[0], np.cumsum(slopes * 0.005)])
    # a 25 mV span holds it whole: ratio 3 (a longer span would dilute it, a shorter one too)
    assert fp.curve_figures(vt, f)["kvco_ratio"] == pytest.approx(3.0, rel=1e-6)
    slopes[92] = 5e9 * 10                           # one 5 mV step of 10x is averaged over five
    f = 22.0e9 + np.concatenate([[0], np.cumsum(slopes * 0.005)])
    assert fp.curve_figures(vt, f)["kvco_ratio"] == pytest.approx((4 * 15 + 50) / 5 / 5, rel=1e-6)


def test_kvco_only_counts_band_and_flat_in_band_is_inf():
    vt = grid()
    f = 20.0e9 + 8e9 * (vt - 0.1)                   # 20 to 27.2 GHz
    f[:10] = 20.0e9                                 # flat at 20 GHz, outside the band
    assert fp.curve_figures(vt, f)["kvco_ratio"] == pytest.approx(1.0, rel=1e-6)
    f2 = 20.0e9 + 8e9 * (vt - 0.1)
    i = int(np.argmin(np.abs(f2 - 24e9)))
    f2[i:] -= f2[i] - f2[i - 5]                     # 25 mV with no rise at 24 GHz
    assert math.isinf(fp.curve_figures(vt, f2)["kvco_ratio"])


def write_run(folder, f0, q=4.0, drop=None):
    """A fine bench run's two files for the curve f0(vt) on the whole grid."""
    vt = grid()
    rows = []
    for k, (v, fr) in enumerate(zip(vt, f0)):
        if k == drop:
            continue
        for f in np.linspace(fr - 27e6, fr + 33e6, 61):
            z = rlc(f, fr, q, 500.0)
            rows.append(f"{f:.12e} {v:.6e} {z.real:.12e} {z.imag:.12e}")
    (folder / "fine_ac.dat").write_text("\n".join(rows) + "\n")
    seg = [f"{v:.6e} 0.5 {v:.6e} 0.2 {v:.6e} 0.0" for v in vt]
    (folder / "fine_seg.dat").write_text("\n".join(seg) + "\n")
    # calibration at three points, each running at its scan's own resonance: C_eff is nil
    t = np.arange(0, 6.501e-9, 0.5e-12)
    cal = []
    for k, vc in enumerate((0.15, 0.3, 0.55)):
        tran = [f"{tk:.6e} {0.6 * math.sin(2 * math.pi * 24e9 * tk):.9e}" for tk in t]
        (folder / f"fine_cal_tran{k}.dat").write_text("\n".join(tran) + "\n")
        fc = np.linspace(23.97e9, 24.03e9, 61)
        zc = rlc(fc, 24e9, q, 500.0)
        cal += [f"{a:.12e} {vc:.6e} {b.real:.12e} {b.imag:.12e}" for a, b in zip(fc, zc)]
    (folder / "fine_cal_ac.dat").write_text("\n".join(cal) + "\n")


def test_main_prints_known_figures(tmp_path, capsys):
    f0 = 21.6e9 + 5e9 * (grid() - 0.1)
    write_run(tmp_path, f0)
    assert fp.main(["--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["fine_rise_min_mhz"]) == pytest.approx(25.0, abs=0.01)
    assert float(out["fine_kvco_ratio"]) == pytest.approx(1.0, abs=1e-3)
    assert float(out["f_fine_low_ghz"]) == pytest.approx(21.6, abs=1e-4)
    assert float(out["f_fine_high_ghz"]) == pytest.approx(26.1, abs=1e-4)
    assert float(out["fine_q_min"]) == pytest.approx(4.0, rel=0.01)
    assert (tmp_path / "fine_curve.csv").exists()
    assert abs(float(out["fine_ceff1_ff"])) < 0.01 and abs(float(out["fine_ceff2_ff"])) < 0.01
    (tmp_path / "fine_cal_tran1.dat").write_text("0 0\n1e-12 garbled\n")
    with pytest.raises(km.MeasError):
        fp.main(["--dir", str(tmp_path)])


def test_main_fails_on_a_missing_point(tmp_path):
    write_run(tmp_path, 21.6e9 + 5e9 * (grid() - 0.1), drop=90)
    with pytest.raises(km.MeasError):
        fp.main(["--dir", str(tmp_path)])


def test_calibration_capacitance_known_answer():
    # an RLC at 27 GHz running at 24.3 GHz needs C_eff = C0 ((27/24.3)^2 - 1)
    t = np.arange(0, 6.501e-9, 0.5e-12)
    vd = 0.6 * np.sin(2 * math.pi * 24.3e9 * t)
    f = np.linspace(24.27e9, 24.33e9, 61)
    f0, q0, r = 27e9, 5.0, 600.0
    z = rlc(f, f0, q0, r)
    fosc, ceff = fp.calibration(t, vd, f, z.real, z.imag)
    c0 = q0 / (2 * math.pi * f0 * r)
    assert fosc == pytest.approx(24.3e9, rel=1e-5)
    assert ceff == pytest.approx(c0 * ((f0 / 24.3e9) ** 2 - 1), rel=1e-3)
    # with C_eff across it the scan resonates at f_osc
    zr, zi = fp.add_capacitance(f, z.real, z.imag, ceff)
    assert fp.resonance(f, zr, zi)[0] == pytest.approx(24.3e9, abs=50e3)
    with pytest.raises(km.MeasError):
        fp.calibration(t, vd, f + 1e9, z.real, z.imag)   # f_osc outside the scan


def test_sweep_difference_picks_the_worst_with_sign(tmp_path):
    vt = grid()
    f = 21.5e9 + 6e9 * (vt - 0.1)
    vs = np.round(0.1 + 0.05 * np.arange(19), 3)
    fs = 21.5e9 + 6e9 * (vs - 0.1)
    fs[3] *= 1.004                                       # sweep 0.4% higher at 0.25 V
    fs[10] *= 0.998
    err, v = fp.sweep_difference(vt, f, vs, fs)
    assert err == pytest.approx(1 / 1.004 - 1, rel=1e-6)
    assert v == pytest.approx(0.25)
    fs2 = fs.copy()
    fs2[3] /= 1.004
    fs2[10] /= 0.998 * 1.005                             # now 0.5% low at 0.6 V: fine is higher
    err2, v2 = fp.sweep_difference(vt, f, vs, fs2)
    assert err2 > 0 and v2 == pytest.approx(0.6)
    csv = tmp_path / "sweep_steps.csv"
    csv.write_text("vtune_v,f_ghz,swing_v\n0.10,21.5,0.6\n0.15,x,0.6\n0.20,21.8,0.6\n")
    with pytest.raises(km.MeasError):
        fp.read_sweep_steps(str(csv))


def test_ceff_along_is_linear_between_and_held_beyond():
    vt = np.array([0.1, 0.2, 0.375, 0.55, 1.0])
    c = fp.ceff_along(vt, [0.2, 0.55], [-4e-15, 6e-15])
    assert c == pytest.approx([-4e-15, -4e-15, 1e-15, 6e-15, 6e-15], abs=1e-20)
    with pytest.raises(km.MeasError):
        fp.ceff_along(vt, [0.55, 0.2], [6e-15, -4e-15])

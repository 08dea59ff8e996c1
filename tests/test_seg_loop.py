"""Short tests of the seg_loop bench's measurement code (meas/seg_loop_post.py) on known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import seg_loop_post as sl  # noqa: E402
import kfmeas as km  # noqa: E402

F = np.logspace(6, 11, 101)          # the bench's grid: 1 MHz to 100 GHz, 20 a decade


def driver_z(f, gm=1e-3, go=1e-4, gx=5e-6, rf=14e3, cf=13e-15, cx=10e-15, cl=120e-15, cgd=2e-15):
    """Impedance matrix of an ideal shunt-feedback driver on nodes (x, v): gm from x into v,
    Rf||Cf and Cgd from v to x, go and CL at v, gx and Cx at x. Returns (zvv, zxv, zvx, zxx)
    and the return ratio of gm worked out directly (gm times the transfer from a current
    drawn out of v to the voltage at x, with gm taken out)."""
    out = [[], [], [], []]
    tref = []
    for fk in f:
        s = 2j * math.pi * fk
        yf = 1 / rf + s * (cf + cgd)
        yr = np.array([[yf + gx + s * cx, -yf], [-yf, yf + go + s * cl]])
        y = yr.copy()
        y[1, 0] += gm                  # current drawn out of v by the NMOS, per volt at x
        z = np.linalg.inv(y)
        out[0].append(z[1, 1])         # Z_vv
        out[1].append(z[0, 1])         # Z_xv: voltage at x per ampere into v
        out[2].append(z[1, 0])         # Z_vx
        out[3].append(z[0, 0])         # Z_xx
        tref.append(gm * np.linalg.inv(yr)[0, 1])
    return [np.array(a) for a in out], np.array(tref)


def two_pole(f, t0, p1, p2):
    s = 1j * np.asarray(f)
    return t0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_pm(t0, p1, p2):
    """Phase margin of two_pole, solved directly (bisection on |T| = 1)."""
    lo, hi = 1.0, 1e13
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole([mid], t0, p1, p2)[0]) > 1:
            lo = mid
        else:
            hi = mid
    return 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2)), lo


def test_return_ratio_of_an_ideal_driver():
    (zvv, zxv, zvx, zxx), tref = driver_z(F)
    t = sl.return_ratio(zvv, zxv, zvx, zxx)
    assert np.allclose(t, tref, rtol=1e-9)
    # low frequency: gm / (go + gx + gx go Rf), about gm ro
    assert abs(t[0]) == pytest.approx(1e-3 / (1e-4 + 5e-6 + 5e-6 * 1e-4 * 14e3), rel=1e-3)
    (zvv2, zxv2, zvx2, zxx2), _ = driver_z(F, gm=2e-3)
    t2 = sl.return_ratio(zvv2, zxv2, zvx2, zxx2)
    assert abs(t2[0]) / abs(t[0]) == pytest.approx(2.0, rel=1e-6)   # a factor of 2 shows


def test_return_ratio_is_not_symmetric_in_its_nodes():
    (zvv, zxv, zvx, zxx), _ = driver_z(F)
    swapped = sl.return_ratio(zvv, zvx, zxv, zxx)   # Z_xv and Z_vx swapped: gm reversed
    assert swapped[0].real < 0
    with pytest.raises(km.MeasError):
        sl.margins(F, swapped)


def test_phase_margin_of_two_pole_loops():
    for t0, p1, p2 in ((100.0, 2 * math.pi * 10e6, 2 * math.pi * 3e9),     # ~70 deg
                       (100.0, 2 * math.pi * 10e6, 2 * math.pi * 1e9)):    # ~52 deg
        pm_ref, wc = two_pole_pm(t0, p1, p2)
        fig = sl.margins(F, two_pole(2 * math.pi * F, t0, p1, p2))
        assert fig["pm"] == pytest.approx(pm_ref, abs=0.5)
        assert fig["fc"] == pytest.approx(wc / (2 * math.pi), rel=0.02)
        assert fig["t0"] == pytest.approx(t0 / math.sqrt(1 + (F[0] / 10e6) ** 2), rel=1e-3)   # |T| at 1 MHz
    lo = sl.margins(F, two_pole(2 * math.pi * F, 100.0, 2 * math.pi * 10e6, 2 * math.pi * 0.3e9))
    hi = sl.margins(F, two_pole(2 * math.pi * F, 100.0, 2 * math.pi * 10e6, 2 * math.pi * 3e9))
    assert lo["pm"] < 40 < 60 < hi["pm"]
    assert lo["peak_db"] > 3.0          # a low margin peaks in closed loop
    assert hi["peak_db"] < 0.5


def test_margins_of_the_ideal_driver_match_direct_evaluation():
    (zvv, zxv, zvx, zxx), tref = driver_z(F)
    fig = sl.margins(F, sl.return_ratio(zvv, zxv, zvx, zxx))
    ref = sl.margins(F, tref)
    assert fig["pm"] == pytest.approx(ref["pm"], abs=1e-6)
    assert 60 < fig["pm"] < 120


def test_margins_refuse_what_cannot_give_a_margin():
    t = two_pole(2 * math.pi * F, 100.0, 2 * math.pi * 10e6, 2 * math.pi * 3e9)
    with pytest.raises(km.MeasError):
        sl.margins(F, -t)                       # positive feedback at low frequency
    with pytest.raises(km.MeasError):
        sl.margins(F, t * 1e6)                  # still above 1 at the top of the scan
    with pytest.raises(km.MeasError):
        sl.margins(F[::-1], t)                  # frequency falling
    weak = sl.margins(F, t / 1000)              # below 1 everywhere: no crossover
    assert weak["pm"] == 180.0 and math.isnan(weak["fc"])


def _fig(driver, pm, peak, rise, t0_db, fc, vt=0.5):
    return {"driver": driver, "point": 1, "vt": vt, "vg": 0.6, "pm": pm, "peak_db": peak,
            "zout_rise_db": rise, "t0_db": t0_db, "fc": fc}


def test_worst_in_both_orders():
    a = _fig(1, 85.0, 0.1, 2.0, 15.0, 500e6, vt=0.2)
    b = _fig(3, 60.0, 1.5, 1.0, 9.0, 700e6, vt=0.8)
    for figs in ([a, b], [b, a]):
        w = sl.worst(figs)
        assert w["pm_min"] == 60.0 and w["pm_min_driver"] == 3 and w["pm_min_vt"] == 0.8
        assert w["peak_max"] == 1.5 and w["zout_rise_max"] == 2.0
        assert w["t0_min_db"] == 9.0
        assert w["fc_min"] == 500e6 and w["fc_max"] == 700e6
    with pytest.raises(km.MeasError):
        sl.worst([])


def _write(path, blocks):
    with open(path, "w") as fh:
        for drv, pt, vt, vg, (zvv, zxv, zvx, zxx) in blocks:
            for k, f in enumerate(F):
                vals = [f, drv, pt, vt, vg, zvv[k].real, zvv[k].imag, zxv[k].real, zxv[k].imag,
                        zvx[k].real, zvx[k].imag, zxx[k].real, zxx[k].imag]
                fh.write(" " + "  ".join(f"{v:.10e}" for v in vals) + " \n")


def _all_blocks():
    out = []
    for drv in (1, 2, 3):
        for pt in (0, 1, 2):
            z, _ = driver_z(F, gm=1e-3 * (1 + 0.1 * drv + 0.05 * pt))
            out.append((drv, pt, 0.1 + 0.1 * (3 * (drv - 1) + pt), 0.45 + 0.17 * pt, z))
    return out


def test_main_on_a_complete_file(tmp_path, capsys):
    _write(tmp_path / "seg_loop_ac.dat", _all_blocks())
    assert sl.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert "seg_pm_min_deg" in figs and "s3_hi_pm_deg" in figs and "seg_peak_db_max" in figs
    assert float(figs["seg_pm_min_deg"]) == pytest.approx(
        min(float(v) for k, v in figs.items() if k.endswith("_pm_deg")))
    assert (tmp_path / "seg_loop.csv").exists()


def test_main_fails_on_missing_garbled_or_incomplete_input(tmp_path):
    with pytest.raises(km.MeasError):
        sl.main(["--dir", str(tmp_path)])                      # no file
    blocks = _all_blocks()
    _write(tmp_path / "seg_loop_ac.dat", blocks[:-1])           # a point missing
    with pytest.raises(km.MeasError):
        sl.main(["--dir", str(tmp_path)])
    _write(tmp_path / "seg_loop_ac.dat", blocks[:-1] + [blocks[0]])   # one point twice
    with pytest.raises(km.MeasError):
        sl.main(["--dir", str(tmp_path)])
    _write(tmp_path / "seg_loop_ac.dat", blocks)
    text = (tmp_path / "seg_loop_ac.dat").read_text().split("\n")
    garbled = text[:50] + ["1.0e+08 1 0 0.1 0.4 12x 0 0 0 0 0 0 0"] + text[50:]
    (tmp_path / "seg_loop_ac.dat").write_text("\n".join(garbled))
    with pytest.raises(km.MeasError):
        sl.main(["--dir", str(tmp_path)])
    short = text[:50] + [" ".join(text[50].split()[:12])] + text[51:]
    (tmp_path / "seg_loop_ac.dat").write_text("\n".join(short))
    with pytest.raises(km.MeasError):
        sl.main(["--dir", str(tmp_path)])

"""Short tests of the segmenter-against-sweep comparison (meas/seg_levels.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import seg_levels as sl  # noqa: E402
import kfmeas as km  # noqa: E402


def test_differences_known_answer_with_sign():
    vt = np.arange(-0.3, 1.0001, 0.005)
    g = [np.clip(vt, 0, 1), np.clip(2 * vt - 0.5, 0, 1), np.clip(3 * vt - 1.5, 0, 1)]
    vs = np.round(0.1 + 0.05 * np.arange(19), 3)
    gs = [np.interp(vs, vt, x) for x in g]
    gs[1] = gs[1].copy()
    gs[1][6] += 0.004                                  # sweep 4 mV higher at 0.4 V
    gs[2] = gs[2].copy()
    gs[2][16] -= 0.007                                 # sweep 7 mV lower at 0.9 V
    d = sl.differences(vt, g, vs, gs)
    assert d[0][0] == pytest.approx(0, abs=1e-9)
    assert d[1][0] == pytest.approx(-0.004, abs=1e-9) and d[1][1] == pytest.approx(0.4)
    assert d[2][0] == pytest.approx(0.007, abs=1e-9) and d[2][1] == pytest.approx(0.9)


def test_main_fails_over_tolerance_and_on_garbled(tmp_path):
    vt = np.arange(-0.3, 1.0001, 0.005)
    rows = [f"{v:.6e} {v:.6e} {v:.6e} {v:.6e} {v:.6e} {v:.6e}" for v in vt]
    (tmp_path / "seg_dc_gates.dat").write_text("\n".join(rows) + "\n")
    steps = ["vtune_v,f_ghz,vg1_v,vg2_v,vg3_v"]
    steps += [f"{v:.2f},24,{v:.4f},{v:.4f},{v + 0.006:.4f}" for v in 0.1 + 0.05 * np.arange(19)]
    (tmp_path / "sweep_steps.csv").write_text("\n".join(steps) + "\n")
    assert sl.main([str(tmp_path), str(tmp_path)]) == 1
    assert sl.main([str(tmp_path), str(tmp_path), "--tol-mv", "7"]) == 0
    (tmp_path / "sweep_steps.csv").write_text("vtune_v,f_ghz,vg1_v\n0.1,24,0.5\n")
    with pytest.raises(km.MeasError):
        sl.main([str(tmp_path), str(tmp_path)])

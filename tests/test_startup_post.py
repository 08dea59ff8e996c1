"""Tests of the startup post script on start-ups of known timing."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import kfmeas as km  # noqa: E402
import startup_post as sp  # noqa: E402

F = 24e9
DT = 1e-12


def burst(t_on, amp, tau=20e-12, tend=8e-9):
    """A 24 GHz sine whose amplitude steps to amp at t_on (rising with tau)."""
    t = np.arange(0, tend, DT)
    env = np.where(t < t_on, 0.0, amp * (1 - np.exp(-(t - t_on) / tau)))
    return t, env * np.sin(2 * math.pi * F * t)


def test_later_of_core_and_lo_in_both_orders():
    t, early = burst(0.9e-9, 0.5)
    _, late = burst(2.5e-9, 0.4)
    a = sp.startup_times(t, early, late)
    b = sp.startup_times(t, late, early)
    # 90% of the swing within a few cycles of each step, measured from en at 0.5 ns
    assert a["core"] == pytest.approx(0.4e-9, abs=0.06e-9)
    assert a["lo"] == pytest.approx(2.0e-9, abs=0.06e-9)
    assert a["later"] == pytest.approx(a["lo"])
    assert b["later"] == pytest.approx(b["core"])
    assert a["later"] == pytest.approx(b["later"])
    assert a["lo_swing"] == pytest.approx(0.4, rel=0.01)


def test_lo_that_never_settles_fails():
    t, core = burst(0.9e-9, 0.5)
    _, lo = burst(0.9e-9, 0.5)
    lo = lo * np.clip(t / 8e-9, 0, 1)            # still growing at the end of the record
    with pytest.raises(km.MeasError):
        sp.startup_times(t, core, lo)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(km.MeasError):
        sp.main()


def test_one_column_record_fails(tmp_path, monkeypatch):
    t, core = burst(0.9e-9, 0.5)
    for tag in ("vt0p1", "lowq", "vt1p0"):
        np.savetxt(tmp_path / f"startup_{tag}.dat", np.column_stack([t, core]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(km.MeasError):
        sp.main()


def test_pair_stress_is_the_largest_vds_or_swing(tmp_path, monkeypatch, capsys):
    t, core = burst(0.9e-9, 0.5)
    _, lo = burst(1.0e-9, 0.4)
    for k, tag in enumerate(("vt0p1", "lowq", "vt1p0")):
        vdsa = 0.6 + 0.5 * core + 0.1 * k      # largest on the third record: 1.45 V
        vdsb = 0.6 - 0.5 * core
        np.savetxt(tmp_path / f"startup_{tag}.dat",
                   np.column_stack([t, core, t, lo, t, vdsa, t, vdsb]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sp.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert abs(float(out["vds_pair_max_v"]) - 1.05) < 0.01

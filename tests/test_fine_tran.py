"""Short tests of the fine transient's measurement code (meas/fine_tran_post.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import fine_tran_post as ft  # noqa: E402
import kfmeas as km  # noqa: E402


def staircase(freqs, dt=0.5e-12):
    """A sine whose frequency steps at the deck's level edges, phase continuous."""
    ends = [ft.FIRST_END + k * ft.STEP for k in range(len(freqs))]
    t = np.arange(0, ends[-1] + dt, dt)
    fk = np.array(freqs)[np.searchsorted(ends, t, side="left").clip(0, len(freqs) - 1)]
    phase = 2 * math.pi * np.cumsum(fk) * dt
    return t, 0.6 * np.sin(phase)


def test_levels_and_least_rise_known_answer():
    freqs = 24e9 + 20e6 * np.arange(ft.LEVELS)
    freqs[7:] -= 23e6                                # step 6 -> 7 falls 3 MHz
    t, vd = staircase(freqs)
    f = ft.level_frequencies(t, vd)
    assert f == pytest.approx(freqs, rel=2e-5)
    vt = 0.3 + ft.VSTEP * np.arange(ft.LEVELS)
    rise, v = ft.least_rise(vt, f)
    assert rise == pytest.approx(-3e6, abs=0.6e6)
    assert v == pytest.approx(0.33)


def test_main_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(km.MeasError):
        ft.main(["--dir", str(tmp_path)]) if (tmp_path / "run.log").write_text("x = 1\n") else None
    (tmp_path / "run.log").write_text("ftran_vt0_v = 0.1\n")
    (tmp_path / "fine_tran.dat").write_text("0 0\n1e-12 nan\n2e-12 0\n")
    with pytest.raises(km.MeasError):
        ft.main(["--dir", str(tmp_path)])

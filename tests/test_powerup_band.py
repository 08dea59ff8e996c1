"""Tests of the powerup_band post script on records of known frequency."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import kfmeas as km  # noqa: E402
import powerup_band_post as pb  # noqa: E402

DT = 0.5e-12
LOG = "lt_op = 7.885e-01\nlt_pu = {lt_pu}\n"


def record(tmp_path, f_low, f_high, drift=0.0, lt_pu="7.885e-01"):
    """A 0.4 V sine at f_low to 8 ns and f_high after (drift: relative rise of f_high per ns),
    written as the deck writes it, with the deck's printed ladder tops."""
    t = np.arange(0, 16e-9, DT)
    f = np.where(t < 8e-9, f_low, f_high * (1 + drift * (t - 8e-9) / 1e-9))
    phase = 2 * math.pi * np.cumsum(f) * DT
    vd = 0.4 * np.sin(phase)
    cols = [vd, np.full_like(t, 0.5), np.full_like(t, 0.3), np.full_like(t, 0.1), np.full_like(t, 0.789)]
    np.savetxt(tmp_path / "powerup_band.dat", np.column_stack([x for c in cols for x in (t, c)]))
    (tmp_path / "run.log").write_text(LOG.format(lt_pu=lt_pu))
    return ["--data", str(tmp_path / "powerup_band.dat"), "--log", str(tmp_path / "run.log")]


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_band_ends_and_ladder(tmp_path, capsys):
    assert pb.main(record(tmp_path, 21.8e9, 26.6e9)) == 0
    fig = figures(capsys.readouterr().out)
    assert fig["f_low_ghz"] == pytest.approx(21.8, rel=2e-4)
    assert fig["f_high_ghz"] == pytest.approx(26.6, rel=2e-4)
    assert fig["lt_pu_err_pct"] == 0
    assert fig["vg2_high_v"] == pytest.approx(0.3)


def test_ladder_left_low_shows(tmp_path, capsys):
    pb.main(record(tmp_path, 23.3e9, 26.6e9, lt_pu="2.700e-01"))
    assert figures(capsys.readouterr().out)["lt_pu_err_pct"] == pytest.approx(65.76, abs=0.01)


def test_unsettled_level_fails(tmp_path):
    with pytest.raises(km.MeasError):
        pb.main(record(tmp_path, 21.8e9, 26.6e9, drift=2e-3))


def test_unprinted_ladder_top_fails(tmp_path):
    args = record(tmp_path, 21.8e9, 26.6e9)
    (tmp_path / "run.log").write_text("lt_op = 7.885e-01\n")
    with pytest.raises(km.MeasError):
        pb.main(args)

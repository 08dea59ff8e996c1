"""Tests of the boost-loop return ratio on a diode with a known returned fraction."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import boost_post as bp  # noqa: E402
import kfmeas as km  # noqa: E402


def diode_v(i):
    """Square-law diode: I = 1 mA/V^2 (V - 0.4)^2."""
    return 0.4 + np.sqrt(i / 1e-3)


def write_case(d, fractions, i_pin=100e-6):
    """Reference curve, and one level per returned fraction T (pin current (1 - T) I_ref)."""
    iref = np.arange(0.4 * i_pin, 2 * i_pin + 1e-12, 0.25e-6)
    np.savetxt(d / "boost_ref.dat", np.column_stack([iref, diode_v(iref)]))
    rows = []
    for k, frac in enumerate(fractions):
        ipin = np.arange(i_pin - 1e-6, i_pin + 1e-6 + 1e-12, 0.5e-6)
        v = diode_v(ipin / (1 - frac))
        vg = 0.05 * k
        rows += [[i, vv, i, vg] for i, vv in zip(ipin, v)]
    np.savetxt(d / "boost_pin.dat", np.array(rows))


def run(d, capsys):
    assert bp.main(["--dir", str(d)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    return {k: float(v) for k, v in out.items()}


@pytest.mark.parametrize("order", [[0.0, 0.1, 0.2], [0.2, 0.1, 0.0]])
def test_known_return_ratio_either_order(tmp_path, capsys, order):
    write_case(tmp_path, order)
    out = run(tmp_path, capsys)
    assert abs(out["boost_gain_max"] - 0.2) < 0.003      # 0.1 or 0.4 (a factor of 2) fails
    assert abs(out["boost_gain_vg2_v"] - 0.05 * order.index(0.2)) < 1e-6
    assert abs(out["boost_ua_max"] - 25.0) < 0.3         # 100 uA / (1 - 0.2) - 100 uA


def test_pin_current_taken_from_the_levels(tmp_path, capsys):
    write_case(tmp_path, [0.0, 0.2], i_pin=200e-6)
    out = run(tmp_path, capsys)
    assert abs(out["boost_gain_max"] - 0.2) < 0.003
    assert abs(out["boost_ua_max"] - 50.0) < 0.6         # 200 uA / (1 - 0.2) - 200 uA


def test_no_return_reads_zero(tmp_path, capsys):
    write_case(tmp_path, [0.0, 0.0])
    assert abs(run(tmp_path, capsys)["boost_gain_max"]) < 0.003


def test_garbled_level_file_fails(tmp_path):
    write_case(tmp_path, [0.0, 0.2])
    with open(tmp_path / "boost_pin.dat", "a") as fh:
        fh.write("1e-4 0.7\n")
    with pytest.raises(km.MeasError):
        bp.main(["--dir", str(tmp_path)])


def test_missing_reference_fails(tmp_path):
    write_case(tmp_path, [0.0, 0.2])
    os.remove(tmp_path / "boost_ref.dat")
    with pytest.raises(km.MeasError):
        bp.main(["--dir", str(tmp_path)])

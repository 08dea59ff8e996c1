import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import merge_fingers  # noqa: E402

SCHEMATIC = """* two devices, a resistor and a capacitor
.subckt cell a b g vss
XM1 a g vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1p as=1p pd=6u ps=6u
XM2 b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=1p as=1p pd=6u ps=6u
XR1 a b vss rppd w=1u l=10u b=0
XC1 a b cap_cmim w=3u l=3u
.ends cell
"""

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.7p pd=4.7u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.7p pd=4.7u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X3 b a vss vss sg13_lv_nmos ad=0.7p pd=4.7u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X4 b a vss rppd l=10u w=1u b=0
X5 a b cap_cmim l=3u w=3u
Cw0 a b 1.5e-15
.ends cell
"""


def write(tmp_path, schematic, extracted):
    (tmp_path / "s.spice").write_text(schematic)
    (tmp_path / "e.spice").write_text(extracted)
    return str(tmp_path / "s.spice"), str(tmp_path / "e.spice")


def test_fingers_summed_dummy_dropped_wiring_kept(tmp_path):
    text = merge_fingers.merge(*write(tmp_path, SCHEMATIC, EXTRACTED))
    lines = text.splitlines()
    m1 = next(line for line in lines if line.startswith("XM1 "))
    assert "w=4u" in m1 and "ng=2" in m1
    # junction areas follow the nets: a is the drain of X0 and the source of X1
    assert "ad=0.8p" in m1 and "as=1.4p" in m1
    assert not any(line.startswith("X2 ") for line in lines)
    assert "Cw0 a b 1.5e-15" in lines
    assert any(line.startswith("XR1 b a vss rppd") for line in lines)
    assert lines[0].startswith(".subckt cell") and lines[-1] == ".ends"


def test_missing_device_fails(tmp_path):
    extracted = EXTRACTED.replace("X3 b a vss vss", "X3 b g vss vss")
    with pytest.raises(ValueError, match="matches no schematic device"):
        merge_fingers.merge(*write(tmp_path, SCHEMATIC, extracted))


def test_short_device_fails(tmp_path):
    # one of XM1's two fingers drawn 1u wide
    extracted = EXTRACTED.replace("ps=2.4u w=2u l=0.13u pre_layout=0\nX2", "ps=2.4u w=1u l=0.13u pre_layout=0\nX2")
    with pytest.raises(ValueError, match="drawn w"):
        merge_fingers.merge(*write(tmp_path, SCHEMATIC, extracted))


BANDGAP = """* two npn13G2 in parallel and a resistor in two halves
.subckt ref ra rq vss
XQ1a ra ra vss vss npn13G2 Nx=1 selft=0
XQ1b ra ra vss vss npn13G2 Nx=1 selft=0
XQ2 rq rq vss vss npn13G2 Nx=10 selft=0
XR1 ra r1 vss rppd w=0.5u l=50u b=0
XR2 r1 vss vss rppd w=0.5u l=50u b=0
.ends ref
"""

BANDGAP_EXTRACTED = """* ref, extracted by Magic
.subckt ref ra rq vss
X0 rq rq vss vss npn13g2 nx=10
X1 ra ra vss vss npn13g2 nx=1
X2 ra ra vss vss npn13g2 nx=1
X3 ra net_2_75_194_69 vss rppd l=50u w=0.5u b=0
X4 vss net_2_75_194_69 vss rppd l=50u w=0.5u b=0
Cw0 net_2_75_194_69 vss 1e-15
.ends ref
"""


def test_parallel_npn_and_series_halves(tmp_path):
    lines = merge_fingers.merge(*write(tmp_path, BANDGAP, BANDGAP_EXTRACTED)).splitlines()
    for name in ("XQ1a ra ra vss vss npn13G2 Nx=1 selft=0", "XQ1b ra ra vss vss npn13G2 Nx=1 selft=0",
                 "XQ2 rq rq vss vss npn13G2 Nx=10 selft=0"):
        assert name in lines
    assert any(line.startswith("XR1 ra r1 vss rppd") for line in lines)
    assert any(line.startswith("XR2 vss r1 vss rppd") for line in lines)
    assert "Cw0 r1 vss 1e-15" in lines


def test_npn_count_differs(tmp_path):
    extracted = BANDGAP_EXTRACTED.replace("X2 ra ra vss vss npn13g2 nx=1\n", "")
    with pytest.raises(ValueError, match="npn13G2s"):
        merge_fingers.merge(*write(tmp_path, BANDGAP, extracted))

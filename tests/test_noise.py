"""Short tests of the noise bench's measurement code (meas/noise_post.py) on known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import noise_post as npost  # noqa: E402
import kfmeas as km  # noqa: E402


def rlc(f, f0, q, r):
    f = np.asarray(f, float)
    return r / (1 + 1j * q * (f / f0 - f0 / f))


def test_fm_noise_one_gate_known_answer():
    # 100 nV/rtHz on one gate at 5 GHz/V: S_f = (500 Hz)^2/Hz, L = S_f / (2 fm^2)
    pn, sf = npost.fm_noise([5e9, 0, 0], [1e-14, 0, 0], [1e-14, 1e-14, 0])
    assert sf == pytest.approx(2.5e5, rel=1e-9)
    assert pn == pytest.approx(10 * math.log10(2.5e5 / 2e14), abs=1e-6)   # -89.03 dBc/Hz
    pn2, _ = npost.fm_noise([10e9, 0, 0], [1e-14, 0, 0], [1e-14, 1e-14, 0])
    assert pn2 - pn == pytest.approx(6.02, abs=0.01)                     # twice the gain: +6 dB


def test_fm_noise_correlation_sign():
    s = [1e-14, 1e-14, 0]
    k = [4e9, 4e9, 0]
    # fully correlated gates (difference silent) add in amplitude: 4x one gate's power
    pn_c, sf_c = npost.fm_noise(k, s, [0, 1e-14, 1e-14])
    # anti-correlated (difference 4x) cancel
    with pytest.raises(km.MeasError):
        npost.fm_noise(k, s, [4e-14, 1e-14, 1e-14])
    # uncorrelated (difference = sum) add in power: 2x
    pn_u, sf_u = npost.fm_noise(k, s, [2e-14, 1e-14, 1e-14])
    assert sf_c == pytest.approx(2 * sf_u, rel=1e-9)
    assert pn_c - pn_u == pytest.approx(3.01, abs=0.01)


def test_fm_noise_bad_input_fails():
    with pytest.raises(km.MeasError):
        npost.fm_noise([1e9, 1e9], [1e-14, 1e-14], [0, 0, 0])
    with pytest.raises(km.MeasError):
        npost.fm_noise([1e9, 0, 0], [-1e-14, 0, 0], [0, 0, 0])


def test_tank_at_running_frequency():
    # a parallel RLC at 27 GHz, Q 5, 600 ohm, made to resonate at 24.5 GHz by C_eff
    f = np.linspace(24.4e9, 24.6e9, 201)
    f0, q0, r = 27e9, 5.0, 600.0
    z = rlc(f, f0, q0, r)
    ceff, rp, q = npost.tank_at(f, z.real, z.imag, 24.5e9)
    c0 = q0 / (2 * math.pi * f0 * r)
    want_c = c0 * ((f0 / 24.5e9) ** 2 - 1)
    assert ceff == pytest.approx(want_c, rel=1e-3)
    assert rp == pytest.approx(r, rel=1e-3)
    # Q at the new resonance: w (C0 + C_eff) R
    assert q == pytest.approx(2 * math.pi * 24.5e9 * (c0 + want_c) * r, rel=2e-3)
    with pytest.raises(km.MeasError):
        npost.tank_at(f, z.real, z.imag, 25e9)           # outside the scan
    with pytest.raises(km.MeasError):
        npost.tank_at(f, -z.real, z.imag, 24.5e9)        # not lossy


def test_leeson_known_answer():
    # F = 2, Ps = 0.5^2 / (2 * 500) = 250 uW, f0 / (2 Q fm) = 24e9 / (2 * 5 * 1e7) = 240
    pn, fn, ps = npost.leeson(24e9, 5.0, 500.0, 0.5, 2e-22, 1e-22, 27.0)
    assert fn == pytest.approx(2.0)
    assert ps == pytest.approx(250e-6)
    want = 10 * math.log10(2 * 2 * 1.380649e-23 * 300.15 / 250e-6 * 240 ** 2)
    assert pn == pytest.approx(want, abs=1e-9)


def test_read_figures_missing_or_failed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_failed = 0\npt0_vt_v = 0.1\n")
    with pytest.raises(km.MeasError):
        npost.read_figures(str(log))
    lines = ["noise_failed = 1"] + [f"pt{k}_{n} = 1" for k in (0, 1, 2) for n in npost.PER_POINT]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(km.MeasError):
        npost.read_figures(str(log))
    lines[0] = "noise_failed = 0"
    lines[3] = "pt0_ceff_f = garbled"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(km.MeasError):
        npost.read_figures(str(log))

"""Post script of the noise bench: phase noise at 10 MHz offset, an estimate from .noise."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

K_B = 1.380649e-23
OFFSET = 10e6
POINTS = (0, 1, 2)
SWING_WINDOW = (4e-9, 6e-9)
SETTLE_TOL = 2e-3
PER_POINT = ("vt_v", "fosc_hz", "ceff_f", "s_off_a2_hz", "s_on_a2_hz",
             "kvg1_hz_per_v", "kvg2_hz_per_v", "kvg3_hz_per_v",
             "sv11_v2_hz", "sv22_v2_hz", "sv33_v2_hz", "sd12_v2_hz", "sd13_v2_hz", "sd23_v2_hz")


def leeson(f0, q, rp, amp, s_on, s_off, temp_c, offset=OFFSET):
    """L(offset) in dBc/Hz: 2 F k T / Ps (f0 / (2 Q offset))^2, Ps = amp^2 / (2 rp)."""
    if min(f0, q, rp, amp, s_on, s_off) <= 0:
        raise km.MeasError("Leeson terms must be positive")
    f_noise = s_on / s_off
    ps = amp ** 2 / (2 * rp)
    tk = temp_c + 273.15
    return 10 * math.log10(2 * f_noise * K_B * tk / ps * (f0 / (2 * q * offset)) ** 2), f_noise, ps


def fm_noise(kvg, sv, sdiff, offset=OFFSET):
    """L(offset) in dBc/Hz of the FM by three correlated gate noises.

    kvg: df/dvg of each gate (Hz/V); sv: each gate's noise density (V^2/Hz); sdiff: the
    densities of the differences (1-2, 1-3, 2-3), from which the cross terms are
    S_ij = (S_i + S_j - S_i-j) / 2. S_f = sum K_i K_j S_ij; L = S_f / (2 offset^2)."""
    k = np.asarray(kvg, float)
    s = np.asarray(sv, float)
    if k.shape != (3,) or s.shape != (3,) or len(sdiff) != 3:
        raise km.MeasError("three gates expected")
    if np.any(s < 0) or min(sdiff) < 0:
        raise km.MeasError("negative noise density")
    m = np.diag(s)
    for (i, j), sd in zip(((0, 1), (0, 2), (1, 2)), sdiff):
        m[i, j] = m[j, i] = 0.5 * (s[i] + s[j] - sd)
    sf = float(k @ m @ k)
    if sf <= 0:
        raise km.MeasError(f"FM noise density {sf:.3g} Hz^2/Hz is not positive")
    return 10 * math.log10(sf / (2 * offset ** 2)), sf


def tank_at(f, zr, zi, fosc):
    """(C_eff, Rp, Q) of the rest of the circuit at the running frequency: C_eff =
    -Im(Y(fosc)) / (2 pi fosc) makes it resonate at fosc; Rp = 1 / Re(Y(fosc)); Q =
    fosc / (2 G) dB/df, B the susceptance with C_eff in. C_eff by kfmeas.c_eff, with the
    stricter scan that the slope needs: at least 5 points, f_osc inside the end points."""
    f = np.asarray(f, float)
    y = 1 / (np.asarray(zr, float) + 1j * np.asarray(zi, float))
    ceff = km.c_eff(f, y, fosc, min_points=5, inner=True, what="tank scan")
    g = float(np.interp(fosc, f, y.real))
    if g <= 0:
        raise km.MeasError(f"Re(Y) = {g:.3g} S at f_osc: not a lossy tank")
    b = y.imag + 2 * math.pi * f * ceff
    slope = float(np.interp(fosc, f, np.gradient(b, f)))
    return ceff, 1 / g, fosc * slope / (2 * g)


def read_figures(log):
    """The deck's "name = value" lines: a dict of floats. Fails on a missing figure."""
    vals = {}
    with open(log) as fh:
        for line in fh:
            m = re.match(r"^(\w+) = (\S+)\s*$", line)
            if m:
                try:
                    vals[m.group(1)] = float(m.group(2))
                except ValueError as exc:
                    raise km.MeasError(f"{log}: {line.strip()!r} is not a number") from exc
    need = ["noise_failed"] + [f"pt{k}_{n}" for k in POINTS for n in PER_POINT]
    missing = [n for n in need if n not in vals]
    if missing:
        raise km.MeasError(f"noise deck did not print {', '.join(missing[:6])}")
    if vals["noise_failed"] != 0:
        raise km.MeasError(f"{vals['noise_failed']:.0f} of the noise deck's steps failed")
    return vals


def point(d, vals, k, temp_c):
    """Figures of point k."""
    g = lambda n: vals[f"pt{k}_{n}"]  # noqa: E731
    t, (vd,) = km.read_wrdata(os.path.join(d, f"noise_swing{k}.dat"), 1)
    fosc, _ = km.settled(t, vd, SWING_WINDOW[0], SWING_WINDOW[1], SETTLE_TOL)
    amp = km.peak_swing(t, vd, SWING_WINDOW[0], SWING_WINDOW[1])
    ac = km.read_table(os.path.join(d, f"noise_ac{k}.dat"), 3)
    ceff, rp, q = tank_at(ac[:, 0], ac[:, 1], ac[:, 2], fosc)
    pn, fn, ps = leeson(fosc, q, rp, amp, g("s_on_a2_hz"), g("s_off_a2_hz"), temp_c)
    kvg = [g(f"kvg{n}_hz_per_v") for n in (1, 2, 3)]
    sv = [g(f"sv{n}{n}_v2_hz") for n in (1, 2, 3)]
    pn_seg, sf = fm_noise(kvg, sv, [g("sd12_v2_hz"), g("sd13_v2_hz"), g("sd23_v2_hz")])
    total = 10 * math.log10(10 ** (pn / 10) + 10 ** (pn_seg / 10))
    return {"vt_v": g("vt_v"), "f_ghz": fosc / 1e9, "swing_v": amp, "q": q, "rp_ohm": rp,
            "ceff_ff": ceff * 1e15, "noise_factor": fn, "ps_uw": ps * 1e6,
            "kvg1_ghz_per_v": kvg[0] / 1e9, "kvg2_ghz_per_v": kvg[1] / 1e9,
            "kvg3_ghz_per_v": kvg[2] / 1e9, "vn1_nv": math.sqrt(sv[0]) * 1e9,
            "vn2_nv": math.sqrt(sv[1]) * 1e9, "vn3_nv": math.sqrt(sv[2]) * 1e9,
            "pn_10m_dbc": pn, "pn_seg_10m_dbc": pn_seg, "pn_total_10m_dbc": total}


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vals = read_figures(os.path.join(d, "run.log"))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    pts = [point(d, vals, k, temp_c) for k in POINTS]
    for k, p in zip(POINTS, pts):
        for name, v in p.items():
            print(f"at{k}_{name} = {v:.4f}")
    for name in ("pn_10m_dbc", "pn_seg_10m_dbc", "pn_total_10m_dbc"):
        worst = max(pts, key=lambda p: p[name])
        print(f"{name} = {worst[name]:.2f}")
        print(f"{name.replace('_dbc', '')}_vt_v = {worst['vt_v']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (km.MeasError, OSError, ValueError) as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        sys.exit(1)

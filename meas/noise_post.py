"""Post script of the noise bench: the Leeson estimate of phase noise at 10 MHz offset.

Reads the figures that benches/noise.sp printed (run.log in $SIGNOFF_DIR) and its swing
record noise_swing.dat, and prints pn_10m_dbc with the terms that made it. This is an
estimate from .noise (ngspice has no periodic noise analysis), and says so.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

K_B = 1.380649e-23
OFFSET = 10e6
NEEDED = ("f0_hz", "rp_ohm", "q_tank", "s_off_a2_hz", "s_on_a2_hz")


def leeson(f0, q, rp, amp, s_on, s_off, temp_c, offset=OFFSET):
    """L(offset) in dBc/Hz: 2 F k T / Ps (f0 / (2 Q offset))^2, Ps = amp^2 / (2 rp)."""
    if min(f0, q, rp, amp, s_on, s_off) <= 0:
        raise km.MeasError("Leeson terms must be positive")
    f_noise = s_on / s_off
    ps = amp ** 2 / (2 * rp)
    tk = temp_c + 273.15
    return 10 * math.log10(2 * f_noise * K_B * tk / ps * (f0 / (2 * q * offset)) ** 2), f_noise, ps


def read_figures(log):
    vals = {}
    with open(log) as fh:
        for line in fh:
            m = re.match(r"^(\w+) = (\S+)\s*$", line)
            if m and m.group(1) in NEEDED:
                vals[m.group(1)] = float(m.group(2))
    missing = [k for k in NEEDED if k not in vals]
    if missing:
        raise km.MeasError(f"noise deck did not print {', '.join(missing)}")
    return vals


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    v = read_figures(os.path.join(d, "run.log"))
    t, (vd,) = km.read_wrdata(os.path.join(d, "noise_swing.dat"), 1)
    amp = km.peak_swing(t, vd, 4e-9, t[-1])
    pn, fn, ps = leeson(v["f0_hz"], v["q_tank"], v["rp_ohm"], amp, v["s_on_a2_hz"],
                        v["s_off_a2_hz"], float(os.environ.get("SIGNOFF_TEMP", "27")))
    print(f"swing_v = {amp:.4f}")
    print(f"noise_factor = {fn:.4f}")
    print(f"ps_uw = {ps * 1e6:.3f}")
    print(f"pn_10m_dbc = {pn:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (km.MeasError, OSError, ValueError) as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        sys.exit(1)

"""Post script of the top bench: LO swing at the mixer and the division ratio."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

LEVELS = [(0.1, 11e-9, 29e-9), (0.55, 32e-9, 50e-9), (1.0, 53e-9, 71e-9)]


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vtest = float(os.environ["SIGNOFF_VTEST"])
    t, (vlo, vdiv, isup, itst) = km.read_wrdata(os.path.join(d, "top.dat"), 4)
    los, errs = [], []
    for vt, t0, t1 in LEVELS:
        tag = f"{vt:.2f}".replace(".", "p")
        f_lo = km.frequency(t, vlo, t0, t1)
        r = km.division_ratio(t, vlo, vdiv, t0, t1, 0.0, vdd / 2)
        lo = km.peak_swing(t, vlo, t0, t1)
        sel = (t >= t0) & (t <= t1)
        p = (vdd * np.trapezoid(isup[sel], t[sel]) + vtest * np.trapezoid(itst[sel], t[sel])) / (t1 - t0)
        print(f"f_lo_ghz_{tag} = {f_lo / 1e9:.5f}")
        print(f"ratio_{tag} = {r:.4f}")
        print(f"lo_mv_{tag} = {lo * 1e3:.2f}")
        print(f"p_test_mw_{tag} = {p * 1e3:.3f}")
        los.append(lo)
        errs.append(abs(r - 128))
    print(f"lo_min_mv = {min(los) * 1e3:.2f}")
    print(f"ratio_err = {max(errs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (km.MeasError, KeyError) as exc:
        print(f"top_post: {exc}", file=sys.stderr)
        sys.exit(1)

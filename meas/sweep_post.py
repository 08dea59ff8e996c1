"""Post script of the sweep bench: figures of the vtune staircase from sweep.dat."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

# the staircase of benches/sweep.sp
T_EN = 0.5e-9         # en starts to rise
FIRST_END = 8e-9      # level 0 (0.1 V) is held from 0 to 8 ns
STEP = 4e-9           # each later level is held 4 ns
LEVELS = 19           # 0.1 to 1.0 V in 0.05 V
WINDOW = 2e-9         # measured over the last 2 ns of each level
SETTLE_TOL = 5e-4     # the two halves of the window agree within 0.05% (12 MHz at 24 GHz)
SWING_TOL = 0.03     # and their swings within 3%
BAND = (22.5e9, 25.5e9)


def level_windows(first=FIRST_END, step=STEP, window=WINDOW):
    ends = [first + k * step for k in range(LEVELS)]
    return [(e - window, e) for e in ends]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sweep.dat"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    ap.add_argument("--vtest", type=float, default=float(os.environ.get("SIGNOFF_VTEST", "nan")))
    ap.add_argument("--first", type=float, default=FIRST_END, help="end of the first level (s)")
    ap.add_argument("--step", type=float, default=STEP, help="length of each later level (s)")
    ap.add_argument("--window", type=float, default=WINDOW, help="measured window at each level's end (s)")
    args = ap.parse_args(argv)
    if not np.isfinite(args.vdd):
        raise km.MeasError("supply voltage unknown (SIGNOFF_VDD unset)")
    if not np.isfinite(args.vtest):
        raise km.MeasError("test supply voltage unknown (SIGNOFF_VTEST unset)")
    t, (vd, vlo, isup, itst, vdsa, vdsb, vg1, vg2, vg3) = km.read_wrdata(args.data, 9)
    vt = np.round(0.1 + 0.05 * np.arange(LEVELS), 3)
    f, sw, lo, pw, dset, vgs = [], [], [], [], [], []
    for (t0, t1) in level_windows(args.first, args.step, args.window):
        fk, dk = km.settled(t, vd, t0, t1, SETTLE_TOL)
        f.append(fk)
        dset.append(dk)
        sw.append(km.peak_swing(t, vd, t0, t1))
        sa = km.peak_swing(t, vd, t0, 0.5 * (t0 + t1))
        sb = km.peak_swing(t, vd, 0.5 * (t0 + t1), t1)
        if abs(sb - sa) > SWING_TOL * sb:
            raise km.MeasError(f"swing not settled in {t0:.4g}..{t1:.4g}: halves {sa:.4f} and {sb:.4f} V")
        lo.append(km.peak_swing(t, vlo, t0, t1))
        sel = (t >= t0) & (t <= t1)
        # mean power from both supplies over the window (trapezoidal average)
        p = args.vdd * np.trapezoid(isup[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        p += args.vtest * np.trapezoid(itst[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        pw.append(p)
        vgs.append([float(np.mean(v[sel])) for v in (vg1, vg2, vg3)])
    f = np.array(f)
    sw = np.array(sw)
    fig = km.tuning_figures(vt, f, BAND)
    inb = (f >= BAND[0]) & (f <= BAND[1])
    if np.count_nonzero(inb) < 2:
        raise km.MeasError("fewer than two tuning levels inside the band")
    out = os.path.join(os.path.dirname(os.path.abspath(args.data)), "sweep_steps.csv")
    with open(out, "w") as fh:
        fh.write("vtune_v,f_ghz,swing_v,lo_mv,p_mw,settle_pct,vg1_v,vg2_v,vg3_v\n")
        for k in range(LEVELS):
            fh.write(f"{vt[k]:.2f},{f[k]/1e9:.5f},{sw[k]:.4f},{lo[k]*1e3:.1f},{pw[k]*1e3:.3f},{dset[k]*100:.4f},{vgs[k][0]:.4f},{vgs[k][1]:.4f},{vgs[k][2]:.4f}\n")
    # pair stress from the en edge on: Vds of either device, and Vgd (= the swing, either sign)
    on = t >= T_EN
    print(f"f_low_ghz = {f[0] / 1e9:.5f}")
    print(f"f_high_ghz = {f[-1] / 1e9:.5f}")
    print(f"rise_min_mhz = {fig['rise_min'] / 1e6:.3f}")
    print(f"kvco_ratio = {fig['kvco_ratio']:.4f}")
    print(f"kvco_max_ghz_per_v = {fig['kvco_max'] / 1e9:.4f}")
    print(f"kvco_min_ghz_per_v = {fig['kvco_min'] / 1e9:.4f}")
    print(f"swing_min_v = {np.min(sw[inb]):.4f}")
    print(f"swing_max_v = {np.max(sw[inb]):.4f}")

    # the swing at the band's edges themselves, between the levels around each; an edge
    # outside the sweep's range prints no figure, so its rows fail
    edges = {}
    for name, fe in (("low", BAND[0]), ("high", BAND[1])):
        try:
            edges[name] = km.at_frequency(f, sw, fe)
        except km.MeasError as exc:
            print(f"sweep_post: no swing at the band's {name} edge: {exc}", file=sys.stderr)
            continue
        print(f"swing_edge_{name}_v = {edges[name]:.4f}")
    if len(edges) == 2:
        print(f"swing_edge_min_v = {min(edges.values()):.4f}")
        print(f"swing_edge_max_v = {max(edges.values()):.4f}")
    print(f"p_mw = {max(pw) * 1e3:.4f}")
    print(f"lo_min_mv = {min(lo) * 1e3:.2f}")
    print(f"settle_max_pct = {max(dset) * 100:.5f}")
    print(f"vds_pair_max_v = {max(np.max(vdsa[on]), np.max(vdsb[on]), np.max(np.abs(vd[on]))):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"sweep_post: {exc}", file=sys.stderr)
        sys.exit(1)

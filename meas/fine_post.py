"""Post script of the fine bench: the oscillator's tuning curve from .ac, at 5 mV steps."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

VT0, VT1, VSTEP = 0.1, 1.0, 0.005    # the bench's tuning grid
SPAN = 5                             # tuning gain over 5 steps = 25 mV
BAND = (22.5e9, 25.5e9)
N_CAL = 3                            # calibration points
CAL_WINDOW = (4.5e-9, 6.5e-9)        # the calibration transient's settled part
CAL_TOL = 1e-3                       # its two halves agree within 0.1%


def resonance(f, zr, zi):
    """(f0, Q, Rp) of one scan: f0 at the falling zero of Im(Z), Q = f0/2 |dphi/df| there,
    Rp = Re(Z) there. Exactly one falling zero must lie inside the scan."""
    f = np.asarray(f, float)
    zr = np.asarray(zr, float)
    zi = np.asarray(zi, float)
    idx = np.nonzero((zi[:-1] > 0) & (zi[1:] <= 0))[0]
    if len(idx) != 1:
        raise km.MeasError(f"{len(idx)} falling zeros of Im(Z) in {f[0]:.6g}..{f[-1]:.6g} Hz, expected 1")
    i = int(idx[0])
    a = zi[i] / (zi[i] - zi[i + 1])
    f0 = f[i] + a * (f[i + 1] - f[i])
    rp = zr[i] + a * (zr[i + 1] - zr[i])
    if rp <= 0:
        raise km.MeasError(f"Re(Z) = {rp:.4g} ohm at the resonance: not a parallel resonance")
    phi = np.unwrap(np.arctan2(zi, zr))
    dphi = np.gradient(phi, f)
    slope = dphi[i] + a * (dphi[i + 1] - dphi[i])
    return float(f0), float(0.5 * f0 * abs(slope)), float(rp)


def calibration(t, vd, f, zr, zi, window=CAL_WINDOW, tol=CAL_TOL):
    """(f_osc, C_eff): the oscillator's frequency over the settled window of vd(t), and the
    capacitance across p/n that the rest of the circuit lacks there,
    C_eff = -Im(1/Z(f_osc)) / (2 pi f_osc) on the .ac scan (f, zr, zi), by kfmeas.c_eff
    (at least 3 points, f_osc anywhere in the scan)."""
    fosc, _ = km.settled(t, vd, window[0], window[1], tol)
    y = 1 / (np.asarray(zr, float) + 1j * np.asarray(zi, float))
    return float(fosc), km.c_eff(f, y, fosc, what="calibration scan")


def ceff_along(vt, vt_cal, c_cal):
    """C_eff at each vtune: linear between the calibration points, held beyond them."""
    vt_cal = np.asarray(vt_cal, float)
    if len(vt_cal) < 1 or np.any(np.diff(vt_cal) <= 0):
        raise km.MeasError("calibration points must rise in vtune")
    return np.interp(vt, vt_cal, c_cal)


def add_capacitance(f, zr, zi, cap):
    """Re and Im of Z with a capacitance cap placed across it."""
    z = np.asarray(zr, float) + 1j * np.asarray(zi, float)
    z2 = 1 / (1 / z + 2j * math.pi * np.asarray(f, float) * cap)
    return z2.real, z2.imag


def read_sweep_steps(path):
    """(vtune, f) in Hz from a sweep_steps.csv of the sweep bench."""
    data = km.read_csv_columns(path, ("vtune_v", "f_ghz"))
    return data[:, 0], data[:, 1] * 1e9


def sweep_difference(vt, f0, vt_sweep, f_sweep):
    """Largest |f0 / f_sweep - 1| at the sweep's levels (f0 taken at the nearest fine point,
    which must lie within 1 mV): returns (relative difference with its sign, vtune)."""
    vt = np.asarray(vt, float)
    err = []
    for v, fs in zip(vt_sweep, f_sweep):
        i = int(np.argmin(np.abs(vt - v)))
        if abs(vt[i] - v) > 1e-3:
            raise km.MeasError(f"sweep level {v} V is not on the fine grid")
        err.append(f0[i] / fs - 1)
    j = int(np.argmax(np.abs(err)))
    return float(err[j]), float(vt_sweep[j])


def check_grid(vt):
    """The tuning points must be the bench's whole grid, in order."""
    vt = np.asarray(vt, float)
    want = VT0 + VSTEP * np.arange(int(round((VT1 - VT0) / VSTEP)) + 1)
    if len(vt) != len(want):
        raise km.MeasError(f"{len(vt)} tuning points, expected {len(want)} ({VT0} to {VT1} V in {VSTEP} V)")
    if np.max(np.abs(vt - want)) > 1e-6:
        raise km.MeasError("tuning points are not the bench's grid")


def curve_figures(vt, f0, span=SPAN, band=BAND):
    """Figures of a fine tuning curve f0(vt) on a uniform grid.

    rise_min: least f0 step between adjacent points (Hz; keeps its sign), rise_min_vt: the
    lower vtune of that step. The tuning gain is taken over `span` steps, (f[i+span] -
    f[i]) / (vt[i+span] - vt[i]), i.e. the mean of `span` adjacent one-step slopes; a span
    counts where its mid frequency lies in the band. Returns a dict with kvco_max,
    kvco_min, kvco_ratio (inf when a span in band has no rise), n_band."""
    vt = np.asarray(vt, float)
    f0 = np.asarray(f0, float)
    if vt.shape != f0.shape or vt.ndim != 1 or len(vt) < span + 2:
        raise km.MeasError("tuning curve too short or of unequal length")
    if np.any(np.diff(vt) <= 0):
        raise km.MeasError("tuning voltage must rise")
    if not np.all(np.isfinite(f0)):
        raise km.MeasError("non-finite frequency")
    df = np.diff(f0)
    j = int(np.argmin(df))
    k = (f0[span:] - f0[:-span]) / (vt[span:] - vt[:-span])
    fmid = 0.5 * (f0[span:] + f0[:-span])
    inb = (fmid >= band[0]) & (fmid <= band[1])
    if np.count_nonzero(inb) < 2:
        raise km.MeasError(f"only {np.count_nonzero(inb)} tuning spans inside the band")
    kb = k[inb]
    kmax, kmin = float(np.max(kb)), float(np.min(kb))
    ratio = kmax / kmin if kmin > 0 else math.inf
    return dict(rise_min=float(df[j]), rise_min_vt=float(vt[j]), kvco_max=kmax, kvco_min=kmin,
                kvco_ratio=ratio, n_band=int(np.count_nonzero(inb)))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--sweep", help="sweep_steps.csv of a sweep run at the same corner")
    args = ap.parse_args(argv)
    cal_blocks = km.read_ac_blocks(os.path.join(args.dir, "fine_cal_ac.dat"), 2)
    if len(cal_blocks) != N_CAL:
        raise km.MeasError(f"{len(cal_blocks)} calibration scans, expected {N_CAL}")
    cal = []
    for k, (vtc, fc, (zrc, zic)) in enumerate(cal_blocks):
        tcal, (vdcal,) = km.read_wrdata(os.path.join(args.dir, f"fine_cal_tran{k}.dat"), 1)
        cal.append((vtc, *calibration(tcal, vdcal, fc, zrc, zic)))
    blocks = km.read_ac_blocks(os.path.join(args.dir, "fine_ac.dat"), 2)
    vt = np.array([b[0] for b in blocks])
    check_grid(vt)
    ceff = ceff_along(vt, [c[0] for c in cal], [c[2] for c in cal])
    res = np.array([resonance(f, *add_capacitance(f, zr, zi, ck))
                    for (_, f, (zr, zi)), ck in zip(blocks, ceff)])
    f0, q, rp = res[:, 0], res[:, 1], res[:, 2]
    tseg, (vg1, vg2, vg3) = km.read_wrdata(os.path.join(args.dir, "fine_seg.dat"), 3)
    if len(tseg) != len(vt) or np.max(np.abs(tseg - vt)) > 1e-6:
        raise km.MeasError("fine_seg.dat is not on the tuning grid of fine_ac.dat")
    fig = curve_figures(vt, f0)
    with open(os.path.join(args.dir, "fine_curve.csv"), "w") as fh:
        fh.write("vtune_v,vg1_v,vg2_v,vg3_v,f0_ghz,q,rp_ohm\n")
        for i in range(len(vt)):
            fh.write(f"{vt[i]:.3f},{vg1[i]:.5f},{vg2[i]:.5f},{vg3[i]:.5f},{f0[i]/1e9:.6f},{q[i]:.4f},{rp[i]:.2f}\n")
    iq = int(np.argmin(q))
    print(f"fine_rise_min_mhz = {fig['rise_min'] / 1e6:.4f}")
    print(f"fine_rise_min_vt_v = {fig['rise_min_vt']:.3f}")
    print(f"fine_kvco_ratio = {fig['kvco_ratio']:.4f}")
    print(f"fine_kvco_max_ghz_per_v = {fig['kvco_max'] / 1e9:.4f}")
    print(f"fine_kvco_min_ghz_per_v = {fig['kvco_min'] / 1e9:.4f}")
    print(f"f_fine_low_ghz = {f0[0] / 1e9:.5f}")
    print(f"f_fine_high_ghz = {f0[-1] / 1e9:.5f}")
    print(f"fine_q_min = {q[iq]:.4f}")
    print(f"fine_q_min_vt_v = {vt[iq]:.3f}")
    for k, (vtc, fosc, ck) in enumerate(cal, 1):
        print(f"fine_cal{k}_vt_v = {vtc:.4f}")
        print(f"fine_cal{k}_ghz = {fosc / 1e9:.5f}")
        print(f"fine_ceff{k}_ff = {ck * 1e15:.3f}")
    if args.sweep:
        err, verr = sweep_difference(vt, f0, *read_sweep_steps(args.sweep))
        print(f"fine_sweep_err_pct = {err * 100:.4f}")
        print(f"fine_sweep_err_vt_v = {verr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"fine_post: {exc}", file=sys.stderr)
        sys.exit(1)

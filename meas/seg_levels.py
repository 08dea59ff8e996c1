"""Gate drives of the segmenter bench (seg_dc) against those the whole-IP sweep recorded."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402


def read_steps(path):
    """vtune and the three gate drives (V) from a sweep_steps.csv."""
    data = km.read_csv_columns(path, ("vtune_v", "vg1_v", "vg2_v", "vg3_v"))
    return data[:, 0], data[:, 1:].T


def differences(vt_dc, gates_dc, vt_steps, gates_steps):
    """For each gate, (dc minus sweep at its largest |difference|, the vtune there)."""
    vt_dc = np.asarray(vt_dc, float)
    if np.any(np.diff(vt_dc) <= 0):
        raise km.MeasError("the .dc's vtune must rise")
    if min(vt_steps) < vt_dc[0] or max(vt_steps) > vt_dc[-1]:
        raise km.MeasError("the sweep's levels lie outside the .dc")
    out = []
    for gdc, gsw in zip(gates_dc, gates_steps):
        d = np.interp(vt_steps, vt_dc, gdc) - np.asarray(gsw, float)
        j = int(np.argmax(np.abs(d)))
        out.append((float(d[j]), float(vt_steps[j])))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("seg_dc")
    ap.add_argument("sweep")
    ap.add_argument("--tol-mv", type=float, default=5.0)
    args = ap.parse_args(argv)
    vt, gates = km.read_wrdata(os.path.join(args.seg_dc, "seg_dc_gates.dat"), 3)
    vts, gsteps = read_steps(os.path.join(args.sweep, "sweep_steps.csv"))
    worst = 0.0
    for n, (d, v) in enumerate(differences(vt, gates, vts, gsteps), 1):
        print(f"seg_sweep_dvg{n}_mv = {d * 1e3:.2f}")
        print(f"seg_sweep_dvg{n}_vt_v = {v:.2f}")
        worst = max(worst, abs(d))
    print(f"seg_sweep_dvg_max_mv = {worst * 1e3:.2f}")
    return 0 if worst * 1e3 <= args.tol_mv else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"seg_levels: {exc}", file=sys.stderr)
        sys.exit(1)

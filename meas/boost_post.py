"""Post script of the boost_loop bench: return ratio of kf_core's capped tail boost."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

POINTS = 5          # pin current points per vg2 level, centred on the bench's icore


def diode_curve(path):
    """Pin current against pin voltage with nothing returned (vg2 = 0)."""
    i, (v,) = km.read_wrdata(path, 1)
    if np.any(np.diff(v) <= 0):
        raise km.MeasError(f"{path}: pin voltage does not rise with current")
    return v, i


def pin_levels(path):
    """(vg2, pin current, pin voltage at that current, pin conductance) for each vg2 level;
    the pin current is the middle of the level's points."""
    data = km.read_table(path, 4)
    if len(data) % POINTS or len(data) < 2 * POINTS:
        raise km.MeasError(f"{path}: {len(data)} rows, expected whole levels of {POINTS}")
    levels = []
    for blk in data.reshape(-1, POINTS, 4):
        i, v, vg = blk[:, 0], blk[:, 1], blk[:, 3]
        if np.any(np.diff(i) <= 0):
            raise km.MeasError(f"{path}: pin current does not rise within a level")
        slope, _ = np.polyfit(v, i, 1)
        i_pin = float(np.mean(i))
        levels.append((float(np.mean(vg)), i_pin, float(np.interp(i_pin, i, v)), float(slope)))
    return levels


def return_ratio(ref_v, ref_i, i_pin, v1, y_pin):
    """T = 1 - Y_pin / g_diode, g_diode taken at the same pin voltage v1."""
    if not (ref_v[0] <= v1 <= ref_v[-1]):
        raise km.MeasError(f"pin voltage {v1:.4f} V outside the diode curve {ref_v[0]:.4f}..{ref_v[-1]:.4f} V")
    g = np.gradient(ref_i, ref_v)
    g1 = float(np.interp(v1, ref_v, g))
    if g1 <= 0:
        raise km.MeasError("diode conductance not positive")
    return 1.0 - y_pin / g1, float(np.interp(v1, ref_v, ref_i)) - i_pin


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    ref_v, ref_i = diode_curve(os.path.join(args.dir, "boost_ref.dat"))
    worst = None
    boost_max = 0.0
    for vg, i_pin, v1, y in pin_levels(os.path.join(args.dir, "boost_pin.dat")):
        t, boost = return_ratio(ref_v, ref_i, i_pin, v1, y)
        boost_max = max(boost_max, boost)
        if worst is None or t > worst[0]:
            worst = (t, vg)
    print(f"boost_gain_max = {worst[0]:.4f}")
    print(f"boost_gain_vg2_v = {worst[1]:.3f}")
    print(f"boost_ua_max = {boost_max * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"boost_post: {exc}", file=sys.stderr)
        sys.exit(1)

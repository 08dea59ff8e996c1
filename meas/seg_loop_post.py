"""Post script of the seg_loop bench: loop gain and phase margin of kf_seg's gate drivers."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

NCOL = 13
DRIVERS = (1, 2, 3)
POINTS = (0, 1, 2)
POINT_NAMES = {0: "lo", 1: "mid", 2: "hi"}
MIN_ROWS = 20


def read_blocks(path):
    """The bench's blocks, in file order: a list of dicts with driver, point, vt, vg, f and
    the complex arrays zvv, zxv, zvx, zxx.

    Raises MeasError on a missing file, a row that doesn't parse or has the wrong column
    count, a non-finite value, a block shorter than MIN_ROWS, a block whose driver, point,
    vtune or gate voltage changes inside it, or frequency that does not rise."""
    data = km.read_table(path, NCOL)
    # a new block starts where the frequency falls back (one .ac scan a block)
    starts = [0] + [i for i in range(1, len(data)) if data[i, 0] <= data[i - 1, 0]]
    ends = starts[1:] + [len(data)]
    blocks = []
    for a, b in zip(starts, ends):
        d = data[a:b]
        if len(d) < MIN_ROWS:
            raise km.MeasError(f"{path}: a block of {len(d)} rows (at least {MIN_ROWS})")
        for col, what in ((1, "driver"), (2, "point"), (3, "vtune"), (4, "gate voltage")):
            if np.ptp(d[:, col]) > 1e-9:
                raise km.MeasError(f"{path}: the {what} changes inside a block")
        blocks.append({
            "driver": int(round(d[0, 1])), "point": int(round(d[0, 2])),
            "vt": d[0, 3], "vg": d[0, 4], "f": d[:, 0],
            "zvv": d[:, 5] + 1j * d[:, 6], "zxv": d[:, 7] + 1j * d[:, 8],
            "zvx": d[:, 9] + 1j * d[:, 10], "zxx": d[:, 11] + 1j * d[:, 12],
        })
    return blocks


def check_complete(blocks):
    """Every (driver, point) once, and nothing else."""
    keys = [(b["driver"], b["point"]) for b in blocks]
    want = [(n, p) for n in DRIVERS for p in POINTS]
    if sorted(keys) != sorted(want):
        missing = sorted(set(want) - set(keys))
        raise km.MeasError(f"blocks {keys} are not each driver at each point once "
                           f"(missing {missing})")


def return_ratio(zvv, zxv, zvx, zxx):
    """Bode's return ratio of the transconductance from node x into node v, from the
    two nodes' impedance matrix: T = Z_xv (Z_xv - Z_vx) / (Z_xx Z_vv - Z_xv^2)."""
    zvv, zxv, zvx, zxx = (np.asarray(z, complex) for z in (zvv, zxv, zvx, zxx))
    den = zxx * zvv - zxv * zxv
    if np.any(np.abs(den) <= 1e-12 * np.abs(zxx * zvv)):
        raise km.MeasError("singular impedance matrix: the two nodes do not form a loop")
    return zxv * (zxv - zvx) / den


def margins(f, t):
    """Loop figures of T(f), f rising: a dict with t0 (|T| at the lowest frequency), fc
    (the crossover with the least margin, Hz; nan without one), pm (deg), peak_db (closed
    loop, |T/(1+T)| over its low-frequency value).

    Raises MeasError when T is not negative feedback at the lowest frequency (Re T <= 0,
    or its phase beyond +-45 deg there) or when |T| is still >= 1 at the highest."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if len(f) < 2 or len(f) != len(t) or np.any(np.diff(f) <= 0):
        raise km.MeasError("frequency must rise, with one T a frequency")
    if t[0].real <= 0 or abs(math.degrees(np.angle(t[0]))) > 45:
        raise km.MeasError(f"T at {f[0]:.3g} Hz is {t[0]:.3g}: not negative feedback")
    mag = np.abs(t)
    if mag[-1] >= 1:
        raise km.MeasError(f"|T| is still {mag[-1]:.3g} at {f[-1]:.3g} Hz: no crossover in the scan")
    ph = np.degrees(np.unwrap(np.angle(t)))
    lf, lm = np.log10(f), np.log10(mag)
    pm, fc = 180.0, float("nan")
    for i in range(len(f) - 1):
        if (lm[i] >= 0) != (lm[i + 1] >= 0):
            w = lm[i] / (lm[i] - lm[i + 1])
            p = 180.0 + ph[i] + w * (ph[i + 1] - ph[i])
            if math.isnan(fc) or p < pm:
                pm, fc = p, 10 ** (lf[i] + w * (lf[i + 1] - lf[i]))
    h = np.abs(t / (1 + t))
    return {"t0": mag[0], "fc": fc, "pm": pm, "peak_db": 20 * math.log10(np.max(h) / h[0])}


def point_figures(block):
    """The figures of one (driver, point) block."""
    t = return_ratio(block["zvv"], block["zxv"], block["zvx"], block["zxx"])
    fig = margins(block["f"], t)
    z = np.abs(block["zvv"])
    fig["zout_rise_db"] = 20 * math.log10(np.max(z) / z[0])
    fig["t0_db"] = 20 * math.log10(fig["t0"])
    for key in ("driver", "point", "vt", "vg"):
        fig[key] = block[key]
    return fig


def worst(figs):
    """The worst over the points: least pm (and where), most peaking, least t0 and fc."""
    if not figs:
        raise km.MeasError("no points")
    i = min(range(len(figs)), key=lambda k: figs[k]["pm"])
    fcs = [g["fc"] for g in figs if not math.isnan(g["fc"])]
    return {
        "pm_min": figs[i]["pm"], "pm_min_driver": figs[i]["driver"], "pm_min_vt": figs[i]["vt"],
        "peak_max": max(g["peak_db"] for g in figs),
        "zout_rise_max": max(g["zout_rise_db"] for g in figs),
        "t0_min_db": min(g["t0_db"] for g in figs),
        "fc_min": min(fcs) if fcs else float("nan"),
        "fc_max": max(fcs) if fcs else float("nan"),
    }


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    blocks = read_blocks(os.path.join(args.dir, "seg_loop_ac.dat"))
    check_complete(blocks)
    figs = [point_figures(b) for b in blocks]
    w = worst(figs)
    lines = []
    with open(os.path.join(args.dir, "seg_loop.csv"), "w") as fh:
        fh.write("driver,point,vtune_v,vg_v,t0_db,fc_mhz,pm_deg,peak_db,zout_rise_db\n")
        for g in figs:
            fh.write(f"{g['driver']},{POINT_NAMES[g['point']]},{g['vt']:.4f},{g['vg']:.4f},"
                     f"{g['t0_db']:.3f},{g['fc'] / 1e6:.2f},{g['pm']:.2f},{g['peak_db']:.3f},"
                     f"{g['zout_rise_db']:.3f}\n")
            tag = f"s{g['driver']}_{POINT_NAMES[g['point']]}"
            lines += [f"{tag}_vt_v = {g['vt']:.4f}", f"{tag}_vg_v = {g['vg']:.4f}",
                      f"{tag}_t0_db = {g['t0_db']:.3f}", f"{tag}_pm_deg = {g['pm']:.2f}",
                      f"{tag}_peak_db = {g['peak_db']:.3f}",
                      f"{tag}_zout_rise_db = {g['zout_rise_db']:.3f}"]
            if not math.isnan(g["fc"]):
                lines.append(f"{tag}_fc_mhz = {g['fc'] / 1e6:.2f}")
    lines += [f"seg_pm_min_deg = {w['pm_min']:.2f}",
              f"seg_pm_min_driver = {w['pm_min_driver']}",
              f"seg_pm_min_vt_v = {w['pm_min_vt']:.4f}",
              f"seg_peak_db_max = {w['peak_max']:.3f}",
              f"seg_zout_rise_db_max = {w['zout_rise_max']:.3f}",
              f"seg_t0_min_db = {w['t0_min_db']:.3f}"]
    if not math.isnan(w["fc_min"]):
        lines += [f"seg_fc_min_mhz = {w['fc_min'] / 1e6:.2f}",
                  f"seg_fc_max_mhz = {w['fc_max'] / 1e6:.2f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"seg_loop_post: {exc}", file=sys.stderr)
        sys.exit(1)

"""Plots of the datasheet (doc/datasheet.md), generated: rerun `make datasheet`, never edit a
PNG."""
import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "meas"))
import kfmeas as km  # noqa: E402
import noise_post  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "D", "ff_cold": "^"}
BAND_GHZ = (22.5, 25.5)
SWING_LIMITS_V = (0.4, 0.9)
STARTUP_LIMIT_NS = 3.0
T_EN_NS = 0.5          # en edge in benches/startup.sp
T_SETTLE_NS = 5.5      # settled swing from here, as meas/startup_post.py
DIV_INPUT_V = 0.3
DIV_RANGE_GHZ = (22, 26)
PN_LIMIT_DBC = -110
TUNINGS = ("vt0p1", "lowq", "vt1p0")
STEP_COLUMNS = ("vtune_v", "f_ghz", "swing_v")
GATE_DENSITIES = ("s11", "s22", "s33", "sd12", "sd13", "sd23")


# ---- computations

def adjacent_gain(vt, f):
    """Tuning gain between adjacent levels: (midpoints of vt, df/dvt, midpoint f).
    Units follow the inputs (V and GHz give GHz/V)."""
    vt = np.asarray(vt, float)
    f = np.asarray(f, float)
    if vt.shape != f.shape or vt.ndim != 1 or len(vt) < 2:
        raise km.MeasError("gain needs two or more levels of equal length")
    if np.any(np.diff(vt) <= 0):
        raise km.MeasError("tuning voltage must rise")
    if not np.all(np.isfinite(f)):
        raise km.MeasError("non-finite frequency")
    return 0.5 * (vt[:-1] + vt[1:]), np.diff(f) / np.diff(vt), 0.5 * (f[:-1] + f[1:])


def in_band(f_ghz, band=BAND_GHZ):
    f = np.asarray(f_ghz, float)
    return (f >= band[0]) & (f <= band[1])


def read_values(path):
    """values.csv of a spec folder: {(row, where): value}. Fails on a garbled line."""
    out = {}
    try:
        with open(path, newline="") as fh:
            rows = list(csv.DictReader(fh))
    except OSError as exc:
        raise km.MeasError(f"cannot read {path}: {exc}") from exc
    for r in rows:
        try:
            out[(r["row"], r["where"])] = float(r["value"])
        except (KeyError, TypeError, ValueError) as exc:
            raise km.MeasError(f"{path}: unparsed row {r}") from exc
    if not out:
        raise km.MeasError(f"{path}: no rows")
    return out


def read_figures(path):
    """A run's "name = value" lines (post.log, run.log) as a dict of floats."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise km.MeasError(f"cannot read {path}: {exc}") from exc
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return vals


def need(vals, names, where):
    missing = [n for n in names if n not in vals]
    if missing:
        raise km.MeasError(f"{where}: no {', '.join(missing)}")
    return [vals[n] for n in names]


def leeson_curve(point, offsets, temp_c=27.0):
    """Core-and-tank Leeson estimate (dBc/Hz) of one noise-bench point against offset."""
    f, q, rp, amp, fn = need(point, ("f_ghz", "q", "rp_ohm", "swing_v", "noise_factor"), "noise point")
    return np.array([noise_post.leeson(f * 1e9, q, rp, amp, fn, 1.0, temp_c, fm)[0] for fm in offsets])


def fm_curve(kvg_hz_per_v, densities, offsets):
    """Segmenter FM estimate (dBc/Hz) against offset from the gates' noise densities
    (dict of GATE_DENSITIES arrays on the offsets, V^2/Hz) and df/dvgN (Hz/V)."""
    out = []
    for i, fm in enumerate(offsets):
        sv = [densities[n][i] for n in ("s11", "s22", "s33")]
        sd = [densities[n][i] for n in ("sd12", "sd13", "sd23")]
        out.append(noise_post.fm_noise(kvg_hz_per_v, sv, sd, fm)[0])
    return np.array(out)


def read_gate_noise(folder, k):
    """The noise_offset run's densities at point k: (offsets, {name: density})."""
    dens = {}
    f0 = None
    for name in GATE_DENSITIES:
        data = km.read_table(os.path.join(folder, f"noise_offset_{k}_{name}.dat"), 2)
        if f0 is None:
            f0 = data[:, 0]
        elif data.shape[0] != len(f0) or np.any(np.abs(data[:, 0] / f0 - 1) > 1e-9):
            raise km.MeasError(f"{folder}: point {k}: {name} is on another frequency grid")
        if np.any(data[:, 1] < 0):
            raise km.MeasError(f"{folder}: point {k}: negative density in {name}")
        dens[name] = data[:, 1]
    return f0, dens


def read_div_sens(path):
    """meas/div_sens.py's bracket csv: list of dicts with floats (None where empty)."""
    try:
        with open(path, newline="") as fh:
            rows = list(csv.DictReader(fh))
    except OSError as exc:
        raise km.MeasError(f"cannot read {path}: {exc}") from exc
    if not rows or any(c not in rows[0] for c in ("fin_ghz", "vpk_min_v", "vpk_fail_v", "status")):
        raise km.MeasError(f"{path}: not a div_sens csv")
    out = []
    for r in rows:
        try:
            out.append(dict(fin_ghz=float(r["fin_ghz"]),
                            vpk_min_v=float(r["vpk_min_v"]) if r["vpk_min_v"] else None,
                            vpk_fail_v=float(r["vpk_fail_v"]) if r["vpk_fail_v"] else None,
                            status=r["status"]))
        except (TypeError, ValueError) as exc:
            raise km.MeasError(f"{path}: unparsed row {r}") from exc
    return out


# ---- plots

def finish(fig, out, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    fig.savefig(out, dpi=100, metadata={"Description": "Generated by doc/plot_datasheet.py. " + caption},
                pil_kwargs={"optimize": True})
    plt.close(fig)
    if os.path.getsize(out) > 100e3:
        raise km.MeasError(f"{out} is over 100 kB")
    print(f"wrote {out}")


def steps(spec, corner):
    path = os.path.join(spec, "sweep", corner, "sweep_steps.csv")
    return path, km.read_csv_columns(path, STEP_COLUMNS)


def check_sweep(values, corner, vt, f):
    """The plotted steps must be the run that made the table."""
    fig = km.tuning_figures(vt, np.asarray(f) * 1e9)
    pairs = (("coverage_low", f[0], 1e-4), ("coverage_high", f[-1], 1e-4),
             ("kvco_ratio", fig["kvco_ratio"], 1e-3))
    for row, got, tol in pairs:
        want = values.get((row, corner))
        if want is None or abs(got - want) > tol * max(1.0, abs(want)):
            raise km.MeasError(f"{corner}: {row} {got:.5g} from the steps, {want} in values.csv")
    return fig["kvco_ratio"]


def plot_frequency(spec, values, source, out):
    fig, ax = plt.subplots(figsize=(8, 5))
    for c in CORNERS:
        _, d = steps(spec, c)
        check_sweep(values, c, d[:, 0], d[:, 1])
        ax.plot(d[:, 0], d[:, 1], "o-", ms=3, color=COLOURS[c], label=c)
    ax.axhspan(*BAND_GHZ, color="g", alpha=0.08, label="band 22.5 to 25.5 GHz")
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Frequency against vtune, sweep bench, four corners", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, out, f"{source}: {spec}/sweep/<corner>/sweep_steps.csv")


def plot_gain(spec, values, source, out):
    fig, ax = plt.subplots(figsize=(8, 5))
    for c in CORNERS:
        _, d = steps(spec, c)
        ratio = check_sweep(values, c, d[:, 0], d[:, 1])
        vm, k, fm = adjacent_gain(d[:, 0], d[:, 1])
        inb = in_band(fm)
        ax.plot(vm, k, "-", color=COLOURS[c], lw=1, alpha=0.6)
        ax.plot(vm[inb], k[inb], "o", ms=4, color=COLOURS[c], label=f"{c} (in band, ratio {ratio:.2f})")
        ax.plot(vm[~inb], k[~inb], "o", ms=4, mfc="none", color=COLOURS[c])
    ax.set_xlabel("vtune (V), midpoint of two adjacent levels")
    ax.set_ylabel("tuning gain (GHz/V)")
    ax.set_title("Tuning gain from adjacent 50 mV levels (hollow: outside the band)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, out, f"{source}: {spec}/sweep/<corner>/sweep_steps.csv")


def plot_swing(spec, values, source, out):
    fig, ax = plt.subplots(figsize=(8, 5))
    for c in CORNERS:
        _, d = steps(spec, c)
        inb = in_band(d[:, 1])
        lo, hi = float(np.min(d[inb, 2])), float(np.max(d[inb, 2]))
        for row, got in (("swing_min", lo), ("swing_max", hi)):
            want = values.get((row, c))
            if want is None or abs(got - want) > 1e-3:
                raise km.MeasError(f"{c}: {row} {got:.4f} from the steps, {want} in values.csv")
        ax.plot(d[:, 1], d[:, 2], "-", color=COLOURS[c], lw=1, alpha=0.6)
        ax.plot(d[inb, 1], d[inb, 2], "o", ms=4, color=COLOURS[c], label=f"{c} ({lo:.2f} to {hi:.2f} V in band)")
        ax.plot(d[~inb, 1], d[~inb, 2], "o", ms=4, mfc="none", color=COLOURS[c])
    for lim in SWING_LIMITS_V:
        ax.axhline(lim, color="r", ls="--", lw=1)
    ax.axvspan(*BAND_GHZ, color="g", alpha=0.08)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("core swing, peak differential (V)")
    ax.set_title("Core swing across the band (limits 0.4 and 0.9 V; hollow: outside the band)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, out, f"{source}: {spec}/sweep/<corner>/sweep_steps.csv")


def plot_startup(spec, source, out):
    run = os.path.join(spec, "startup", "tt")
    post = read_figures(os.path.join(run, "post.log"))
    (vt_lowq,) = need(read_figures(os.path.join(run, "run.log")), ("vtune_low_q_v",), run)
    labels = {"vt0p1": "vtune 0.1 V", "lowq": f"lowest Q, vtune {vt_lowq:.2f} V", "vt1p0": "vtune 1.0 V"}
    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for tag, colour in zip(TUNINGS, ("tab:blue", "k", "tab:orange")):
        t, (core, lo, _, _) = km.read_wrdata(os.path.join(run, f"startup_{tag}.dat"), 4)
        f = km.frequency(t, core, T_SETTLE_NS * 1e-9, t[-1])
        t90_core, t90_lo = need(post, (f"t90_core_ns_{tag}", f"t90_lo_ns_{tag}"), run)
        for ax, v, t90 in ((axes[0], core, t90_core), (axes[1], lo, t90_lo)):
            te, env = km.envelope(t, v, 1.0 / f)
            ax.plot((te * 1e9 - T_EN_NS), env, color=colour, lw=1.2,
                    label=f"{labels[tag]}, t90 {t90:.2f} ns")
            ax.axvline(t90, color=colour, ls=":", lw=1)
    for ax, name in zip(axes, ("core p-n (V)", "LO lop-lon (V)")):
        ax.axvline(STARTUP_LIMIT_NS, color="r", ls="--", lw=1)
        ax.set_ylabel(name, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="lower right")
    axes[0].set_title("Start-up at tt: peak envelope from the en edge (limit 3 ns, dashed)", fontsize=10)
    axes[1].set_xlabel("time from en (ns)")
    axes[1].set_xlim(-0.5, 7.5)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, out, f"{source}: {run}/startup_*.dat (startup bench, tt)")


def plot_div_sens(paths, out):
    fig, ax = plt.subplots(figsize=(8, 5))
    notes = []
    for path in paths:
        corner = os.path.basename(path).replace("div_sens_", "").replace(".csv", "")
        marker = MARKERS.get(corner, "o")
        rows = read_div_sens(path)
        ok = [r for r in rows if r["status"] == "ok"]
        if not ok:
            raise km.MeasError(f"{path}: no frequency was measured")
        fin = np.array([r["fin_ghz"] for r in ok])
        vmin = np.array([r["vpk_min_v"] for r in ok])
        vfail = np.array([r["vpk_fail_v"] for r in ok])
        colour = COLOURS.get(corner, "0.5")
        ax.errorbar(fin, vmin * 1e3, yerr=[(vmin - vfail) * 1e3, np.zeros_like(vmin)], fmt=marker + "-",
                    color=colour, capsize=3, ms=5, label=f"{corner}: least amplitude that divides by 128")
        # an open bracket is a bound: divides at the least amplitude tried, or not at the greatest
        for r in rows:
            if r["status"] == "open bracket" and r["vpk_min_v"] is not None:
                ax.plot(r["fin_ghz"], r["vpk_min_v"] * 1e3, "v", color=colour, ms=7)
                notes.append(f"{corner} {r['fin_ghz']:g} GHz: divides at {r['vpk_min_v'] * 1e3:.0f} mV, the least tried")
            elif r["status"] == "open bracket" and r["vpk_fail_v"] is not None:
                ax.plot(r["fin_ghz"], r["vpk_fail_v"] * 1e3, "^", color=colour, ms=7)
                notes.append(f"{corner} {r['fin_ghz']:g} GHz: fails at {r['vpk_fail_v'] * 1e3:.0f} mV, the most tried")
            elif r["status"] != "ok":
                notes.append(f"{corner} {r['fin_ghz']:g} GHz: {r['status']}")
    ax.axhline(DIV_INPUT_V * 1e3, color="r", ls="--", lw=1, label="specified input, 0.3 V")
    ax.axvspan(*DIV_RANGE_GHZ, color="g", alpha=0.08, label="specified range, 22 to 26 GHz")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("input amplitude, peak differential (mV)")
    ax.set_title("kf_div input sensitivity (bar: down to the greatest amplitude that failed)", fontsize=10)
    ax.set_ylim(0, max(420.0, 1.15 * ax.get_ylim()[1]))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="center left")
    if notes:
        ax.text(0.99, 0.02, "\n".join(notes), transform=ax.transAxes, fontsize=7, ha="right", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    folders = sorted({os.path.dirname(p) or "." for p in paths})
    names = ", ".join(os.path.basename(p) for p in paths)
    finish(fig, out, f"meas/div_sens.py runs of benches/div_sens.sp: {names} in {', '.join(folders)}")


def plot_noise(spec, source, offset_dir, out):
    run = os.path.join(spec, "noise", "tt")
    post = read_figures(os.path.join(run, "post.log"))
    fig, ax = plt.subplots(figsize=(8, 5))
    for k, colour in zip((0, 1, 2), ("tab:blue", "tab:orange", "k")):
        point = {n: post[f"at{k}_{n}"] for n in
                 ("vt_v", "f_ghz", "q", "rp_ohm", "swing_v", "noise_factor", "pn_10m_dbc",
                  "pn_seg_10m_dbc", "kvg1_ghz_per_v", "kvg2_ghz_per_v", "kvg3_ghz_per_v")
                 if f"at{k}_{n}" in post}
        need(point, ("vt_v", "pn_10m_dbc", "pn_seg_10m_dbc", "kvg1_ghz_per_v", "kvg2_ghz_per_v",
                     "kvg3_ghz_per_v"), run)
        offsets, dens = read_gate_noise(offset_dir, k)
        lee = leeson_curve(point, offsets)
        kvg = [point[f"kvg{n}_ghz_per_v"] * 1e9 for n in (1, 2, 3)]
        seg = fm_curve(kvg, dens, offsets)
        i10 = int(np.argmin(np.abs(offsets - 10e6)))
        if abs(offsets[i10] - 10e6) > 1e3:
            raise km.MeasError(f"{offset_dir}: no 10 MHz point")
        # both runs must agree at 10 MHz (kvg is printed to 10 MHz/V)
        if abs(lee[i10] - point["pn_10m_dbc"]) > 0.05 or abs(seg[i10] - point["pn_seg_10m_dbc"]) > 0.3:
            raise km.MeasError(f"point {k}: 10 MHz estimates {lee[i10]:.2f} and {seg[i10]:.2f} dBc/Hz "
                               f"against the noise bench's {point['pn_10m_dbc']:.2f} and {point['pn_seg_10m_dbc']:.2f}")
        name = f"vtune {point['vt_v']:.2f} V" + (" (lowest Q)" if k == 2 else "")
        ax.semilogx(offsets, lee, "-", color=colour, label=f"{name}: core and tank (Leeson)")
        ax.semilogx(offsets, seg, "--", color=colour, label=f"{name}: segmenter FM")
    ax.plot([10e6], [PN_LIMIT_DBC], "rv", ms=8, label="-110 dBc/Hz at 10 MHz (stretch)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("phase noise estimate (dBc/Hz)")
    ax.set_title("Phase noise at tt, two estimates plotted apart (no periodic noise analysis)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    finish(fig, out, f"{source}: {run}/post.log; gate noise: {offset_dir}")


def main():
    ap = argparse.ArgumentParser(description="Kemflux datasheet plots")
    ap.add_argument("spec", help="sign-off spec folder")
    ap.add_argument("--source", required=True, help="the run that made SPEC, for the captions")
    ap.add_argument("--div-sens", nargs="*", default=[],
                    help="div_sens_<corner>.csv; with none, ds_div_sens.png is left as it stands")
    ap.add_argument("--noise-offset", required=True, help="folder of the noise_offset run's files")
    ap.add_argument("--out", default="doc")
    args = ap.parse_args()

    values = read_values(os.path.join(args.spec, "values.csv"))
    offset_dirs = glob.glob(os.path.join(args.noise_offset, "**", "noise_offset_0_s11.dat"), recursive=True)
    if len(offset_dirs) != 1:
        raise km.MeasError(f"{args.noise_offset}: expected one noise_offset run, found {len(offset_dirs)}")
    offset_dir = os.path.dirname(offset_dirs[0])

    o = lambda name: os.path.join(args.out, name)  # noqa: E731
    plot_frequency(args.spec, values, args.source, o("ds_frequency.png"))
    plot_gain(args.spec, values, args.source, o("ds_gain.png"))
    plot_swing(args.spec, values, args.source, o("ds_swing.png"))
    plot_startup(args.spec, args.source, o("ds_startup.png"))
    if args.div_sens:
        plot_div_sens(args.div_sens, o("ds_div_sens.png"))
    else:
        print("plot_datasheet: no div_sens searches given, ds_div_sens.png not redrawn")
    plot_noise(args.spec, args.source, offset_dir, o("ds_phase_noise.png"))


if __name__ == "__main__":
    try:
        main()
    except km.MeasError as exc:
        print(f"plot_datasheet: {exc}", file=sys.stderr)
        sys.exit(1)

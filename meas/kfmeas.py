"""Kemflux measurements: frequency, swing, tuning gain, start-up time and division ratio,
the blocks of .ac scans, and C_eff."""
import math
import numpy as np


class MeasError(Exception):
    """The input cannot give the figure asked for."""


def read_table(path, ncols):
    """Read a whitespace table of ncols numbers a line (blank lines skipped) as an array.

    Raises MeasError on a missing file, a wrong column count, a line that does not parse,
    a non-finite value or no data at all.
    """
    try:
        with open(path) as fh:
            lines = fh.read().split("\n")
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    rows = []
    for num, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncols:
            raise MeasError(f"{path}:{num}: {len(parts)} columns, expected {ncols}")
        try:
            vals = [float(x) for x in parts]
        except ValueError as exc:
            raise MeasError(f"{path}:{num}: unparsed line: {line[:60]!r}") from exc
        if not all(math.isfinite(x) for x in vals):
            raise MeasError(f"{path}:{num}: non-finite value")
        rows.append(vals)
    if not rows:
        raise MeasError(f"{path}: no data")
    return np.array(rows)


def read_csv_columns(path, cols):
    """The named columns of a CSV with a header line (such as the sweep's sweep_steps.csv),
    as an array of rows. Raises MeasError on a missing file or column, an unparsed row,
    a non-finite value or fewer than three rows."""
    try:
        with open(path) as fh:
            head = fh.readline().strip().split(",")
            rows = [line.strip().split(",") for line in fh if line.strip()]
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    if any(c not in head for c in cols):
        raise MeasError(f"{path}: needs the columns {', '.join(cols)}")
    try:
        data = np.array([[float(r[head.index(c)]) for c in cols] for r in rows])
    except (ValueError, IndexError) as exc:
        raise MeasError(f"{path}: unparsed row") from exc
    if len(data) < 3 or not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: too few or non-finite rows")
    return data


def read_wrdata(path, ncols):
    """Read an ngspice `wrdata` file of ncols vectors: columns t v1 t v2 ... (pairs).

    Returns (t, [v1, v2, ...]). Raises MeasError as read_table does, and on fewer than
    three rows or time that does not rise.
    """
    data = read_table(path, 2 * ncols)
    if len(data) < 3:
        raise MeasError(f"{path}: only {len(data)} data rows")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time does not rise")
    return t, [data[:, 2 * k + 1] for k in range(ncols)]


AC_BLOCK_MIN = 5     # points of one .ac block, at least


def read_ac_blocks(path, nvals):
    """Blocks of .ac scans written as rows "freq vtune v1 .. vN" (wrdata with
    wr_singlescale): a block is a run of rows with one vtune. Returns
    [(vtune, f, values)] in file order, values an array [nvals, points].

    Raises MeasError on a missing file, a row that does not parse or has other than
    2 + nvals columns, a non-finite value, a block shorter than 5 points or with
    frequency not rising."""
    d = read_table(path, 2 + nvals)
    cut = np.nonzero(np.abs(np.diff(d[:, 1])) > 1e-9)[0] + 1
    blocks = []
    for blk in np.split(d, cut):
        if len(blk) < AC_BLOCK_MIN:
            raise MeasError(f"{path}: block at vtune {blk[0, 1]:.4f} has {len(blk)} points")
        if np.any(np.diff(blk[:, 0]) <= 0):
            raise MeasError(f"{path}: frequency does not rise in the block at vtune {blk[0, 1]:.4f}")
        blocks.append((float(blk[0, 1]), blk[:, 0], blk[:, 2:].T))
    return blocks


def c_eff(f, y, fosc, min_points=3, inner=False, what="scan"):
    """The capacitance that an admittance y lacks to resonate at fosc:
    C_eff = -Im(Y(fosc)) / (2 pi fosc), Im(Y) interpolated linearly on the scan f.

    In a running oscillator the core's fundamental current cancels the rest of the
    circuit's admittance across p/n, so with y that rest's (core off) this is the core's
    capacitance at its working swing. The scan must rise over at least min_points
    points and hold fosc, end points allowed; inner=True keeps fosc between the second
    and the second-last point (for a slope taken at fosc). `what` names the scan in the
    error messages."""
    f = np.asarray(f, float)
    y = np.asarray(y, complex)
    if f.ndim != 1 or y.shape != f.shape:
        raise MeasError(f"{what}: frequency and admittance differ in shape")
    if len(f) < min_points or np.any(np.diff(f) <= 0):
        raise MeasError(f"{what}: frequency must rise over at least {min_points} points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y)) and math.isfinite(fosc)) or not fosc > 0:
        raise MeasError(f"{what}: non-finite value or f_osc not positive")
    lo, hi = (f[1], f[-2]) if inner else (f[0], f[-1])
    if not lo <= fosc <= hi:
        raise MeasError(f"f_osc {fosc:.6g} Hz outside the {what} {f[0]:.6g}..{f[-1]:.6g}")
    return -float(np.interp(fosc, f, y.imag)) / (2 * math.pi * fosc)


def _window(t, v, t0, t1):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasError("time and value differ in shape")
    if not (t1 > t0):
        raise MeasError(f"empty window {t0}..{t1}")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MeasError(f"window {t0:.4g}..{t1:.4g} outside the record {t[0]:.4g}..{t[-1]:.4g}")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3:
        raise MeasError("fewer than 3 points in the window")
    return t[sel], v[sel]


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, linearly interpolated. edge: 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasError(f"unknown edge {edge!r}")
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, t0, t1, level=0.0, min_cycles=4):
    """Mean frequency of v in [t0, t1] from its rising crossings of level (Hz)."""
    tw, vw = _window(t, v, t0, t1)
    tc = crossings(tw, vw, level, "rise")
    if len(tc) < min_cycles + 1:
        raise MeasError(f"only {len(tc)} rising crossings in {t0:.4g}..{t1:.4g}")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def peak_swing(t, v, t0, t1):
    """Peak amplitude of v in [t0, t1]: half its peak-to-peak (V)."""
    _, vw = _window(t, v, t0, t1)
    return 0.5 * (float(np.max(vw)) - float(np.min(vw)))


def settled(t, v, t0, t1, tol, level=0.0):
    """Frequency of v over [t0, t1], checked as settled: the two halves of the window
    must agree within tol (relative). Returns (f, relative difference)."""
    tm = 0.5 * (t0 + t1)
    fa = frequency(t, v, t0, tm, level)
    fb = frequency(t, v, tm, t1, level)
    diff = abs(fb - fa) / fb
    if diff > tol:
        raise MeasError(f"not settled in {t0:.4g}..{t1:.4g}: halves {fa:.6g} and {fb:.6g} Hz")
    return frequency(t, v, t0, t1, level), diff


def tuning_figures(vt, f, band=(22.5e9, 25.5e9)):
    """Figures of a tuning curve f(vt) sampled in rising vt.

    rise_min: least frequency rise between adjacent points (Hz; negative if it falls).
    kvco_ratio: largest over smallest tuning gain of the intervals that lie in the band
    (an interval counts where its midpoint frequency is inside the band).
    Returns dict(rise_min, kvco_max, kvco_min, kvco_ratio, n_band).
    """
    vt = np.asarray(vt, float)
    f = np.asarray(f, float)
    if vt.shape != f.shape or len(vt) < 3:
        raise MeasError("tuning curve needs at least 3 points of equal length")
    if np.any(np.diff(vt) <= 0):
        raise MeasError("tuning voltage must rise")
    if not np.all(np.isfinite(f)):
        raise MeasError("non-finite frequency")
    df = np.diff(f)
    k = df / np.diff(vt)
    fmid = 0.5 * (f[:-1] + f[1:])
    inb = (fmid >= band[0]) & (fmid <= band[1])
    if np.count_nonzero(inb) < 2:
        raise MeasError(f"only {np.count_nonzero(inb)} tuning intervals inside the band")
    kb = k[inb]
    kmax, kmin = float(np.max(kb)), float(np.min(kb))
    ratio = kmax / kmin if kmin > 0 else math.inf
    return dict(rise_min=float(np.min(df)), kvco_max=kmax, kvco_min=kmin,
                kvco_ratio=ratio, n_band=int(np.count_nonzero(inb)))


def at_frequency(f, y, f0):
    """y where the rising tuning curve f passes f0, linear in f between the two points
    around it (the sweep's swing at a band edge). Raises if f0 lies outside f."""
    f = np.asarray(f, float)
    y = np.asarray(y, float)
    if f.shape != y.shape or f.ndim != 1 or len(f) < 2:
        raise MeasError("curve needs at least 2 points of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasError("non-finite point on the curve")
    if np.any(np.diff(f) <= 0):
        raise MeasError("frequency must rise along the curve")
    if not f[0] <= f0 <= f[-1]:
        raise MeasError(f"{f0:.6g} Hz outside the curve's {f[0]:.6g}..{f[-1]:.6g} Hz")
    return float(np.interp(f0, f, y))


def settle_time(t, v, t0, tol):
    """Time from t0 after which v stays within tol of its last value (0 if it already does
    at t0). Raises if the record ends less than a tenth of its length after that."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)):
        raise MeasError("record needs at least 3 finite points")
    if not t[0] <= t0 < t[-1]:
        raise MeasError(f"start {t0:.4g} s outside the record")
    out = np.nonzero((np.abs(v - v[-1]) > tol) & (t >= t0))[0]
    if len(out) == 0:
        return 0.0
    ts = float(t[out[-1] + 1]) if out[-1] + 1 < len(t) else float(t[-1])
    if t[-1] - ts < 0.1 * (t[-1] - t[0]):
        raise MeasError(f"still moving {(t[-1] - ts) * 1e9:.3g} ns before the record ends")
    return ts - t0


def envelope(t, v, period):
    """Peak envelope of v: the largest |v| in each sliding window of one period,
    sampled at the window ends. Returns (te, env)."""
    t = np.asarray(t, float)
    v = np.abs(np.asarray(v, float))
    if period <= 0:
        raise MeasError("period must be positive")
    edges = np.arange(t[0] + period, t[-1], period / 4)
    if len(edges) < 2:
        raise MeasError("record shorter than two periods")
    env = np.empty(len(edges))
    for i, te in enumerate(edges):
        sel = (t > te - period) & (t <= te)
        if not np.any(sel):
            raise MeasError("time step longer than a period")
        env[i] = np.max(v[sel])
    return edges, env


def t90(t, v, t_enable, t_settle, period, frac=0.9):
    """Start-up time: from t_enable to the first time that the envelope of v reaches frac
    of its settled value (the mean envelope after t_settle). Raises if it never does, or
    if the swing is not settled (the last quarter differs from the settled mean by >5%)."""
    te, env = envelope(t, v, period)
    late = te >= t_settle
    if np.count_nonzero(late) < 4:
        raise MeasError("settling window too short")
    a_set = float(np.mean(env[late]))
    if a_set <= 0:
        raise MeasError("no swing")
    last = env[late][-max(1, np.count_nonzero(late) // 4):]
    if abs(float(np.mean(last)) - a_set) > 0.05 * a_set:
        raise MeasError("swing still moving at the end of the record")
    after = (te >= t_enable) & (env >= frac * a_set)
    if not np.any(after):
        raise MeasError(f"envelope never reaches {frac:.0%} of its settled value")
    return float(te[np.argmax(after)] - t_enable), a_set


def division_ratio(t, vin, vout, t0, t1, in_level=0.0, out_level=0.6):
    """Input over output frequency in [t0, t1], each from its rising crossings."""
    fin = frequency(t, vin, t0, t1, in_level)
    fout = frequency(t, vout, t0, t1, out_level, min_cycles=2)
    return fin / fout

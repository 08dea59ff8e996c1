"""Model bench: builds the Verilog-A model's tables at one corner, runs the model and the
transistors at the same tuning levels, and prints the model's error."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402
import modelmeas as mm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "kemflux.va")
# the oscillator's parent cell, which the signoff netlist (leaf cells only) leaves out
OSC = f".include {os.path.join(ROOT, 'ip', 'kf_osc.spice')}\n"

# table grid along vtune
TABLE_FIRST, TABLE_STEP, TABLE_POINTS = 0.1, 0.025, 37
# the transistors' levels: the sweep's 19 for the comparison, and the calibration levels
# between them; the calibration is spaced 0.1 V, because the core's excess capacitance
# has a dip of about 0.5 fF in each switch's window
# The calibration is the one figure taken from the transistor oscillator itself: the core's
# excess capacitance at its working swing, -Im(Y_rest(f_osc)) / (2 pi f_osc) at these
# levels, interpolated between them and never taken at a comparison level.
LEVELS = [round(0.1 + 0.05 * k, 3) for k in range(19)]
CAL_LEVELS = [0.125, 0.225, 0.325, 0.425, 0.525, 0.625, 0.775]
# .ac scan
F_FIRST, F_LAST, F_POINTS = 15e9, 35e9, 401
# transistor staircase: after each step the same 2 ns of settling as the sweep, then a
# 1.5 ns window (over 2 to 3.5 ns after a step the frequency differed from 2 to 4 ns by
# at most 0.002% at tt, in a 37-level run)
FIRST_LEVEL, LEVEL, RAMP, WINDOW = 5e-9, 3.5e-9, 0.1e-9, 1.5e-9
SETTLE_TOL, SWING_TOL = 5e-4, 0.03
# model staircase
MODEL_LEVEL, MODEL_WINDOW = 1e-9, 0.6e-9
BAND = (22.5e9, 25.5e9)

TABLES = ("vg1", "vg2", "vg3", "leq", "q", "cap")
SCALE = {"vg1": 1, "vg2": 1, "vg3": 1, "leq": 1e9, "q": 1, "cap": 1e15}   # V, nH, fF


def table_grid():
    return np.round(TABLE_FIRST + TABLE_STEP * np.arange(TABLE_POINTS), 4)


def supplies():
    return """Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtest 0 {vtest}
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 dc {vdd}
Ren ens en 1k
Rten 0 test_en 1k
"""


def b2_loads(tag=""):
    """What a bench hangs on the LO and divider outputs: the mixer's inputs, and the
    divider's input coupling (a copy of kf_div's, its idle first stage left out)."""
    t = tag
    return f"""XCmp{t} lop{t} 0 cap_cmim w=5.16u l=5.16u
XCmn{t} lon{t} 0 cap_cmim w=5.16u l=5.16u
XCI1{t} divp{t} ck1{t} cap_cmim w=8.2u l=8.2u
XCI2{t} divn{t} ck1b{t} cap_cmim w=8.2u l=8.2u
XRI1{t} ck1{t} vcb{t} 0 rppd w=0.5u l=3.8u b=0
XRI2{t} ck1b{t} vcb{t} 0 rppd w=0.5u l=3.8u b=0
XRV1{t} vtest vcb{t} 0 rppd w=0.5u l=17.5u b=0
XRV2{t} vcb{t} 0 0 rppd w=0.5u l=20.2u b=0
"""


def loads(p, n, tag=""):
    """The tables' load side: what the top cell hangs on p/n besides the tank and core (the
    buffer with its loads, the trim and the p/n wires). A part of ip/kf_osc.spice's wiring,
    written here because the tables scan it apart (buffer on en, no enable resistor)."""
    t = tag
    return f"""xbuf{t} {p} {n} lop{t} lon{t} divp{t} divn{t} ibuf en vdd 0 kf_buf
XCtrim{t} {p} {n} cap_cmim w=2.6u l=2.6u
xcw_p{t} {p} 0 cparasitic c=3f
xcw_n{t} {n} 0 cparasitic c=3f
xcw_lop{t} lop{t} 0 cparasitic c=6f
xcw_lon{t} lon{t} 0 cparasitic c=6f
xcw_divp{t} divp{t} 0 cparasitic c=4f
xcw_divn{t} divn{t} 0 cparasitic c=4f
""" + b2_loads(tag)


def tank(p, n, cen):
    """The tables' tank side: the tank with the core (its switches and pair), the
    secondaries' and gates' wires. A part of ip/kf_osc.spice's wiring, written here because
    the tables scan it apart: keep it in step with kf_osc (kf_core's ports)."""
    return f"""xcore {p} {n} ct s1a s1b s2a s2b s3a s3b vg1 vg2 vg3 icore {cen} vdd 0 kf_core
xtank {p} {n} ct s1a s1b s2a s2b s3a s3b 0 kf_tank
xcw_s1a s1a 0 cparasitic c=2f
xcw_s1b s1b 0 cparasitic c=2f
xcw_s2a s2a 0 cparasitic c=2f
xcw_s2b s2b 0 cparasitic c=2f
xcw_s3a s3a 0 cparasitic c=2f
xcw_s3b s3b 0 cparasitic c=2f
xcw_vg1 vg1 0 cparasitic c=10f
xcw_vg2 vg2 0 cparasitic c=10f
xcw_vg3 vg3 0 cparasitic c=10f
"""


def head(title, env):
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"


def tables_deck(env):
    """Segmenter .dc and three .ac scans across p/n at every table point: the tank side
    (tank and core), the core alone (its p/n and secondaries fed through chokes, gates on
    the same drives), and the load side (buffer, trim, wires). The core's tail is on, so
    its pair sits at its bias point; tank side less core alone is the tank with its
    switches."""
    points = sorted(set(table_grid().tolist()) | set(CAL_LEVELS))
    vals = " ".join(f"{v:.4f}" for v in points)
    chokes = "\n".join(f"Lf{x} c{x} 0 1" for x in ("s1a", "s1b", "s2a", "s2b", "s3a", "s3b"))
    return head("model tables: segmenter .dc, tank and load .ac along vtune", env) + supplies() + f"""Vt vts 0 dc {TABLE_FIRST}
Rt vts vtune 2k
xbias ibias en test_en icore ibuf iseg idiv vdd 0 kf_bias
xseg  vtune vg1 vg2 vg3 iseg vdd 0 kf_seg
* tank side
{tank('pt', 'nt', 'en')}Iact pt nt dc 0 ac 1
* core alone, from its own bias block
Ibiasc vdd ibiasc 100u
Rbiasc vdd ibiasc 10meg
xbiasc ibiasc en test_en icorec ibufc isegc idivc vdd 0 kf_bias
Rbufc ibufc vdd 1k
Rsegc isegc 0 1k
xcorec pc nc cct cs1a cs1b cs2a cs2b cs3a cs3b vg1 vg2 vg3 icorec en vdd 0 kf_core
Lfpc cct pc 1
Lfnc cct nc 1
{chokes}
Iacc pc nc dc 0 ac 1
* load side, its p/n at vdd through chokes as the primary's centre tap holds them
Lfp vdd pl 1
Lfn vdd nl 1
{loads('pl', 'nl', 'l')}Iacl pl nl dc 0 ac 1

.control
save v(vg1) v(vg2) v(vg3)
dc vt {TABLE_FIRST} {TABLE_FIRST + TABLE_STEP * (TABLE_POINTS - 1):.4f} {TABLE_STEP}
set wr_singlescale
wrdata model_seg.dat v(vg1) v(vg2) v(vg3)
set appendwrite
setplot const
compose vlist values {vals}
let k = 0
let vv = 0
let npts = length(vlist)
while k < npts
  setplot const
  let vv = vlist[k]
  alter vt dc = $&vv
  save v(pt) v(nt) v(pc) v(nc) v(pl) v(nl)
  ac lin {F_POINTS} {F_FIRST:g} {F_LAST:g}
  let zt = v(nt) - v(pt)
  let zc = v(nc) - v(pc)
  let zl = v(nl) - v(pl)
  let vtc = real(zt) * 0 + const.vv
  let ztr = real(zt)
  let zti = imag(zt)
  let zcr = real(zc)
  let zci = imag(zc)
  let zlr = real(zl)
  let zli = imag(zl)
  wrdata model_ac.dat vtc ztr zti zcr zci zlr zli
  setplot const
  let k = k + 1
end
echo "model_ac_points = $&k"
.endc
.end
"""


def staircase(levels, first, step, ramp):
    """A behavioural staircase through the levels (uramp terms, no breakpoints)."""
    terms = []
    for k in range(1, len(levels)):
        t0 = first + (k - 1) * step
        slope = (levels[k] - levels[k - 1]) / ramp
        terms.append(f"+ + {slope:.6g}*(uramp(time-{t0:.6g})-uramp(time-{t0 + ramp:.6g}))")
    return f"B{{name}} {{node}} 0 V = {levels[0]}\n" + "\n".join(terms) + "\n"


def transistor_deck(env, levels):
    """The mission-mode oscillator as the top cell builds it (ip/kf_osc.spice, joined as
    ip/kemflux.spice joins it), without the divider (its input coupling stays on B2),
    through a vtune staircase."""
    stop = FIRST_LEVEL + LEVEL * (len(levels) - 1)
    stair = staircase(levels, FIRST_LEVEL, LEVEL, RAMP).format(name="tune", node="vts")
    return head("model: the transistors' frequency at the tuning levels", env) + OSC + supplies() + stair + f"""Rt vts vtune 2k
xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc enc test_en idiv vdd 0 kf_osc
{b2_loads()}.ic v(p)=0.05 v(n)=0
* trapezoidal rule at 1 ps, as the sweep
.options method=trap
.tran 1p {stop:.6g} 0 1p
.save v(p) v(n) v(vg1) v(vg2) v(vg3)
.control
run
let vd = v(p) - v(n)
wrdata model_tran.dat vd v(vg1) v(vg2) v(vg3)
.endc
.end
"""


def model_deck(env, card, levels, out="model_lo.dat"):
    """The model through the staircase; card is its .model line, or an .include of one."""
    stop = MODEL_LEVEL * len(levels)
    stair = staircase(levels, MODEL_LEVEL, MODEL_LEVEL, 0.05e-9).format(name="tune", node="vtune")
    return f"model: the Verilog-A model across vtune\n.include {env['header']}\n" + stair + f"""Nlo vtune lop lon div_out fmon 0 kfm lo_on=1 vdd={{vdd}}
{card}
.options method=trap
.tran 1p {stop:.6g} 0 1p
.control
run
let vlo = v(lop) - v(lon)
wrdata {out} vlo v(fmon) v(div_out)
.endc
.end
"""


def spiceinit(path, extra=()):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(path, "w") as fh:
        fh.write("set num_threads=1\n")
        for lib in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            fh.write(f"osdi {os.path.join(kit, lib)}\n")
        for lib in extra:
            fh.write(f"osdi {lib}\n")


def run(cmd, cwd, log):
    with open(os.path.join(cwd, log), "w") as fh:
        return subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)


def wait(proc, cwd, log):
    rc = proc.wait()
    with open(os.path.join(cwd, log)) as fh:
        text = fh.read()
    bad = [line for line in text.splitlines() if re.search(r"\berror\b|doAnalyses|aborted|timestep too small", line, re.I)]
    if rc != 0 or bad:
        raise km.MeasError(f"{log}: exit {rc}; " + "; ".join(bad[:3]))
    return text


def level_windows(n, first, step, window):
    return [(first + k * step - window, first + k * step) for k in range(n)]


def transistor_frequencies(path, levels):
    """Settled frequency and gate drives at each level of the transistor staircase."""
    t, (vd, vg1, vg2, vg3) = km.read_wrdata(path, 4)
    out = []
    for (t0, t1) in level_windows(len(levels), FIRST_LEVEL, LEVEL, WINDOW):
        f, dset = km.settled(t, vd, t0, t1, SETTLE_TOL)
        tm = 0.5 * (t0 + t1)
        sa, sb = km.peak_swing(t, vd, t0, tm), km.peak_swing(t, vd, tm, t1)
        if abs(sb - sa) > SWING_TOL * sb:
            raise km.MeasError(f"swing not settled in {t0:.4g}..{t1:.4g}: halves {sa:.4f} and {sb:.4f} V")
        sel = (t >= t0) & (t <= t1)
        out.append(dict(f=f, settle=dset, swing=sb, vg=[float(np.mean(v[sel])) for v in (vg1, vg2, vg3)]))
    return out


def model_frequencies(path, levels):
    """The model's LO frequency (from its zero crossings) and fmon at each level."""
    t, (vlo, fmon, _) = km.read_wrdata(path, 3)
    out = []
    for (t0, t1) in level_windows(len(levels), MODEL_LEVEL, MODEL_LEVEL, MODEL_WINDOW):
        f, _ = km.settled(t, vlo, t0, t1, 1e-4)
        sel = (t >= t0) & (t <= t1)
        out.append((f, float(np.mean(fmon[sel])) * 1e9))
    return out


def build_tables(workdir, cal_f):
    """Tables at the grid points from the .dc and .ac files, with the core's capacitance
    from the calibration levels' frequencies cal_f {vtune: f_osc}."""
    grid = table_grid()
    seg = km.read_table(os.path.join(workdir, "model_seg.dat"), 4)
    tseg, vgs = seg[:, 0], seg[:, 1:].T
    if len(tseg) != len(grid) or np.max(np.abs(tseg - grid)) > 1e-6:
        raise km.MeasError("model_seg.dat is not on the table grid")
    blocks = {round(v, 4): (f, vals) for v, f, vals in km.read_ac_blocks(os.path.join(workdir, "model_ac.dat"), 6)}

    def admittances(v):
        """Tank with its switches, core, load: admittances across p/n on the scan."""
        if round(v, 4) not in blocks:
            raise km.MeasError(f"no .ac scan at vtune {v}")
        f, (ztr, zti, zcr, zci, zlr, zli) = blocks[round(v, 4)]
        y_core = 1 / (zcr + 1j * zci)
        return f, 1 / (ztr + 1j * zti) - y_core, y_core, 1 / (zlr + 1j * zli)

    # the core's excess capacitance at its working swing over its small-signal one
    cal = []
    for v in CAL_LEVELS:
        f, yt, yc, yl = admittances(v)
        # the core's fundamental current cancels the rest's admittance at f_osc
        cal.append(km.c_eff(f, yt + yc + yl, cal_f[v], what="calibration scan"))
    c_swing = mm.along(grid, CAL_LEVELS, cal)
    rows = []
    for k, v in enumerate(grid):
        f, yt, yc, yl = admittances(v)
        p = mm.tank_point(f, yt, mm.capacitance(f, yc + yl), c_swing[k])
        rows.append(dict(vtune=v, vg1=vgs[0][k], vg2=vgs[1][k], vg3=vgs[2][k], **p))
    return rows, cal


def write_params(path, rows, corner):
    with open(path, "w") as fh:
        fh.write(f"* kemflux_model tables at {corner}, written by meas/model_bench.py\n")
        fh.write(f".model kfm kemflux_model vtune_first={TABLE_FIRST} vtune_step={TABLE_STEP}\n")
        for name in TABLES:
            vals = [f"{name}_{k}={r[name] * SCALE[name]:.6g}" for k, r in enumerate(rows)]
            for i in range(0, len(vals), 6):
                fh.write("+ " + " ".join(vals[i:i + 6]) + "\n")


def write_csv(path, rows):
    with open(path, "w") as fh:
        fh.write("vtune_v,vg1_v,vg2_v,vg3_v,leq_nh,q,cap_ff,f0_ghz\n")
        for r in rows:
            fh.write(f"{r['vtune']:.4f},{r['vg1']:.5f},{r['vg2']:.5f},{r['vg3']:.5f},"
                     f"{r['leq'] * 1e9:.6f},{r['q']:.5f},{r['cap'] * 1e15:.5f},{r['f0'] / 1e9:.6f}\n")


def read_csv(path):
    data = km.read_csv_columns(path, ("vtune_v", "vg1_v", "vg2_v", "vg3_v", "leq_nh", "q", "cap_ff"))
    if len(data) != TABLE_POINTS:
        raise km.MeasError(f"{path}: {len(data)} rows, expected {TABLE_POINTS}")
    if np.max(np.abs(data[:, 0] - table_grid())) > 1e-6:
        raise km.MeasError(f"{path}: not on the table grid")
    return [dict(vtune=r[0], vg1=r[1], vg2=r[2], vg3=r[3], leq=r[4] * 1e-9, q=r[5], cap=r[6] * 1e-15) for r in data]


def defaults_block(rows, source):
    lines = [f"  // generated by meas/model_bench.py --defaults from {source}: do not edit",
             f"  parameter real vtune_first = {TABLE_FIRST};",
             f"  parameter real vtune_step = {TABLE_STEP};"]
    for name in TABLES:
        for k, r in enumerate(rows):
            lines.append(f"  parameter real {name}_{k} = {r[name] * SCALE[name]:.6g};")
    lines.append("  // end of generated block")
    return "\n".join(lines) + "\n"


def write_defaults(run_dir):
    rows = read_csv(os.path.join(run_dir, "model_tables.csv"))
    with open(VA) as fh:
        text = fh.read()
    start = text.index("  // generated by meas/model_bench.py")
    end = text.index("  // end of generated block\n") + len("  // end of generated block\n")
    source = os.path.relpath(os.path.join(run_dir, "model_tables.csv"), ROOT)
    with open(VA, "w") as fh:
        fh.write(text[:start] + defaults_block(rows, source) + text[end:])


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--defaults", metavar="RUN_DIR", help="write a run's tables into model/kemflux.va")
    args = ap.parse_args(argv)
    if args.defaults:
        write_defaults(args.defaults)
        return 0
    env = {}
    for key in ("DIR", "HEADER", "NETLIST", "CORNER"):
        val = os.environ.get(f"SIGNOFF_{key}")
        if not val:
            raise km.MeasError(f"SIGNOFF_{key} is not set")
        env[key.lower()] = val
    wd = env["dir"]
    spiceinit(os.path.join(wd, ".spiceinit"))
    stair = sorted(set(LEVELS) | set(CAL_LEVELS))

    # tables, then the transistors
    for name, text in (("model_tables.sp", tables_deck(env)), ("model_tran.sp", transistor_deck(env, stair))):
        with open(os.path.join(wd, name), "w") as fh:
            fh.write(text)
        log = name.replace(".sp", ".log")
        wait(run(["ngspice", "-b", name], wd, log), wd, log)

    tran = dict(zip(stair, transistor_frequencies(os.path.join(wd, "model_tran.dat"), stair)))
    rows, cal = build_tables(wd, {v: tran[v]["f"] for v in CAL_LEVELS})
    write_csv(os.path.join(wd, "model_tables.csv"), rows)
    params = os.path.join(wd, "model_params.lib")
    write_params(params, rows, env["corner"])

    # the model
    osdi = os.path.join(wd, "kemflux.osdi")
    res = subprocess.run(["openvaf", VA, "-o", osdi], cwd=wd, capture_output=True, text=True)
    if res.returncode != 0 or not os.path.exists(osdi):
        raise km.MeasError(f"openvaf failed: {res.stderr.strip()[:300]}")
    spiceinit(os.path.join(wd, ".spiceinit"), [osdi])

    # with this corner's tables, and as shipped: a bare card, the typical tables of its source
    runs = (("model_run", f".include {params}", "model_lo.dat"),
            ("model_shipped", ".model kfm kemflux_model", "model_shipped_lo.dat"))
    for name, card, out in runs:
        with open(os.path.join(wd, f"{name}.sp"), "w") as fh:
            fh.write(model_deck(env, card, LEVELS, out))
    procs = [(run(["ngspice", "-b", f"{name}.sp"], wd, f"{name}.log"), f"{name}.log") for name, _, _ in runs]
    for proc, log in procs:
        wait(proc, wd, log)
    fmod = model_frequencies(os.path.join(wd, "model_lo.dat"), LEVELS)
    f_shipped = np.array([m[0] for m in model_frequencies(os.path.join(wd, "model_shipped_lo.dat"), LEVELS)])

    f_lo = np.array([m[0] for m in fmod])
    f_mon = np.array([m[1] for m in fmod])
    f_tr = np.array([tran[v]["f"] for v in LEVELS])
    err, vt_err, signed = mm.worst_error(LEVELS, f_lo, f_tr)
    shipped_err, shipped_vt, shipped_signed = mm.worst_error(LEVELS, f_shipped, f_tr)
    mon_err, _, _ = mm.worst_error(LEVELS, f_mon, f_lo)
    fig = km.tuning_figures(np.array(LEVELS), f_lo, BAND)
    fig_tr = km.tuning_figures(np.array(LEVELS), f_tr, BAND)
    with open(os.path.join(wd, "model_levels.csv"), "w") as fh:
        fh.write("vtune_v,f_transistor_ghz,f_model_ghz,fmon_ghz,err_pct,f_shipped_ghz,shipped_err_pct,"
                 "swing_v,vg1_v,vg2_v,vg3_v\n")
        for v, fm, fn, fs, ft in zip(LEVELS, f_lo, f_mon, f_shipped, f_tr):
            s = tran[v]
            fh.write(f"{v:.2f},{ft / 1e9:.5f},{fm / 1e9:.5f},{fn / 1e9:.5f},{(fm / ft - 1) * 100:.4f},"
                     f"{fs / 1e9:.5f},{(fs / ft - 1) * 100:.4f},"
                     f"{s['swing']:.4f},{s['vg'][0]:.4f},{s['vg'][1]:.4f},{s['vg'][2]:.4f}\n")
    print(f"err_pct = {err * 100:.4f}")
    print(f"err_signed_pct = {signed * 100:.4f}")
    print(f"err_vt_v = {vt_err:.3f}")
    print(f"f_low_ghz = {f_lo[0] / 1e9:.5f}")
    print(f"f_high_ghz = {f_lo[-1] / 1e9:.5f}")
    print(f"kvco_ratio = {fig['kvco_ratio']:.4f}")
    print(f"kvco_ratio_transistors = {fig_tr['kvco_ratio']:.4f}")
    print(f"fmon_err_pct = {mon_err * 100:.4f}")
    print(f"shipped_err_pct = {shipped_err * 100:.4f}")
    print(f"shipped_err_signed_pct = {shipped_signed * 100:.4f}")
    print(f"shipped_err_vt_v = {shipped_vt:.3f}")
    print(f"f_tran_low_ghz = {f_tr[0] / 1e9:.5f}")
    print(f"f_tran_high_ghz = {f_tr[-1] / 1e9:.5f}")
    print(f"settle_max_pct = {max(tran[v]['settle'] for v in stair) * 100:.5f}")
    for v, c in zip(CAL_LEVELS, cal):
        print(f"c_core_{int(round(v * 1000)):04d}_ff = {c * 1e15:.3f}")
    caps = [r["cap"] for r in rows]
    print(f"c_min_ff = {min(caps) * 1e15:.3f}")
    print(f"c_max_ff = {max(caps) * 1e15:.3f}")
    print(f"q_min = {min(r['q'] for r in rows):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (km.MeasError, OSError, ValueError, KeyError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        sys.exit(1)

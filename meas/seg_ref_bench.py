"""Command bench seg_ref: kf_seg's bandgap, which sets the ladder current."""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402
from seg_loop_post import margins  # noqa: E402,F401

RAMPS_US = (1.0, 100.0)      # vdd and ibias from zero to their corner values
HOLD_US = 40.0               # after each ramp, before lt is read
SETTLED_PCT = 0.05           # lt over the last 5 us of the hold
VDD_RANGE = (1.08, 1.32)

# Tian's probe goes between the error amplifier's output drains and the rest of net rg
AMP_DRAINS = ("XMoa", "XMok")
SPLIT_NET = "rg"


def probed(text):
    """The netlist with kf_seg's net rg split at the error amplifier's output: XMoa's and
    XMok's drains move to rg_amp, and a 0 V source and a 0 A current source (the bench's
    loop probe, off in DC) join rg_amp to rg. Raises MeasError when kf_seg, either drain or
    the net is not where it is expected."""
    lines = text.split("\n")
    try:
        start = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+kf_seg\b", line, re.I))
        end = next(k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I))
    except StopIteration as exc:
        raise km.MeasError("the netlist holds no kf_seg subcircuit") from exc
    moved = set()
    for k in range(start + 1, end):
        words = lines[k].split()
        if words and words[0] in AMP_DRAINS:
            if words[1] != SPLIT_NET:
                raise km.MeasError(f"{words[0]}'s drain is {words[1]}, not {SPLIT_NET}")
            lines[k] = " ".join([words[0], SPLIT_NET + "_amp"] + words[2:])
            moved.add(words[0])
    if moved != set(AMP_DRAINS):
        raise km.MeasError(f"kf_seg lacks {sorted(set(AMP_DRAINS) - moved)}")
    probe = [f"Vloop {SPLIT_NET}_amp {SPLIT_NET} dc 0 ac 0", f"Iloop 0 {SPLIT_NET}_amp dc 0 ac 0"]
    return "\n".join(lines[:end] + probe + lines[end:])


def tian(vxv, ivv, vxi, ivi):
    """Loop gain from Tian's two injections at one break: vx and i the voltage at the
    driver's side of the break and the current through the series probe, with the voltage
    probe (vxv, ivv) and then the current probe (vxi, ivi) driven."""
    vxv, ivv, vxi, ivi = (np.asarray(a, complex) for a in (vxv, ivv, vxi, ivi))
    return -1 / (1 - 1 / (2 * (ivv * vxi - vxv * ivi) + vxv + ivi))


def supply_slope_pct(vdd, lt, v_nominal):
    """Largest |d lt / d vdd| over the sweep, in %/V of lt at the corner's own supply."""
    vdd, lt = np.asarray(vdd, float), np.asarray(lt, float)
    if len(vdd) < 3 or np.any(np.diff(vdd) <= 0):
        raise km.MeasError("the supply sweep must rise, with three points at least")
    if not vdd[0] <= v_nominal <= vdd[-1]:
        raise km.MeasError(f"the corner's supply {v_nominal} V is outside the sweep")
    ref = float(np.interp(v_nominal, vdd, lt))
    if ref <= 0:
        raise km.MeasError("the ladder top is not above vss")
    return float(np.max(np.abs(np.diff(lt) / np.diff(vdd)))) / ref * 100


def start_error_pct(after, at_op):
    """Largest distance of the ladder top after the ramps from its operating point, in %."""
    if at_op <= 0:
        raise km.MeasError("the ladder top is not above vss at the operating point")
    return max(abs(v - at_op) for v in after) / at_op * 100


BENCH = """Vdd vdd 0 {supply}
Ibias vdd ibias {bias}
Rbias vdd ibias 10meg
Xbias ibias vdd 0 icore ibuf iseg idiv vdd 0 kf_bias
XMic icore icore 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 ad=6p as=6p pd=40u ps=40u
XMib ibuf ibuf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u
XMid idiv idiv 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u
Vt vts 0 dc 0.5
Rt vts vtune 2k
Xdut vtune vg1 vg2 vg3 iseg vdd 0 kf_seg
XMs1 0 vg1 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 0 vg2 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 0 vg3 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
"""


def dc_deck(env):
    """Operating point and taps, then the ladder top across the supply range."""
    return (f"seg_ref: operating point and supply\n.include {env['header']}\n.include {env['netlist']}\n"
            + BENCH.format(supply="{vdd}", bias="100u") + f"""
.control
op
let op_lt = v(xdut.lt)
let op_t2 = v(xdut.t2)
let op_t2p = v(xdut.t2p)
let op_t1 = v(xdut.t1)
let op_ra = v(xdut.ra)
let op_rb = v(xdut.rb)
let op_sx = v(xdut.sx)
print op_lt op_t2 op_t2p op_t1 op_ra op_rb op_sx
dc vdd {VDD_RANGE[0]} {VDD_RANGE[1]} 0.01
wrdata seg_ref_vdd.dat v(xdut.lt)
.endc
.end
""")


def ramp_deck(env, ramp_us):
    """vdd and ibias ramped up together from zero; lt written out."""
    stop = ramp_us + HOLD_US
    step = max(ramp_us, 1.0) / 200
    # the start-up hands over to the loop in well under a microsecond: with 0.5 us steps on
    # the 100 us ramp the solver lost the npn13G2s there (timestep too small)
    tmax = min(step, 0.02)
    return (f"seg_ref: start-up over a {ramp_us:g} us ramp\n.include {env['header']}\n.include {env['netlist']}\n"
            + BENCH.format(supply=f"pwl(0 0 {ramp_us:g}u {{vdd}})", bias=f"pwl(0 0 {ramp_us:g}u 100u)") + f"""
.control
save v(xdut.lt) v(xdut.ra) v(xdut.sx)
tran {step:g}u {stop:g}u 0 {tmax:g}u uic
wrdata seg_ref_ramp{ramp_us:g}.dat v(xdut.lt)
.endc
.end
""")


def loop_deck(env, netlist):
    """Tian's two injections at the error amplifier's output."""
    return (f"seg_ref: loop gain of the bandgap\n.include {env['header']}\n.include {netlist}\n"
            + BENCH.format(supply="{vdd}", bias="100u") + """
.control
op
let loop_lt = v(xdut.lt)
print loop_lt
alter @v.xdut.vloop[acmag] = 1
ac dec 20 10 1e10
let vxv = v(xdut.rg_amp)
let ivv = i(v.xdut.vloop)
set plot_v = $curplot
alter @v.xdut.vloop[acmag] = 0
alter @i.xdut.iloop[acmag] = 1
ac dec 20 10 1e10
let vxi = v(xdut.rg_amp)
let ivi = i(v.xdut.vloop)
let vxv_r = real({$plot_v}.vxv)
let vxv_i = imag({$plot_v}.vxv)
let ivv_r = real({$plot_v}.ivv)
let ivv_i = imag({$plot_v}.ivv)
let vxi_r = real(vxi)
let vxi_i = imag(vxi)
let ivi_r = real(ivi)
let ivi_i = imag(ivi)
set wr_singlescale
wrdata seg_ref_loop.dat vxv_r vxv_i ivv_r ivv_i vxi_r vxi_i ivi_r ivi_i
.endc
.end
""")


def spiceinit(path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(path, "w") as fh:
        fh.write("set num_threads=1\n")
        for lib in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            fh.write(f"osdi {os.path.join(kit, lib)}\n")


def simulate(wd, name, text):
    with open(os.path.join(wd, name + ".sp"), "w") as fh:
        fh.write(text)
    with open(os.path.join(wd, name + ".log"), "w") as fh:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=wd, stdout=fh, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(wd, name + ".log")) as fh:
        log = fh.read()
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|doAnalyses|aborted|timestep too small", line, re.I)]
    if rc != 0 or bad:
        raise km.MeasError(f"{name}.log: exit {rc}; " + "; ".join(bad[:3]))
    return log


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise km.MeasError(f"{name} was not printed")
    return float(match.group(1))


def main():
    env = {}
    for key in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD"):
        val = os.environ.get(f"SIGNOFF_{key}")
        if not val:
            raise km.MeasError(f"SIGNOFF_{key} is not set")
        env[key.lower()] = val
    wd = env["dir"]
    spiceinit(os.path.join(wd, ".spiceinit"))
    lines = []

    # operating point, taps and supply
    log = simulate(wd, "seg_ref_dc", dc_deck(env))
    op = {name: printed(log, "op_" + name) for name in ("lt", "t2", "t2p", "t1", "ra", "rb", "sx")}
    sweep = km.read_table(os.path.join(wd, "seg_ref_vdd.dat"), 2)
    slope = supply_slope_pct(sweep[:, 0], sweep[:, 1], float(env["vdd"]))
    lines += [f"{name}_v = {op[name]:.5f}" for name in ("lt", "t2", "t2p", "t1")]
    lines += [f"vos_mv = {(op['ra'] - op['rb']) * 1e3:.3f}", f"startup_node_v = {op['sx']:.4f}",
              f"lt_vdd_pct_per_v = {slope:.3f}"]

    # start-up from vdd ramping up
    after = []
    for ramp in RAMPS_US:
        simulate(wd, f"seg_ref_ramp{ramp:g}", ramp_deck(env, ramp))
        t, (lt,) = km.read_wrdata(os.path.join(wd, f"seg_ref_ramp{ramp:g}.dat"), 1)
        end = (ramp + HOLD_US) * 1e-6
        late = lt[t >= end - 5e-6]
        if len(late) < 2 or np.ptp(late) > SETTLED_PCT / 100 * abs(late[-1]):
            raise km.MeasError(f"lt still moves over the last 5 us after the {ramp:g} us ramp")
        after.append(float(late[-1]))
        lines.append(f"lt_ramp{ramp:g}us_v = {late[-1]:.5f}")
    lines.append(f"start_err_pct = {start_error_pct(after, op['lt']):.4f}")

    # loop gain
    netlist = os.path.join(wd, "seg_ref_probed.spice")
    with open(env["netlist"]) as fh:
        text = probed(fh.read())
    with open(netlist, "w") as fh:
        fh.write(text)
    log = simulate(wd, "seg_ref_loop", loop_deck(env, netlist))
    if abs(printed(log, "loop_lt") - op["lt"]) > 1e-4:
        raise km.MeasError("the probed netlist does not sit at the same operating point")
    data = km.read_table(os.path.join(wd, "seg_ref_loop.dat"), 9)
    f = data[:, 0]
    t = tian(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4],
             data[:, 5] + 1j * data[:, 6], data[:, 7] + 1j * data[:, 8])
    fig = margins(f, t)
    lines += [f"pm_deg = {fig['pm']:.2f}", f"fc_mhz = {fig['fc'] / 1e6:.3f}",
              f"t0_db = {20 * math.log10(fig['t0']):.2f}", f"peak_db = {fig['peak_db']:.3f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"seg_ref_bench: {exc}", file=sys.stderr)
        sys.exit(1)

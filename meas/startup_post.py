"""Post script of the startup bench: t90 of the core and of the LO at the mixer."""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

T_EN = 0.5e-9          # en pin edge in benches/startup.sp
T_SETTLE = 5.5e-9      # settled swing: the envelope from here to the end (8 ns)
EXPECTED = 3           # vtune 0.1 V, the lowest-Q tuning, 1.0 V


def startup_times(t, core, lo):
    """t90 of the core's differential swing and of the LO's, with their settled swings.

    Both are timed from the en edge against the core's own frequency, taken where the
    core has settled. Returns dict(core, lo, later, core_swing, lo_swing) in s and V.
    """
    f = km.frequency(t, core, T_SETTLE, t[-1])
    t_core, a_core = km.t90(t, core, T_EN, T_SETTLE, 1.0 / f)
    t_lo, a_lo = km.t90(t, lo, T_EN, T_SETTLE, 1.0 / f)
    return dict(core=t_core, lo=t_lo, later=max(t_core, t_lo),
                core_swing=a_core, lo_swing=a_lo)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    files = sorted(glob.glob(os.path.join(d, "startup_*.dat")))
    if len(files) != EXPECTED:
        raise km.MeasError(f"expected {EXPECTED} start-up records, found {len(files)}")
    worst = None
    stress = 0.0
    for fn in files:
        t, (core, lo, vdsa, vdsb) = km.read_wrdata(fn, 4)
        res = startup_times(t, core, lo)
        on = t >= T_EN
        stress = max(stress, float(np.max(vdsa[on])), float(np.max(vdsb[on])), float(np.max(np.abs(core[on]))))
        tag = os.path.basename(fn)[len("startup_"):-len(".dat")]
        print(f"t90_core_ns_{tag} = {res['core'] * 1e9:.4f}")
        print(f"t90_lo_ns_{tag} = {res['lo'] * 1e9:.4f}")
        print(f"swing_v_{tag} = {res['core_swing']:.4f}")
        print(f"lo_v_{tag} = {res['lo_swing']:.4f}")
        worst = res["later"] if worst is None else max(worst, res["later"])
    print(f"t90_ns = {worst * 1e9:.4f}")
    # the pair's Vds, and its Vgd (the swing), from the en edge on
    print(f"vds_pair_max_v = {stress:.4f}")


if __name__ == "__main__":
    try:
        main()
    except km.MeasError as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        sys.exit(1)

"""Post script of the powerup_band bench: the frequency at vtune 0.1 V and 1.0 V from the
state that the power-up reached, measured as the sweep measures its levels."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402
from seg_ref_bench import printed  # noqa: E402
from sweep_post import SETTLE_TOL, WINDOW  # noqa: E402

# benches/powerup_band.sp: vtune 0.1 V to 8 ns, then 1.0 V to 16 ns
LEVELS = (("low", 8e-9), ("high", 16e-9))


def main(argv=None):
    ap = argparse.ArgumentParser()
    here = os.environ.get("SIGNOFF_DIR", ".")
    ap.add_argument("--data", default=os.path.join(here, "powerup_band.dat"))
    ap.add_argument("--log", default=os.path.join(here, "run.log"))
    args = ap.parse_args(argv)
    with open(args.log) as fh:
        log = fh.read()
    lt_op, lt_pu = printed(log, "lt_op"), printed(log, "lt_pu")
    if lt_op <= 0:
        raise km.MeasError("the ladder top is not above vss at the operating point")
    t, (vd, vg1, vg2, vg3, lt) = km.read_wrdata(args.data, 5)
    print(f"lt_op_v = {lt_op:.5f}")
    print(f"lt_pu_v = {lt_pu:.5f}")
    print(f"lt_pu_err_pct = {abs(lt_pu - lt_op) / lt_op * 100:.4f}")
    for name, end in LEVELS:
        f, _ = km.settled(t, vd, end - WINDOW, end, SETTLE_TOL)
        sel = (t >= end - WINDOW) & (t <= end)
        print(f"f_{name}_ghz = {f / 1e9:.5f}")
        for k, v in enumerate((vg1, vg2, vg3), 1):
            print(f"vg{k}_{name}_v = {float(np.mean(v[sel])):.4f}")
    print(f"lt_end_v = {lt[-1]:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (km.MeasError, OSError) as exc:
        print(f"powerup_band_post: {exc}", file=sys.stderr)
        sys.exit(1)

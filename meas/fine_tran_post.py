"""Post script of the fine transient: the oscillator's least rise over 5 mV tuning steps."""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

FIRST_END = 10e-9
STEP = 3e-9
LEVELS = 13
VSTEP = 0.005
WINDOW = 1.5e-9
SETTLE_TOL = 3e-4


def level_frequencies(t, vd, levels=LEVELS):
    """Frequency of each level over its settled window (Hz)."""
    ends = [FIRST_END + k * STEP for k in range(levels)]
    return np.array([km.settled(t, vd, e - WINDOW, e, SETTLE_TOL)[0] for e in ends])


def least_rise(vt, f):
    """(least step of f, the lower vtune of that step)."""
    df = np.diff(np.asarray(f, float))
    if len(df) < 1:
        raise km.MeasError("fewer than two levels")
    j = int(np.argmin(df))
    return float(df[j]), float(vt[j])


def read_vt0(log):
    with open(log) as fh:
        for line in fh:
            m = re.match(r"^ftran_vt0_v = (\S+)\s*$", line)
            if m:
                return float(m.group(1))
    raise km.MeasError("the deck did not print ftran_vt0_v")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    vt0 = read_vt0(os.path.join(args.dir, "run.log"))
    t, (vd,) = km.read_wrdata(os.path.join(args.dir, "fine_tran.dat"), 1)
    f = level_frequencies(t, vd)
    vt = vt0 + VSTEP * np.arange(LEVELS)
    for k, fk in enumerate(f):
        print(f"ftran_f{k}_ghz = {fk / 1e9:.5f}")
    rise, vrise = least_rise(vt, f)
    print(f"ftran_rise_min_mhz = {rise / 1e6:.3f}")
    print(f"ftran_rise_min_vt_v = {vrise:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (km.MeasError, OSError, ValueError) as exc:
        print(f"fine_tran_post: {exc}", file=sys.stderr)
        sys.exit(1)

"""Post script of the startup bench: t90 of each start-up written by benches/startup.sp.

Reads $SIGNOFF_DIR/startup_*.dat (core differential voltage from t = 0, en edge at
0.5 ns), measures the time from the en edge to 90% of the settled swing (the mean
envelope over the last 2.5 ns), and prints the worst as t90_ns. Fails if a file is
missing, garbled or does not start.
"""
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

T_EN = 0.5e-9          # en pin edge in benches/startup.sp
T_SETTLE = 5.5e-9      # settled swing: the envelope from here to the end (8 ns)
EXPECTED = 3           # vtune 0.1 V, the lowest-Q tuning, 1.0 V


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    files = sorted(glob.glob(os.path.join(d, "startup_*.dat")))
    if len(files) != EXPECTED:
        raise km.MeasError(f"expected {EXPECTED} start-up records, found {len(files)}")
    worst = None
    for fn in files:
        t, (vd,) = km.read_wrdata(fn, 1)
        f = km.frequency(t, vd, T_SETTLE, t[-1])
        t90, aset = km.t90(t, vd, T_EN, T_SETTLE, 1.0 / f)
        tag = os.path.basename(fn)[len("startup_"):-len(".dat")]
        print(f"t90_ns_{tag} = {t90 * 1e9:.4f}")
        print(f"swing_v_{tag} = {aset:.4f}")
        worst = t90 if worst is None else max(worst, t90)
    print(f"t90_ns = {worst * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except km.MeasError as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        sys.exit(1)

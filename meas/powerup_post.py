"""Post script of the power-up bench: how long after vdd reaches its level each bias line,
gate drive and the supply current settle (en low)."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

T_RAMP = 100e-9      # vdd reaches its level (benches/powerup.sp)
LINE_TOL = 1e-3      # V on a bias line or gate drive
SUPPLY_TOL = 0.01    # of the settled supply current
LINES = ("core_gate", "bias_gate", "buf_line", "vg1", "vg2", "vg3")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.dat"))
    args = ap.parse_args(argv)
    t, cols = km.read_wrdata(args.data, 7)
    times = {}
    for name, v in zip(LINES, cols[:6]):
        times[name] = km.settle_time(t, v, T_RAMP, LINE_TOL)
    isup = cols[6]
    times["supply"] = km.settle_time(t, isup, T_RAMP, SUPPLY_TOL * abs(isup[-1]))
    for name, ts in times.items():
        print(f"settle_{name}_ns = {ts * 1e9:.1f}")
    print(f"settle_max_ns = {max(times.values()) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except km.MeasError as exc:
        print(f"powerup_post: {exc}", file=sys.stderr)
        sys.exit(1)

"""The divider's input sensitivity: the least peak differential amplitude at which kf_div
divides by exactly 128, at each input frequency, from runs of benches/div_sens.sp."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kfmeas as km  # noqa: E402

RATIO = 128
PERIOD_TOL = 0.25      # one slipped input cycle moves a period by 1
RATIO_TOL = 0.1        # the specification's divider row
FACTOR = 1.5
BRACKET = 1.2
FLOOR_V = 0.01
CEIL_V = 1.2


def read_figures(text):
    """The deck's "name = value" lines as a dict of floats."""
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise km.MeasError(f"{line.strip()!r} is not a number") from exc
    return vals


def divides(vals):
    """True when the run shows four output edges and every period is 128 input cycles.

    Fewer than four edges is a run that did not divide (False). A missing edge count, or
    four edges without their periods, is a run that can't be judged (MeasError)."""
    if "edges" not in vals:
        raise km.MeasError("the deck printed no edge count")
    if vals["edges"] < 4:
        return False
    need = ("r_12", "r_23", "r_34", "ratio")
    missing = [n for n in need if n not in vals]
    if missing:
        raise km.MeasError(f"four edges but no {', '.join(missing)}")
    periods_ok = all(abs(vals[n] - RATIO) <= PERIOD_TOL for n in need[:3])
    return periods_ok and abs(vals["ratio"] - RATIO) <= RATIO_TOL


def search(probe, start, factor=FACTOR, bracket=BRACKET, floor=FLOOR_V, ceil=CEIL_V):
    """Least passing amplitude by bracketing and log bisection.

    probe(a) -> bool. Returns (least passing, greatest failing); either is None where the
    search reached floor or ceil without the other. It assumes one threshold: a band of
    failing amplitudes below the passing ones is not looked for."""
    passing = failing = None
    amp = start
    while True:
        if probe(amp):
            passing = amp if passing is None else min(passing, amp)
        else:
            failing = amp if failing is None else max(failing, amp)
        if passing is not None and failing is not None:
            if passing / failing <= bracket:
                return passing, failing
            amp = math.sqrt(passing * failing)
        elif passing is not None:
            if passing <= floor:
                return passing, None
            amp = max(passing / factor, floor)
        else:
            if failing >= ceil:
                return None, failing
            amp = min(failing * factor, ceil)


def run_point(corner, fin, amp, out_root):
    """One signoff sim run; returns (figures, CPU seconds of the run and its children)."""
    tag = f"f{fin / 1e9:g}_a{amp * 1e3:.1f}"
    out = os.path.join(out_root, tag)
    cmd = ["signoff", "sim", "signoff/kemflux.toml", "div_sens", "--corner", corner,
           "--samples", "0", "--at", f"fin={fin:.6g}", "--at", f"vpk={amp:.4g}", "--out", out]
    os.makedirs(out_root, exist_ok=True)
    with open(out + ".log", "w") as log:
        proc = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    logs = []
    for root, _, files in os.walk(os.path.join(out, "spec", "div_sens")):
        logs += [os.path.join(root, f) for f in files if f == "run.log"]
    if proc.returncode != 0 or len(logs) != 1:
        raise km.MeasError(f"{' '.join(cmd)}: exit {proc.returncode}, {len(logs)} run logs (see {out}.log)")
    with open(logs[0]) as fh:
        return read_figures(fh.read()), cpu


def chain(corner, freqs, start, out_root, results, runs, lock):
    amp0 = start
    for fin in freqs:
        spent = []

        def probe(amp, fin=fin, spent=spent):
            vals, cpu = run_point(corner, fin, amp, out_root)
            ok = divides(vals)
            spent.append(cpu)
            with lock:
                runs.append(dict(fin_ghz=fin / 1e9, vpk_v=amp, edges=int(vals["edges"]),
                                 ratio=vals.get("ratio", ""), divides=int(ok), cpu_s=round(cpu, 1)))
                print(f"div_sens {corner} fin={fin / 1e9:g} GHz vpk={amp * 1e3:.1f} mV: "
                      f"{'divides' if ok else 'does not divide'} ({cpu:.0f} s CPU)", flush=True)
            return ok

        try:
            passing, failing = search(probe, amp0)
            status = "ok" if passing is not None and failing is not None else "open bracket"
        except km.MeasError as exc:
            passing = failing = None
            status = f"error: {exc}"
        with lock:
            results.append(dict(fin_ghz=fin / 1e9, vpk_min_v=passing if passing else "",
                                vpk_fail_v=failing if failing else "", runs=len(spent),
                                cpu_s=round(sum(spent), 1), status=status))
        if passing is not None:
            amp0 = passing


def main():
    ap = argparse.ArgumentParser(description=" ".join(__doc__.split()))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--freqs", default="16,18,20,22,24,26,28,30,32", help="GHz")
    ap.add_argument("--start", type=float, default=0.3, help="first amplitude, V")
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    ap.add_argument("--out", required=True, help="csv of the brackets")
    args = ap.parse_args()

    freqs = sorted(float(f) * 1e9 for f in args.freqs.split(","))
    out_root = os.path.join("build", "div_sens_runs", args.corner)
    # two chains, each warm-started from 24 GHz outwards
    mid = min(range(len(freqs)), key=lambda i: abs(freqs[i] - 24e9))
    chains = [freqs[:mid + 1][::-1], freqs[mid + 1:]] if args.jobs == 2 else [freqs]
    results, runs, lock = [], [], threading.Lock()
    threads = [threading.Thread(target=chain, args=(args.corner, c, args.start, out_root,
                                                    results, runs, lock)) for c in chains if c]
    for t in threads:
        t.start()
    for t in threads:
        t.join()

    results.sort(key=lambda r: r["fin_ghz"])
    runs.sort(key=lambda r: (r["fin_ghz"], r["vpk_v"]))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(results[0]))
        w.writeheader()
        w.writerows(results)
    with open(args.out.replace(".csv", "_runs.csv"), "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(runs[0]))
        w.writeheader()
        w.writerows(runs)
    total = sum(r["cpu_s"] for r in runs)
    print(f"div_sens {args.corner}: {len(runs)} runs, {total:.0f} s CPU, written {args.out}")
    # an open bracket is a result (it divides at the floor, or not at the ceiling); an
    # error is not
    if any(r["status"].startswith("error") for r in results):
        sys.exit(1)


if __name__ == "__main__":
    main()

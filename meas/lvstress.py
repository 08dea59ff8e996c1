"""Largest sg13_lv terminal-pair and npn13G2 collector-emitter voltages, from ngspice's own
expanded netlist."""
import argparse
import os
import re
import sys

# a device line of `listing e`: "  1475 : q.xdut.xd1.xlm.xq1.qnpn13g2 c b e s t model ..."
LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
LV_MODEL = re.compile(r"sg13g2_lv_[np]mos")
HBT_MODEL = re.compile(r"npn13g2")
GROUND = "0"


class StressError(Exception):
    """The listing cannot give the device list asked for."""


def parse_listing(text):
    """Devices of an expanded ngspice listing.

    Returns a list of (kind, name, nodes): kind "lv" for sg13_lv MOS (nodes d g s b) and
    "hbt" for npn13G2 (nodes c b e). Other devices are skipped.
    """
    devices = []
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        name, rest = m.group(1).lower(), m.group(2).split()
        if name.startswith(".") or name.startswith("*"):
            continue
        if name.startswith("n.") and len(rest) >= 5 and LV_MODEL.search(rest[4].lower()):
            devices.append(("lv", name, [x.lower() for x in rest[:4]]))
        elif name.startswith("q.") and len(rest) >= 4 and any(
                HBT_MODEL.search(x.lower()) for x in rest[3:6]):
            devices.append(("hbt", name, [x.lower() for x in rest[:3]]))
    return devices


def instance_path(name):
    """Hierarchical path of a device: 'n.xdut.xd1.xm1.nsg13_lv_nmos' -> 'xdut.xd1.xm1'."""
    parts = name.split(".")
    return ".".join(parts[1:-1])


def select(devices, under):
    """Devices whose instance path starts with the instance `under` (all if empty)."""
    if not under:
        return list(devices)
    prefix = under.lower() + "."
    return [d for d in devices if instance_path(d[1]).startswith(prefix)]


def lv_pairs(devices, terminals=4):
    """Unordered node pairs across the sg13_lv devices, each once, sorted. terminals=3
    leaves the bulk out (drain, gate and source: the oxide and the channel)."""
    pairs = set()
    for kind, _, nodes in devices:
        if kind != "lv":
            continue
        for i in range(terminals):
            for j in range(i + 1, terminals):
                a, b = nodes[i], nodes[j]
                if a != b:
                    pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def hbt_ce(devices):
    """(collector, emitter) of the npn13G2 devices, each once, sorted."""
    return sorted({(nodes[0], nodes[2]) for kind, _, nodes in devices if kind == "hbt"})


def volt(node):
    return "0" if node == GROUND else f"v({node})"


def diff(a, b):
    if b == GROUND:
        return volt(a)
    if a == GROUND:
        return f"(-{volt(b)})"
    return f"({volt(a)}-{volt(b)})"


def parse_figure(text):
    """'name' or 'name:t0:t1' -> (name, t0, t1); t0, t1 None for the whole record."""
    parts = text.split(":")
    if len(parts) == 1 and parts[0]:
        return parts[0], None, None
    if len(parts) == 3 and parts[0]:
        try:
            t0, t1 = float(parts[1]), float(parts[2])
        except ValueError as exc:
            raise StressError(f"bad window in {text!r}") from exc
        if not t1 > t0:
            raise StressError(f"empty window in {text!r}")
        return parts[0], t0, t1
    raise StressError(f"figure {text!r}: expected NAME or NAME:T0:T1")


def run_script(nodes):
    """Script that saves the nodes and runs the deck's analysis."""
    lines = ["*ng_script"]
    names = [volt(n) for n in nodes if n != GROUND]
    for k in range(0, len(names), 20):
        lines.append("save " + " ".join(names[k:k + 20]))
    lines.append("run")
    return "\n".join(lines) + "\n"


def max_script(figures, over=None):
    """Script that echoes each figure: figures is a list of (name, t0, t1, terms), each
    term (label, expression), the figure being the largest of the terms' maxima. With
    over, every term above that voltage is echoed too (for diagnosis)."""
    lines = ["*ng_script"]
    for k, (name, t0, t1, terms) in enumerate(figures):
        acc = f"lvs_max{k}"
        mask = ""
        if t0 is not None:
            lines.append(f"let lvs_m{k} = (time ge {t0:.6g}) * (time le {t1:.6g})")
            mask = f" * lvs_m{k}"
        lines.append(f"let {acc} = -1e9")
        lines.append(f"set lvs_worst{k} = none")
        for label, expr in terms:
            lines.append(f"let lvs_x = vecmax({expr}{mask})")
            if over is not None:
                lines.append(f"if lvs_x > {over:.6g}")
                lines.append(f"  echo \"lvstress: {name} term {label} reaches $&lvs_x\"")
                lines.append("end")
            lines.append(f"if lvs_x > {acc}")
            lines.append(f"  let {acc} = lvs_x")
            lines.append(f"  set lvs_worst{k} = \"{label}\"")
            lines.append("end")
        lines.append(f"echo \"lvstress: {name} from {len(terms)} terms, worst $lvs_worst{k}\"")
        lines.append(f"echo \"{name} = $&{acc}\"")
    return "\n".join(lines) + "\n"


def build(text, under, lv_figures, hbt_figures, over=None, channel_figures=()):
    """(run script, max script, summary) for the devices under `under`."""
    devices = select(parse_listing(text), under)
    pairs = lv_pairs(devices)
    channel = lv_pairs(devices, 3)
    ces = hbt_ce(devices)
    if (lv_figures or channel_figures) and not pairs:
        raise StressError(f"no sg13_lv device under {under!r}")
    if hbt_figures and not ces:
        raise StressError(f"no npn13G2 under {under!r}")
    figures = []
    for text_fig in lv_figures:
        name, t0, t1 = parse_figure(text_fig)
        terms = [(f"{a} / {b}", f"abs{diff(a, b)}") for a, b in pairs]
        figures.append((name, t0, t1, terms))
    for text_fig in channel_figures:
        name, t0, t1 = parse_figure(text_fig)
        terms = [(f"{a} / {b}", f"abs{diff(a, b)}") for a, b in channel]
        figures.append((name, t0, t1, terms))
    for text_fig in hbt_figures:
        name, t0, t1 = parse_figure(text_fig)
        terms = [(f"{c} / {e}", diff(c, e)) for c, e in ces]
        figures.append((name, t0, t1, terms))
    if not figures:
        raise StressError("no figure asked for")
    used = (pairs if lv_figures or channel_figures else []) + (ces if hbt_figures else [])
    nodes = sorted({n for pair in used for n in pair})
    n_lv = sum(1 for d in devices if d[0] == "lv")
    n_hbt = sum(1 for d in devices if d[0] == "hbt")
    summary = (f"lvstress: {n_lv} sg13_lv devices ({len(pairs)} pairs), "
               f"{n_hbt} npn13G2, {len(nodes)} nodes under {under or 'the top'}")
    return run_script(nodes), max_script(figures, over), summary


def main(argv=None):
    ap = argparse.ArgumentParser(description="device stress scripts from an ngspice listing")
    ap.add_argument("listing", help="file written by ngspice's `listing e`")
    ap.add_argument("--under", default="", help="instance whose devices count (e.g. xdut)")
    ap.add_argument("--lv", action="append", default=[], help="NAME or NAME:T0:T1")
    ap.add_argument("--lv-channel", action="append", default=[], help="as --lv, bulk left out")
    ap.add_argument("--hbt", action="append", default=[], help="NAME or NAME:T0:T1")
    ap.add_argument("--over", type=float, help="also echo every term above this (V)")
    ap.add_argument("--keep", action="store_true", help="keep the listing (it is large)")
    args = ap.parse_args(argv)
    out = os.path.dirname(os.path.abspath(args.listing))
    run_path = os.path.join(out, "lvstress_run.ctl")
    max_path = os.path.join(out, "lvstress_max.ctl")
    for path in (run_path, max_path):
        if os.path.exists(path):
            os.remove(path)
    try:
        with open(args.listing) as fh:
            text = fh.read()
    except OSError as exc:
        raise StressError(f"cannot read {args.listing}: {exc}") from exc
    run_text, max_text, summary = build(text, args.under, args.lv, args.hbt, args.over, args.lv_channel)
    with open(run_path, "w") as fh:
        fh.write(run_text)
    with open(max_path, "w") as fh:
        fh.write(max_text)
    if not args.keep:
        os.remove(args.listing)
    print(summary)


if __name__ == "__main__":
    try:
        main()
    except StressError as exc:
        print(f"lvstress: {exc}", file=sys.stderr)
        sys.exit(1)

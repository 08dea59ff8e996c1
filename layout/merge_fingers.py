#!/usr/bin/env python3
# Magic's extraction of a drawn cell with its fingers merged back into the schematic's devices.
# Usage: merge_fingers.py SCHEMATIC EXTRACTED OUT
#
# The kit's MOS model divides its outer fringe capacitance by ng, so Magic's one-finger
# devices carry that fringe once per finger (about 9 fF more on a 12-finger pair device) and
# simulate several times slower. Dummies are dropped; Magic's capacitors and resistors stay.
import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]?)", text.lower())
    return float(match.group(1)) * SCALE[match.group(2)]


def subckt(path):
    """(header line, [(name, nodes, model, params)], other element lines) of the file's subckt."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    header, devices, others = None, [], []
    for line in text.splitlines():
        words = line.split("*")[0].split() if not line.startswith("*") else []
        if not words:
            continue
        if words[0].lower() == ".subckt":
            header = line.strip()
        elif words[0].lower() == ".ends":
            break
        elif header and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append((words[0], plain[:-1], plain[-1], params))
        elif header:
            others.append(line.strip())
    return header, devices, others


def key(nodes, model, params):
    if "mos" in model:
        drain, gate, source, bulk = nodes
        return model, round(value(params["l"]), 9), frozenset((drain, source)), gate, bulk
    if model == "rppd":
        return model, round(value(params["w"]), 9), round(value(params["l"]), 9), frozenset(nodes[:2]), nodes[2]
    return model, round(value(params["w"]), 9), round(value(params["l"]), 9), tuple(nodes)


def merge(schematic_path, extracted_path):
    _, wanted, _ = subckt(schematic_path)
    header, found, others = subckt(extracted_path)
    by_key = defaultdict(list)
    for name, nodes, model, params in wanted:
        by_key[key(nodes, model, params)].append(name)
    twins = [names for names in by_key.values() if len(names) > 1]
    if twins:
        raise ValueError(f"schematic devices that the layout cannot tell apart: {twins}")
    groups = defaultdict(list)
    for name, nodes, model, params in found:
        terminals = nodes[:3] if "mos" in model else nodes[:2]
        if len(set(terminals)) == 1:
            continue
        k = key(nodes, model, params)
        if k not in by_key:
            raise ValueError(f"extracted {name} ({' '.join(nodes)} {model}) matches no schematic device")
        groups[by_key[k][0]].append((nodes, params))
    lines = [header]
    for name, nodes, model, params in wanted:
        parts = groups.pop(name, None)
        if not parts:
            raise ValueError(f"schematic {name} not found in the extraction")
        if "mos" not in model:
            lines.append(" ".join([name] + parts[0][0] + [model] + [f"{k}={v}" for k, v in parts[0][1].items()]))
            continue
        drain, _, source, _ = nodes
        area, perimeter, width = defaultdict(float), defaultdict(float), 0.0
        for (d, _, s, _), p in parts:
            width += value(p["w"])
            area[d] += value(p["ad"])
            area[s] += value(p["as"])
            perimeter[d] += value(p["pd"])
            perimeter[s] += value(p["ps"])
        if abs(width - value(params["w"])) > 0.01 * value(params["w"]):
            raise ValueError(f"{name}: drawn w {width:.4g} against the schematic's {params['w']}")
        extra = {k: v for k, v in parts[0][1].items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")}
        fields = [name] + nodes + [model, f"w={width * 1e6:.4g}u", f"l={params['l']}", f"ng={len(parts)}",
                                   f"ad={area[drain] * 1e12:.5g}p", f"as={area[source] * 1e12:.5g}p",
                                   f"pd={perimeter[drain] * 1e6:.5g}u", f"ps={perimeter[source] * 1e6:.5g}u"]
        lines.append(" ".join(fields + [f"{k}={v}" for k, v in extra.items()]))
    return "\n".join(lines + others + [".ends"]) + "\n"


def main():
    schematic, extracted, out = sys.argv[1:4]
    text = merge(schematic, extracted)
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()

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
    if model.lower().startswith("npn"):
        return model.lower(), int(params.get("Nx", params.get("nx", 1))), tuple(nodes)
    if "mos" in model:
        drain, gate, source, bulk = nodes
        return model, round(value(params["l"]), 9), frozenset((drain, source)), gate, bulk
    if model == "rppd":
        return model, round(value(params["w"]), 9), round(value(params["l"]), 9), frozenset(nodes[:2]), nodes[2]
    return model, round(value(params["w"]), 9), round(value(params["l"]), 9), tuple(nodes)


def named(wanted, found, others):
    """Magic's names for the middle nodes of series resistors, which LVS merges, replaced by the
    schematic's: an extracted resistor with one known end takes the other from the one
    schematic resistor of its size on that end whose other end Magic did not name."""
    known = {node for _, nodes, _, _ in wanted for node in nodes}
    seen = {node for _, nodes, _, _ in found for node in nodes}
    size = lambda params: (round(value(params["w"]), 9), round(value(params["l"]), 9))
    names, taken, changed = {}, set(), True
    while changed:
        changed = False
        for _, nodes, model, params in found:
            ends = [names.get(node, node) for node in nodes[:2]]
            unknown = [node for node in ends if node not in known]
            if model != "rppd" or len(unknown) != 1:
                continue
            fixed = next(node for node in ends if node in known)
            choices = [(name, ends_w) for name, ends_w, model_w, params_w in wanted
                       if model_w == "rppd" and name not in taken and fixed in ends_w[:2]
                       and size(params_w) == size(params) and any(node not in seen for node in ends_w[:2])]
            if len(choices) == 1:
                name, ends_w = choices[0]
                names[unknown[0]] = next(node for node in ends_w[:2] if node != fixed)
                taken.add(name)
                changed = True
    rename = lambda words: [names.get(word, word) for word in words]
    found = [(name, rename(nodes), model, params) for name, nodes, model, params in found]
    others = [" ".join(rename(line.split())) for line in others]
    return found, others


def merge(schematic_path, extracted_path):
    _, wanted, _ = subckt(schematic_path)
    header, found, others = subckt(extracted_path)

    # npn13G2s in parallel cannot be told apart: they are matched by count, and each keeps
    # the schematic's line, whose instance parameters (selft) Magic does not write
    bipolars = [device for device in wanted if device[2].lower().startswith("npn")]
    wanted = [device for device in wanted if device not in bipolars]
    counts = defaultdict(int)
    for name, nodes, model, params in found:
        if model.lower().startswith("npn"):
            counts[key(nodes, model, params)] += 1
    for name, nodes, model, params in bipolars:
        counts[key(nodes, model, params)] -= 1
    if any(counts.values()):
        raise ValueError(f"npn13G2s in the extraction and the schematic differ: {dict(counts)}")
    found = [device for device in found if not device[2].lower().startswith("npn")]

    found, others = named(wanted, found, others)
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
    lines += [" ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in params.items()])
              for name, nodes, model, params in bipolars]
    return "\n".join(lines + others + [".ends"]) + "\n"


def main():
    schematic, extracted, out = sys.argv[1:4]
    text = merge(schematic, extracted)
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()

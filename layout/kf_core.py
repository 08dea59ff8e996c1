#!/usr/bin/env python3
# kf_core and kf_seg on IHP SG13G2, hand-placed rows of the kit's PCells.
# Usage: kf_core.py GDS_DIR [PNG_DIR]
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIV, POLY, METAL1, METAL2 = (1, 0), (5, 0), (8, 0), (10, 0)
METAL3, METAL4, METAL5, TOPMETAL1, NWELL = (30, 0), (50, 0), (67, 0), (126, 0), (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

TRACK = 0.28     # signal track on Metal2
WIDE = 0.5       # supply and tail tracks
CHANNEL = 1.0    # pitch of the Metal3 channels beside the rows
ROW_GAP = 1.6


# ---- schematic

class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params
        self.w = params.get("w", 0.0)
        self.l = params.get("l", 0.0)
        self.ng = int(params.get("ng", 1))


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(cell):
    with open(os.path.join(ROOT, "ip", cell + ".spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    devices, ports, inside = {}, [], False
    for line in text.splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            params = {k: (micron(v) if k in "wl" else v) for k, v in params.items()}
            devices[words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    return ports, devices


# ---- drawing

class Sheet:
    """One cell: rows of devices with Metal2 tracks, joined by Metal3 channels."""

    def __init__(self, layout, name, devices, ports):
        self.layout, self.devices, self.ports = layout, devices, ports
        self.cell = layout.create_cell(name)
        self.drawn = set()
        self.tracks = {}   # net -> [(y, x1, x2, width)]
        self.hooks = {}
        self.rows = []     # (left, right, bottom, top)
        self.top = 0.0
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    def place(self, cell, x, y):
        trans = pya.DCplxTrans(1.0, 0, False, grid(x), grid(y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, bottom, top, x, y):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        return sorted((poly.bbox().to_dtype(self.layout.dbu) for poly in region.merged().each()), key=lambda b: b.left)

    def hook(self, net, y, x, width=TRACK, bottom="Metal1", top="Metal2"):
        """A via onto net's Metal2 track at height y; the track is drawn by close_row."""
        self.via(bottom, top, x, y)
        self.hooks.setdefault((net, y, width), []).append(x)

    def close_row(self):
        for (net, y, width), xs in self.hooks.items():
            middle = (min(xs) + max(xs)) / 2
            half = max((max(xs) - min(xs)) / 2 + 0.2, 0.4)
            self.track(net, y, middle - half, middle + half, width)
        self.hooks = {}

    def track(self, net, y, x1, x2, width=TRACK):
        self.tracks.setdefault(net, []).append((y, x1, x2, width))
        self.box(METAL2, x1, y - width / 2, x2, y + width / 2)

    def device(self, name):
        if name not in self.devices:
            sys.exit("%s: %s is drawn but not in the schematic" % (self.cell.name, name))
        return self.devices[name]

    # -- a row of MOS units: gates above, drains over the active, sources below, tap at the bottom
    def mos_row(self, kind, units, dummies=True, wide=(), apart=False, turn=False, spaced=False):
        """units: (instance, fingers) left to right; a device may be split over several units.
        (instances, None) is one active whose fingers belong to those instances in turn.
        turn: the row is drawn in a subcell turned by 180 degrees about its centre.
        spaced: source tracks 1.2 um apart, for a pair whose two sources must not couple."""
        if turn:
            outer, self.cell = self.cell, self.layout.create_cell("%s_turned%d" % (self.cell.name, len(self.rows)))
            marks = {net: len(tracks) for net, tracks in self.tracks.items()}
            self.mos_row(kind, units, dummies, wide, apart, spaced=spaced)
            inner, self.cell = self.cell, outer
            *_, bottom, top = self.rows[-1]
            middle = grid(bottom + top)
            self.cell.insert(pya.DCellInstArray(inner.cell_index(), pya.DCplxTrans(1, 180, False, 0, middle)))
            for net, tracks in self.tracks.items():
                tracks[marks.get(net, 0):] = [(middle - y, -x2, -x1, w) for y, x1, x2, w in tracks[marks.get(net, 0):]]
            return self
        tap_net = "vss" if kind == "nmos" else "vdd"
        plan = []
        for name, fingers in units:
            if isinstance(name, tuple):
                device = self.device(name[0])
                plan.append((name, device, device.w / device.ng, len(name)))
                continue
            device = self.device(name)
            plan.append((name, device, device.w / device.ng, fingers))
        if dummies:
            first, last = plan[0], plan[-1]
            plan = [(None, first[1], first[2], 1)] + plan + [(None, last[1], last[2], 1)]
        drains, gates, sources = [], [], []
        for name, device, _, _ in plan:
            for member in (name if isinstance(name, tuple) else [name] if name else []):
                d, g, s, _ = self.device(member).nodes
                for net, group in ((d, drains), (g, gates), (s, sources)):
                    if net not in group and not (group is sources and net == tap_net):
                        group.append(net)
        low = min(width for _, _, width, _ in plan)
        high = max(width for _, _, width, _ in plan)
        size = lambda net: WIDE if net in wide else TRACK
        tap_height = 0.78 if kind == "nmos" else 1.0
        y_source = stack(sources, -0.6 if apart else -0.18, -1, size, 1.2 if spaced else 0.27)
        tap_top = (min(y_source.values()) - 0.6) if sources else -0.6
        y0 = grid(self.top - tap_top + tap_height + (0.4 if kind == "pmos" else 0.0))
        tap_top += y0
        y_source = {net: y0 + y for net, y in y_source.items()}
        y_gate = {net: y0 + y for net, y in stack(gates, high + 0.43, 1, size, 1.0 if apart else 0.27).items()}
        spread = sum(size(net) for net in drains) + 0.27 * (len(drains) - 1)
        assert spread <= low - 0.1, "drain tracks do not fit over the active"
        y_drain = {net: y0 + y for net, y in stack(drains, (low - spread) / 2 - 0.27, 1, size).items()}
        if apart and len(drains) == 2:
            # drains of a cross-coupled pair at the active's edges, to keep them apart
            y_drain = dict(zip(drains, (grid(y0 + 0.3), grid(y0 + low - 0.3))))

        cells = [self.pcell(kind, w="%gu" % round(width * fingers, 3), l="%gu" % device.l, ng=str(fingers))
                 for _, device, width, fingers in plan]
        length = sum(self.shapes(cell, ACTIV)[0].width() + 0.3 for cell in cells) - 0.3
        x0 = grid(-length / 2)
        for (name, device, width, fingers), cell in zip(plan, cells):
            self.place(cell, x0, y0)
            strips = [x0 + (b.left + b.right) / 2 for b in self.shapes(cell, METAL1)]
            fingers = [(x0 + b.left, x0 + b.right) for b in self.shapes(cell, POLY)]
            x0 = grid(x0 + self.shapes(cell, ACTIV)[0].width() + 0.3)
            top = y0 + width
            if isinstance(name, tuple):
                self.shared(name, strips, fingers, top, y_gate, y_drain, y_source, size, tap_net, tap_top, y0)
                continue
            self.box(POLY, fingers[0][0], top + 0.18, fingers[-1][1], top + 0.48)
            contacts = [(a + b) / 2 for a, b in fingers] if len(fingers) == 1 else strips[1:-1:2]
            for xc in contacts:
                self.via("GatPoly", "Metal1", xc, top + 0.33)
            self.box(METAL1, contacts[0] - 0.13, top + 0.25, contacts[-1] + 0.13, top + 0.41)
            if name is None:
                # dummy: gate, drain and source on the tap
                self.box(METAL1, strips[0] - 0.08, top - 0.2, strips[0] + 0.08, top + 0.41)
                self.box(METAL1, strips[0] - 0.08, top + 0.25, contacts[0], top + 0.41)
                for xs in strips:
                    self.box(METAL1, xs - 0.08, tap_top - 0.3, xs + 0.08, y0 + 0.1)
                continue
            self.drawn.add(name)
            d, g, s, _ = device.nodes
            middle = contacts[len(contacts) // 2]
            self.box(METAL1, middle - 0.1, top + 0.3, middle + 0.1, y_gate[g])
            self.hook(g, y_gate[g], middle, size(g))
            for k, xs in enumerate(strips):
                if k % 2:
                    self.hook(d, y_drain[d], xs, size(d))
                elif s == tap_net:
                    self.box(METAL1, xs - 0.08, tap_top - 0.3, xs + 0.08, y0 + 0.1)
                else:
                    self.box(METAL1, xs - 0.08, y_source[s], xs + 0.08, y0 + 0.1)
                    self.hook(s, y_source[s], xs, size(s))

        self.close_row()
        left, right = -length / 2 - 0.2, length / 2 + 0.2

        # substrate or well tie along the whole row
        tap = self.pcell("ptap1" if kind == "nmos" else "ntap1", w="%gu" % round(length, 2), l="%gu" % tap_height)
        self.place(tap, -length / 2, tap_top - tap_height)
        y_tap = tap_top - tap_height / 2
        steps = max(1, int(length / 2.0))
        for k in range(steps + 1):
            self.via("Metal1", "Metal2", -length / 2 + 0.6 + k * (length - 1.2) / steps, y_tap)
        self.track(tap_net, y_tap, left, right, 0.6)
        if kind == "pmos":
            self.box(NWELL, -length / 2 - 0.4, tap_top - tap_height - 0.4, length / 2 + 0.4, y0 + high + 0.31)
        self.rows.append((-length / 2 - 0.4, length / 2 + 0.4, self.top, max(y_gate.values()) + 0.4))
        self.top = max(y_gate.values()) + 0.4 + ROW_GAP
        return self

    def shared(self, names, strips, fingers, top, y_gate, y_drain, y_source, size, tap_net, tap_top, y0):
        """Fingers of several devices on one active: a strip between two fingers of one device
        (or at an end) is that device's drain, a strip between two devices their common source."""
        self.drawn.update(names)
        runs = []
        for k, name in enumerate(names):
            if runs and runs[-1][0] == name:
                runs[-1][2] = k
            else:
                runs.append([name, k, k])
        for name, first, last in runs:
            assert last - first <= 1, "a run of more than two fingers in a shared active"
            self.box(POLY, fingers[first][0], top + 0.18, fingers[last][1], top + 0.48)
            xc = sum(fingers[first]) / 2 if first == last else strips[last]
            self.via("GatPoly", "Metal1", xc, top + 0.33)
            gate = self.device(name).nodes[1]
            self.box(METAL1, xc - 0.1, top + 0.3, xc + 0.1, y_gate[gate])
            self.hook(gate, y_gate[gate], xc, size(gate))
        for k, xs in enumerate(strips):
            left = names[k - 1] if k > 0 else None
            right = names[k] if k < len(names) else None
            if left is None or right is None or left == right:
                drain = self.device(left or right).nodes[0]
                self.hook(drain, y_drain[drain], xs, size(drain))
                continue
            source = self.device(left).nodes[2]
            assert source == self.device(right).nodes[2], "devices sharing a strip have different sources"
            if source == tap_net:
                self.box(METAL1, xs - 0.08, tap_top - 0.3, xs + 0.08, y0 + 0.1)
            else:
                self.box(METAL1, xs - 0.08, y_source[source], xs + 0.08, y0 + 0.1)
                self.hook(source, y_source[source], xs, size(source))

    # -- a row of vertical bars (rppd or cmim): first node's tracks above, second's below
    def bar_row(self, units, gap=0.6, order=None):
        """units: (instance, top node) left to right; (None, net, like) is a dummy like that instance.
        order: the bottom tracks' nets from the row outwards, where it matters."""
        plan = []
        for name, top, *like in units:
            device = self.device(like[0] if name is None else name)
            a, b = device.nodes[:2]
            bottom = top if name is None else (b if top == a else a)
            plan.append((name, device, top, bottom))
        tops, bottoms = [], []
        for _, _, top, bottom in plan:
            tops += [top] if top not in tops else []
            bottoms += [bottom] if bottom not in bottoms else []
        if order:
            assert sorted(order) == sorted(bottoms), "order must name every bottom net once"
            bottoms = list(order)
        cap = plan[0][1].model == "cap_cmim"
        size = lambda net: TRACK
        margin = 1.4 if cap else 0.65
        y_bottom = stack(bottoms, -margin, -1, size, 0.8)
        y0 = grid(self.top - min(y_bottom.values()) + 0.3)
        high = max(device.l for _, device, _, _ in plan)
        y_top = {net: y0 + y for net, y in stack(tops, high + margin + 0.45 * cap, 1, size, 0.8).items()}
        y_bottom = {net: y0 + y for net, y in y_bottom.items()}

        cells = [self.pcell("cmim", w="%gu" % d.w, l="%gu" % d.l) if cap else
                 self.pcell("rppd", w="%gu" % d.w, l="%gu" % d.l, b="0") for _, d, _, _ in plan]
        widths = [cell.dbbox().width() for cell in cells]
        length = sum(widths) + gap * (len(cells) - 1)
        x = grid(-length / 2)
        for (name, device, top, bottom), cell, width in zip(plan, cells, widths):
            if name:
                self.drawn.add(name)
            x0 = grid(x - cell.dbbox().left)
            self.place(cell, x0, y0)
            xc = grid(x0 + device.w / 2)
            x = grid(x + width + gap)
            if cap:
                # bottom plate (Metal5) down, top plate (TopMetal1) up; Metal3 and Metal4 of the
                # via stacks widened to their least area
                for y in (y_bottom[bottom], y_top[top]):
                    self.box(METAL3, xc - 0.2, y - 0.2, xc + 0.2, y + 0.2)
                    self.box(METAL4, xc - 0.2, y - 0.2, xc + 0.2, y + 0.2)
                self.box(METAL5, xc - 0.3, y0, xc + 0.3, y_bottom[bottom])
                self.hook(bottom, y_bottom[bottom], xc, bottom="Metal2", top="Metal5")
                self.box(TOPMETAL1, xc - 0.82, y0 + device.l / 2, xc + 0.82, y_top[top])
                self.hook(top, y_top[top], xc, bottom="Metal2", top="TopMetal1")
                continue
            self.box(METAL1, xc - 0.15, y0 - 0.3, xc + 0.15, y_bottom[bottom])
            self.hook(bottom, y_bottom[bottom], xc)
            self.box(METAL1, xc - 0.15, y0 + device.l + 0.3, xc + 0.15, y_top[top])
            self.hook(top, y_top[top], xc)
        self.close_row()
        self.rows.append((-length / 2 - 0.4, length / 2 + 0.4, self.top, max(y_top.values()) + 1.2))
        self.top = max(y_top.values()) + (1.2 if cap else 0.4) + ROW_GAP
        return self

    # -- a row of diode-connected npn13G2: collector and base strapped on the left and taken
    # down to their net's track, emitters up to theirs on Metal2, a substrate tie below
    def npn_row(self, names, gap=0.6):
        plan = []
        for name in names:
            device = self.device(name)
            c, b, e, _ = device.nodes
            plan.append((name, device, int(device.params.get("Nx", 1)), c, b, e))
        bases = []
        for *_, c, b, _ in plan:
            bases += [net for net in dict.fromkeys((c, b)) if net not in bases]
        emitters = []
        for *_, e in plan:
            emitters += [e] if e not in emitters else []
        size = lambda net: TRACK
        y_base = stack(bases, -3.33 - 0.3, -1, size)
        y_emitter = stack(emitters, 3.78 + 0.3, 1, size)
        tap_height = 0.78
        tap_top = min(y_base.values()) - 0.6
        y0 = grid(self.top - tap_top + tap_height)
        tap_top += y0
        y_base = {net: y0 + y for net, y in y_base.items()}
        y_emitter = {net: y0 + y for net, y in y_emitter.items()}

        widths = [6.7 + (nx - 1) * 1.85 for _, _, nx, _, _, _ in plan]
        length = sum(widths) + gap * (len(plan) - 1)
        x = -length / 2
        for (name, device, nx, c, b, e), width in zip(plan, widths):
            x0 = grid(x + 3.35)
            self.place(self.pcell("npn13G2", Nx=nx), x0, y0)
            self.drawn.add(name)
            right = x0 + 0.925 + (nx - 1) * 1.85
            # collector strip (top) down a strap left of the device; a diode's base strip
            # (bottom) joins that strap, any other base leaves by a strap on the right
            strap = x0 - 1.4
            self.box(METAL1, strap - 0.2, y0 + 1.01, x0 - 0.9, y0 + 1.25)
            self.box(METAL1, strap - 0.2, y_base[c] - 0.2, strap + 0.2, y0 + 1.25)
            self.hook(c, y_base[c], strap)
            if b == c:
                self.box(METAL1, strap - 0.2, y0 - 1.26, x0 - 0.95, y0 - 1.02)
            else:
                base_strap = grid(right + 0.475)
                self.box(METAL1, right + 0.05, y0 - 1.26, base_strap + 0.2, y0 - 1.02)
                self.box(METAL1, base_strap - 0.2, y_base[b] - 0.2, base_strap + 0.2, y0 - 1.02)
                self.hook(b, y_base[b], base_strap)
            # emitters: the device's Metal2 up to the emitter net's track
            middle = grid((x0 - 0.925 + right) / 2)
            self.box(METAL2, middle - 0.25, y0 + 0.7, middle + 0.25, y_emitter[e])
            self.hooks.setdefault((e, y_emitter[e], TRACK), []).append(middle)
            x += width + gap
        self.close_row()
        left, right = -length / 2 - 0.2, length / 2 + 0.2

        tap = self.pcell("ptap1", w="%gu" % round(length, 2), l="%gu" % tap_height)
        self.place(tap, -length / 2, tap_top - tap_height)
        y_tap = tap_top - tap_height / 2
        steps = max(1, int(length / 2.0))
        for k in range(steps + 1):
            self.via("Metal1", "Metal2", -length / 2 + 0.6 + k * (length - 1.2) / steps, y_tap)
        self.track("vss", y_tap, left, right, 0.6)
        top = max(y_emitter.values()) + 0.4
        self.rows.append((-length / 2 - 0.4, length / 2 + 0.4, self.top, top))
        self.top = top + ROW_GAP
        return self

    # -- wiring beside the rows
    def channels(self, left, right, wide=("vdd", "vss")):
        """Metal3 channels: each net of left beside the left ends of the rows it spans, of right beside the right."""
        loose = [net for net, tracks in self.tracks.items()
                 if (len(tracks) > 1 or net in self.ports) and net not in left + right]
        placed = []
        for side, nets in ((-1, left), (1, right)):
            for net in nets:
                tracks = self.tracks[net]
                low = min(y for y, _, _, _ in tracks) - 0.3
                high = max(y for y, _, _, _ in tracks) + 0.3
                width = 0.8 if net in wide else 0.4
                ends = [x1 if side < 0 else x2 for x1, x2, bottom, top in self.rows
                        if bottom < high and low < top]
                x = (min(ends) if side < 0 else max(ends)) + side * 0.8
                while any(other_low < high + 0.5 and low - 0.5 < other_high
                          and abs(other_x - x) < (width + other_width) / 2 + 0.6
                          for other_x, other_low, other_high, other_width in placed):
                    x += side * CHANNEL / 2
                placed.append((x, low, high, width))
                self.box(METAL3, x - width / 2, low, x + width / 2, high)
                for y, x1, x2, w in tracks:
                    self.box(METAL2, min(x1, x - 0.2), y - w / 2, max(x2, x + 0.2), y + w / 2)
                    self.via("Metal2", "Metal3", x, y)
                if net in self.ports:
                    self.label(METAL3, net, x, (low + high) / 2, width)
        return loose

    def label(self, layer, net, x, y, width):
        half = min(width, 0.3) / 2
        self.box(PIN[layer], x - half, y - half, x + half, y + half)
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(pya.DText(net, x, y))

    def label_track(self, net, side):
        y, x1, x2, w = self.tracks[net][0]
        self.label(METAL2, net, x1 + w / 2 if side < 0 else x2 - w / 2, y, w)

    def check(self):
        missing = sorted(set(self.devices) - self.drawn)
        extra = sorted(self.drawn - set(self.devices))
        if missing or extra:
            sys.exit("%s: schematic and layout differ; not drawn %s, not in the schematic %s"
                     % (self.cell.name, missing, extra))


def grid(value):
    return round(value / 0.005) * 0.005


def stack(nets, start, direction, size, space=0.27):
    """Track centres from start outwards, space apart (0.27 um: M2.e)."""
    where, edge = {}, start + direction * 0.27
    for net in nets:
        where[net] = grid(edge + direction * size(net) / 2)
        edge = where[net] + direction * (size(net) / 2 + space)
    return where


def split(total, parts):
    return [total // parts + (1 if k < total % parts else 0) for k in range(parts)]


def centroid(a, b, count):
    """a and b interleaved ABBA... in count units each."""
    order = []
    for k in range(count):
        order += [a, b] if k % 2 == 0 else [b, a]
    return order


def spread(a, count_a, b, count_b):
    """a's units spread evenly among b's, symmetric about the middle."""
    keys = [((k + 0.5) / count_a, a) for k in range(count_a)] + [((k + 0.5) / count_b, b) for k in range(count_b)]
    return [name for _, name in sorted(keys, key=lambda key: (key[0], key[1] != a))]


# ---- kf_core

def draw_core(layout):
    ports, devices = read_subckt("kf_core")
    sheet = Sheet(layout, "kf_core", devices, ports)
    ng = lambda name: devices[name].ng

    # enable inverter
    sheet.mos_row("nmos", [("XMi2", ng("XMi2")), ("XMl", ng("XMl"))])
    sheet.mos_row("pmos", [("XMi1", ng("XMi1"))])

    # enable switch and its replica, then the tail mirror and its reference, each in two
    # rows of four blocks with half the replica's or the reference's fingers in the middle
    # of each row, so that the replica sits under the reference
    for big, small, drain in (("XMen", "XMenr", "xs"), ("XMtail", "XMref", "ct")):
        blocks = split(ng(big), 4)
        middle = split(ng(small), 2)
        for k in (0, 1):
            sheet.mos_row("pmos", [(big, blocks[2 * k])] + [(small, 1)] * middle[k] + [(big, blocks[2 * k + 1])],
                          wide=(drain, "xs"))

    # one row of capacitors on the mirror's gate tracks and under the pair: the centre
    # tap's on the side where ct leaves the cell, the gate line's and its kick
    # compensation beside it
    sheet.bar_row([("XCct", "ct"), ("XCg", "icore"), ("XCk", "icore")], gap=1.2)

    # cross-coupled pair, common centroid in two rows, each one active whose fingers run
    # ABBA... so that the pair's drains alternate with shared sources; the upper row is the
    # lower one turned by 180 degrees with XMa and XMb exchanged, so that n's routes are p's
    # turned about the pair's centre
    assert ng("XMa") == ng("XMb") and ng("XMa") % 2 == 0, "the pair's rows need an even, equal finger count"
    half = ng("XMa") // 2
    sheet.mos_row("nmos", [(tuple(centroid("XMa", "XMb", half)), None)], apart=True)
    sheet.mos_row("nmos", [(tuple(centroid("XMb", "XMa", half)), None)], apart=True, turn=True)

    # tuning switches, s1 nearest the pair
    for k in (1, 2, 3):
        sheet.mos_row("nmos", [("XMs%d" % k, ng("XMs%d" % k))], dummies=False)

    # boost over the switches, so that vg2 stays as short as vg1 and vg3 and the long run
    # is the gate line's, which XCg holds
    sheet.mos_row("nmos", [("XMnb", ng("XMnb")), ("XMcap", ng("XMcap")), ("XMrb", ng("XMrb"))])
    sheet.mos_row("pmos", [("XMpc", ng("XMpc"))])

    loose = sheet.channels(left=["p", "s1a", "s2a", "s3a", "vss", "ct", "xs", "enb", "en"],
                           right=["n", "s1b", "s2b", "s3b", "vdd", "rs", "icore", "nb", "rc", "vg2"],
                           wide=("vdd", "vss", "ct", "xs"))
    for net in loose:
        sheet.label_track(net, 1)
    sheet.check()
    return sheet.cell


# ---- kf_seg

def draw_seg(layout):
    ports, devices = read_subckt("kf_seg")
    sheet = Sheet(layout, "kf_seg", devices, ports)
    ng = lambda name: devices[name].ng
    units = lambda *names: [(name, 1) for name in names]
    whole = lambda *names: [(name, ng(name)) for name in names]
    pair = lambda a, b: units(*centroid(a, b, ng(a))) if ng(a) == ng(b) else units(*spread(a, ng(a), b, ng(b)))

    # bandgap first, below the stages' source resistors, so that the channels from those
    # resistors to the stages stay short: run past its rows, s1's vtune side picked up 26 fF
    # from s3's tap side
    # npn13G2s in two rows, each unit device between two of the ten-emitter side's
    sheet.npn_row(["XQ2a", "XQ1a", "XQ2b"])
    sheet.npn_row(["XQ2c", "XQ1b", "XQ2d"])

    # R1 halves interleaved, then R0, the compensation's zero and the ladder copy's gate filter
    sheet.bar_row([(None, "vss", "XR1a1"), ("XR1a1", "ra"), ("XR1b1", "rb"), ("XR1a2", "vss"), ("XR1b2", "vss"),
                   ("XR0", "rb"), ("XRz", "rg"), ("XRg1", "rg"), ("XRg2", "rgl"), (None, "vss", "XRg2")])

    # the start-up's sense device, in a row of its own
    sheet.npn_row(["XQs"])

    # the error amplifier's tail, its pair, its loads
    sheet.mos_row("nmos", whole("XMot"))
    sheet.mos_row("nmos", pair("XMoa", "XMob"))
    sheet.mos_row("pmos", pair("XMol", "XMok"))

    # the start-up: its long sink alone (a dummy of it would double the row), then the mirror
    # and the pull-down on rg
    sheet.mos_row("nmos", whole("XMsn"), dummies=False)
    sheet.mos_row("pmos", whole("XMsp", "XMsq", "XMsk"))

    # the mirror: the two loop branches spread through the ladder copy
    loop = [("XMra", "XMrb", "XMrb", "XMra")[k % 4] for k in range(ng("XMra") + ng("XMrb"))]
    order = spread("loop", len(loop), "XMrl", ng("XMrl"))
    sheet.mos_row("pmos", units(*[loop.pop(0) if name == "loop" else name for name in order]))

    # the ladder copy's gate capacitor, the ladder top's and the compensation capacitor
    sheet.mos_row("pmos", whole("XMcg"), dummies=False)
    # the ladder-top capacitor in two rows of half its fingers, each over its own tie
    for _ in range(2):
        sheet.mos_row("nmos", [("XMcl", ng("XMcl") // 2)], dummies=False)
    sheet.bar_row([("XCc", "rz")])

    # the pairs' source resistors, each pair side by side with a grounded dummy between every
    # two bars: without it the tap side's source picked up 14 to 20 fF from the vtune side's
    # and relaxed through its own Rs after every tuning step (15 mV of gate drift)
    bars = [("XR1t", "vdd"), ("XR1v", "vdd"), ("XR3t", "vss"), ("XR3v", "vss"),
            ("XR2pt", "vdd"), ("XR2pv", "vdd"), ("XR2t", "vss"), ("XR2v", "vss")]
    shielded = [bars[0]]
    for bar in bars[1:]:
        shielded += [(None, "vss", bar[0]), bar]
    # their tracks: the tap sides, a ground track, then the vtune sides
    sheet.bar_row(shielded, order=["s1t", "s3t", "s2pt", "s2t", "vss", "s1v", "s3v", "s2pv", "s2v"])
    sheet.bar_row([("XCpd", "pd")])

    # bias: iseg's diode beside its copy, then the drivers' PMOS diode
    sheet.mos_row("nmos", whole("XMbi") + whole("XMbo2"))
    sheet.mos_row("pmos", whole("XMbd"))

    # the ladder, one string with a dummy at each end
    sheet.bar_row([(None, "vss", "XRL1"), ("XRL1", "vss"), ("XRL2a", "t2p"), ("XRL2b", "t2p"),
                   ("XRL3", "lt"), (None, "vss", "XRL3")])

    # stage s3: pair with its keep-alive devices, then mirrors
    # each stage's pair with its source tracks apart: 5 to 9 fF between a pair's two sources
    # left the gate drives drifting 2.7 mV in the last 2 ns of a tuning step
    sheet.mos_row("nmos", units("XK3t") + pair("XM3t", "XM3v") + units("XK3v"), spaced=True)
    sheet.mos_row("pmos", pair("XM3vd", "XM3vc"))
    sheet.mos_row("nmos", pair("XM3nd", "XM3nk") + whole("XMc3"))
    sheet.mos_row("pmos", pair("XM3td", "XM3tk"))

    # stage s2: main pair, mirrors, foot pair
    sheet.mos_row("nmos", units("XK2t") + pair("XM2t", "XM2v") + units("XK2v"), spaced=True)
    sheet.mos_row("pmos", pair("XM2vd", "XM2vc"))
    sheet.mos_row("nmos", pair("XM2nd", "XM2nk") + pair("XM2pd", "XM2pk"))
    sheet.mos_row("pmos", pair("XM2pt", "XM2pv"), spaced=True)
    sheet.mos_row("pmos", pair("XM2td", "XM2tk"))

    # stage s1
    sheet.mos_row("nmos", pair("XM1d", "XM1k"))
    sheet.mos_row("pmos", pair("XM1t", "XM1v"), spaced=True)

    # gate drivers last, next to the stages' outputs: s2's drive leaves to the right, s1's
    # and s3's to the left, so that no two gate drives or driver inputs run side by side
    sheet.mos_row("nmos", whole("XMa1", "XMa3", "XMa2"))
    sheet.mos_row("pmos", whole("XMb1", "XMb3", "XMb2"))
    sheet.bar_row([("XCf1", "vg1"), ("XCf3", "vg3"), ("XCf2", "vg2")], gap=1.2)
    sheet.bar_row([("XRf1", "vg1"), ("XRf3", "vg3"), ("XRf2", "vg2")], gap=1.2)

    # channels in order outwards: a quiet net that spans both lies between the gate drives,
    # and between the drivers' inputs; on the right the stages' tap sides are kept apart
    # from their vtune sides
    loose = sheet.channels(left=["vg1", "vss", "vg3", "x1", "vdd", "x3", "pd", "iseg", "lt", "t2p", "rg", "rz", "rgl",
                                 "ra", "rb", "rq", "ot", "od", "sx", "sc", "t1", "vtune", "t2"],
                           right=["vg2", "x2", "d2pt", "s1t", "s2pt", "s2t", "s3t", "d1t", "d2t", "d3t",
                                  "s1v", "s2pv", "s2v", "s3v", "d2v", "n2", "d3v", "n3"])
    assert not loose, loose
    sheet.check()
    return sheet.cell


def render(layout, cell, path):
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.active_cellview().cell = cell
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(path, max(400, int(1000 * box.width() / box.height())), 1000)


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, draw in (("kf_core", draw_core), ("kf_seg", draw_seg)):
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(os.path.join(out, name + ".gds"), pya.SaveLayoutOptions())
        if len(sys.argv) > 2:
            render(layout, cell, os.path.join(sys.argv[2], "layout_%s.png" % name))


if __name__ == "__main__":
    main()

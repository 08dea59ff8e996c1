#!/usr/bin/env python3
# Latch-up reach of a drawn cell: every part of an active within 20 um of its tie.
# Usage: latchup.py GDS CELL [CELL ...]    (exit 1 and the places on a find)
#
# The kit's rules LU.a and LU.b bound the space from any portion of P+Activ in NWell to an
# NWell tie, and of N+Activ outside NWell to a substrate tie, at 20 um. The kit's KLayout
# deck, as the sign-off runs it, flags only an active that no tie reaches at all, so a long
# active with a tie at one end passes there. This check takes the rule's words: it grows the
# ties by the deck's own measure (0.5 um octagon steps to 20 um) and reports every part of an
# active left outside. The layer numbers and derivations are the deck's (ihp-sg13g2.drc).
import sys

import klayout.db as db

REACH = 20.0   # LU_a and LU_b, um
STEP = 0.5     # the deck's sizing step, um
OCTAGON = 1    # Region.sized mode 1, the deck's octagon_limit (2, the default, grows square corners)

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(ties, dbu):
    out = ties.dup()
    for _ in range(int(round(REACH / STEP))):
        out = out.sized(int(round(STEP / dbu)), OCTAGON)
    return out


def far_parts(layout, cell):
    """[(rule, DBox)] for each part of an active more than REACH from its tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - nwell
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    found = []
    for rule, active, ties in (("LU.a", pactiv & nwell, nactiv & nwell),
                               ("LU.b", nactiv & pwell, pactiv & pwell)):
        far = (active - grown(ties, layout.dbu)).merged()
        found += [(rule, p.bbox().to_dtype(layout.dbu)) for p in far.each()]
    return found


def report(layout, cell):
    lines = []
    for rule, box in far_parts(layout, cell):
        what = "P+Activ in NWell" if rule == "LU.a" else "N+Activ outside NWell"
        lines.append("%s: %s: %s more than %g um from a tie, (%.2f, %.2f) to (%.2f, %.2f)"
                     % (cell.name, rule, what, REACH, box.left, box.bottom, box.right, box.top))
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: latchup.py GDS CELL [CELL ...]")
    layout = db.Layout()
    layout.read(sys.argv[1])
    lines = []
    for name in sys.argv[2:]:
        cell = layout.cell(name)
        if cell is None:
            sys.exit("%s: no cell %s" % (sys.argv[1], name))
        lines += report(layout, cell)
    for line in lines:
        print(line)
    if lines:
        sys.exit(1)
    print("latch-up reach: every active within %g um of its tie in %s" % (REACH, ", ".join(sys.argv[2:])))


if __name__ == "__main__":
    main()

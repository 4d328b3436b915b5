#!/usr/bin/env python3
# =============================================================================
# latchup.py  latch-up spacing of a drawn cell, read for each part of a shape
# =============================================================================
"""Check the kit's latch-up rules LU.a and LU.b on every part of a shape.

LU.a: each part of P+ Activ inside NWell lies within 20 um of an NWell tie.
LU.b: each part of N+ Activ outside NWell lies within 20 um of a substrate tie.

The kit's KLayout deck flags only a whole N+ shape that no grown tie touches,
so a long device whose far end is beyond 20 um passes there. This check
grows every tie by a disc of 20 um and reports what of each device is left
outside. The layers are derived as in the kit's deck:

    pwell    = extent - PWell:block - NWell
    N+ Activ = Activ - pSD - nSD:block        P+ Activ = Activ and pSD
    substrate tie = P+ Activ and pwell        NWell tie = N+ Activ and NWell

Usage: latchup.py LAYOUT.gds TOPCELL
Exit 0 when no part is beyond 20 um, 1 when one is, 2 when the layout
cannot be read or holds no Activ.
"""

import math
import sys

import klayout.db as db

RULE_UM = 20.0
DISC_POINTS = 128       # a multiple of 4, so the disc reaches 20 um along x and y

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class LayoutError(Exception):
    pass


def read(path, topcell):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    cell = layout.cell(topcell)
    if cell is None:
        raise LayoutError(f"no cell {topcell} in {path}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    """Polygon whose corners lie on a circle of the radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def beyond(devices, ties, radius):
    """Parts of the devices outside every tie grown by the radius."""
    if ties.is_empty():
        return devices.dup()
    return devices - ties.minkowski_sum(disc(radius))


def misses(layout, cell):
    """(rule, text, region of parts beyond the rule) for LU.a and LU.b."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError("the layout holds no Activ")
    nwell = region(layout, cell, NWELL)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - nwell
    psd = region(layout, cell, PSD)
    n_activ = activ - psd - region(layout, cell, NSD_BLOCK)
    p_activ = activ & psd
    radius = RULE_UM / layout.dbu
    return [
        ("LU.a", "P+ Activ inside NWell beyond 20 um of an NWell tie",
         beyond(p_activ & nwell, n_activ & nwell, radius)),
        ("LU.b", "N+ Activ outside NWell beyond 20 um of a substrate tie",
         beyond(n_activ & pwell, p_activ & pwell, radius)),
    ]


def main(argv):
    if len(argv) != 3:
        print("usage: latchup.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, cell = read(argv[1], argv[2])
        found = misses(layout, cell)
    except LayoutError as error:
        print(f"latch-up: {error}", file=sys.stderr)
        return 2
    failed = 0
    for rule, text, parts in found:
        parts.merge()
        print(f"{rule}: {parts.count()} parts, {text}")
        for polygon in parts.each():
            box = polygon.bbox()
            print(f"  at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}),"
                  f" {polygon.area() * layout.dbu ** 2:.3f} um2")
        failed += parts.count()
    print(f"latch-up of {argv[2]}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

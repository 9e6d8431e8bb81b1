"""The kit's latch-up rule LU.b, judged at every part of each N+ active area.

usage: latchup.py CELL.gds [CELL.gds ...]

The SG13G2 layout rules, section 7.2 (Latch-up), limit the space from any portion of N+Activ
outside NWell to a pSD substrate tie to 20 um (LU.b). The kit's KLayout deck, as the sign-off
runs it, passes an N+ shape as soon as some part of it lies within 20 um of a tie, so a long
finger whose far end is out of reach passes there. (The sign-off reads LU.a, its counterpart in
NWell, at every part already, so it is not judged here.) This check marks every part of an N+
active area that lies farther than 20 um from every substrate tie, and exits non-zero if there
is one, or if it cannot read a cell. The reach is a 64-sided polygon inside the 20 um circle,
so it is short of the rule by at most 0.03 um.
"""
import math
import os
import sys

import klayout.db as db

REACH_UM = 20.0
SIDES = 64

# GDS layer and datatype of the kit's layer table (drawing layers and blocks)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


def read(path):
    """Return the layout and its one top cell."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def reach(ties, dbu):
    """Every point within REACH_UM of a tie."""
    radius = REACH_UM / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    return db.Region([tie.minkowski_sum(disc, False) for tie in ties.each()]).merged()


def judge(path):
    """Return (substrate ties, N+ active areas, misses) of one cell; each miss is (rule, box in um, area in um2)."""
    layout, top = read(path)
    if not region(layout, top, DIGISUB).is_empty():
        raise ValueError(f"{path}: DigiSub is drawn, and this check does not model its substrate")
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise ValueError(f"{path}: no Activ, nothing to judge")
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)

    # the kit deck's derivations: N+ is Activ without pSD or an nSD block
    nactiv = activ - psd - region(layout, top, NSD_BLOCK)
    ties = (activ & psd) & pwell
    n_fet = nactiv & pwell
    if n_fet.is_empty():
        raise ValueError(f"{path}: no N+ Activ outside NWell, nothing to judge")

    dbu = layout.dbu
    found = []
    for part in (n_fet - reach(ties, dbu)).each():
        box = part.bbox()
        found.append(("LU.b", (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                      part.area() * dbu * dbu))
    found.sort()
    return ties.count(), n_fet.count(), found


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    failed = False
    for path in argv:
        ties, actives, misses = judge(path)
        name = os.path.basename(path)
        if not misses:
            print(f"latch-up {name}: every part of {actives} N+ active areas within {REACH_UM:g} um of one of {ties} substrate ties")
            continue
        failed = True
        print(f"latch-up {name}: LU.b: {len(misses)} parts of N+ active areas beyond {REACH_UM:g} um of a substrate tie")
        for _, (x1, y1, x2, y2), area in misses:
            print(f"  ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}), {area:.3f} um2")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

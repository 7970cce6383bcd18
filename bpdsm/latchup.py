# =============================================================================
# latchup.py      distance from every part of N+ Activ to a substrate tie
# =============================================================================
"""Latch-up rule LU.b of the kit, measured on every part of each N+ Activ shape.

The rule bounds the space from any portion of N+ Activ in PWell to a pSD tie in
PWell. The kit's deck flags a shape only when no part of it comes near a tie, so
a long finger whose far end lies out of reach passes there. Here the figure is
the largest distance from any point of N+ Activ to the nearest tie: the
smallest r for which the ties, each grown by a disc of radius r, cover it all.

    python3 -m bpdsm.latchup build/gds/dac.gds build/gds/comparator.gds

prints the figure of each layout and exits 1 when one exceeds the kit's value.
"""

import json
import math
import os
import sys

import klayout.db as db

# GDS layers of the kit, as its DRC deck reads them (layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# The disc is a 64-gon inscribed in the circle of radius r, so growth by it
# reaches r cos(pi/64) at least and r at most: the distance found errs high, by
# at most 0.12% (0.024 um at 20 um). The search stops within 5 nm.
SIDES = 64
STEP_UM = 0.005


class LatchupError(ValueError):
    """A layout that can't be read, or that has nothing to measure."""


def rule_value_um(kit_root=None):
    """LU.b of the rule values that the kit's DRC runner reads by default, in um."""
    kit_root = kit_root or os.environ.get("PDK_ROOT")
    if not kit_root:
        raise LatchupError("PDK_ROOT is not set")
    path = os.path.join(kit_root, "ihp-sg13g2", "libs.tech", "klayout", "python",
                        "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
    try:
        with open(path) as handle:
            value = float(json.load(handle)["drc_rules"]["LU_b"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LatchupError(f"no LU_b value in {path}: {error}") from None
    if not value > 0:
        raise LatchupError(f"LU_b of {value} um in {path}")
    return value


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def shapes(path, top=None):
    """N+ Activ in PWell and the pSD ties in PWell of a GDS, flattened."""
    if not os.path.isfile(path):
        raise LatchupError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LatchupError(f"{path}: not a readable layout: {error}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LatchupError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LatchupError(f"{path}: no cell {top}")
    activ = _region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LatchupError(f"{path}: no Activ to measure")
    # the same derivations as the kit's deck: PWell is all that is neither
    # NWell nor PWell:block, N+ Activ is Activ outside pSD and nSD:block
    chip = db.Region(cell.bbox().enlarged(1))
    pwell = chip - _region(layout, cell, PWELL_BLOCK) - _region(layout, cell, NWELL)
    psd = _region(layout, cell, PSD)
    nplus = (activ - (psd + _region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus.merged(), ties.merged(), layout.dbu


def _disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def beyond(nplus, ties, radius):
    """The parts of N+ Activ farther than radius (database units) from every tie."""
    disc = _disc(radius)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    return nplus - reach.merged()


def worst_distance(path, top=None):
    """Largest distance in um from any point of N+ Activ in PWell to a tie."""
    nplus, ties, dbu = shapes(path, top)
    if nplus.is_empty():
        raise LatchupError(f"{path}: no N+ Activ in PWell to measure")
    if ties.is_empty():
        raise LatchupError(f"{path}: N+ Activ in PWell and no substrate tie")
    # every point lies within the diagonal of the two shapes' joint box
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) + 1.0
    if not beyond(nplus, ties, high).is_empty():
        raise LatchupError(f"{path}: the ties' reach did not cover the layout")
    while (high - low) * dbu > STEP_UM:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def far_parts(path, limit_um, top=None):
    """Boxes (x1, y1, x2, y2) in um of the parts of N+ Activ beyond limit_um."""
    nplus, ties, dbu = shapes(path, top)
    parts = beyond(nplus, ties, limit_um / dbu)
    return sorted(tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
                  for b in (p.bbox() for p in parts.each()))


def main(argv):
    if not argv:
        print("usage: python3 -m bpdsm.latchup LAYOUT.gds ...", file=sys.stderr)
        return 2
    try:
        limit = rule_value_um()
        worst = {path: worst_distance(path) for path in argv}
    except LatchupError as error:
        print(f"latch-up LU.b: {error}", file=sys.stderr)
        return 1
    status = 0
    for path, distance in worst.items():
        verdict = "pass" if distance <= limit else "FAIL"
        print(f"latch-up LU.b  {path}: any part of N+ Activ at most {distance:.2f} um "
              f"from a substrate tie (at most {limit:g})  {verdict}")
        if distance > limit:
            status = 1
            for box in far_parts(path, limit):
                print("    beyond %g um: (%.3f, %.3f) to (%.3f, %.3f)" % ((limit,) + box))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

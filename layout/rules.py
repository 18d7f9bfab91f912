#!/usr/bin/env python3
"""Substrate tie distance (LU.b) and wide-metal spacing of a GDS layout."""

import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Limits in um
TIE_REACH = 20.0
WIDE_SPACING = (  # layer, line wider than, parallel run above, minimum space
    [("Metal1", 0.3, 1.0, 0.22)]
    + [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
    + [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
    + [("TopMetal2", 5.0, 50.0, 5.0)]
)

SHOWN = 10


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {names} (pick one with --cell)")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu(layout, microns):
    return round(microns / layout.dbu)


def circle(radius, points=256):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def box_text(layout, box):
    return "({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(
        box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)


def lu_b(layout, cell):
    # Layers as the kit's DRC deck derives them: P+ is Activ under pSD, N+ is the rest of Activ
    # less nSD:block, and the substrate is all that lies outside NWell and PWell:block.
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)

    ties = (activ & psd) - wells
    n_active = activ - psd - flat(layout, cell, NSD_BLOCK) - wells

    # The ties are grown by a 256-gon inscribed in the circle. It falls short of the circle by
    # at most 2 nm, and an N+ corner that close to the limit can be flagged.
    reach = ties.minkowski_sum(circle(dbu(layout, TIE_REACH))).merged()
    far = (n_active - reach).merged()
    return [f"N+ active beyond {TIE_REACH:g} um of a substrate tie, {box_text(layout, piece.bbox())}"
            for piece in far.each()]


def wide_spacing(layout, cell, name, width, run, space):
    metal = flat(layout, cell, METALS[name])
    # TopMetal2 under IND is exempt (SG13G2 Layout Rules, section 5.25)
    lines = metal - flat(layout, cell, IND) if name == "TopMetal2" else metal
    half = dbu(layout, width / 2)
    wide = lines.sized(-half).sized(half) & lines

    # Shielding is off because klayout takes the wide part's edges, which lie on the metal
    # edges, as shields and misses two wide lines facing each other. Without it a line behind
    # a narrow one can be flagged too, which errs on the safe side.
    pairs = list(metal.separation_check(
        wide, dbu(layout, space), False, db.Metrics.Projection, None, dbu(layout, run) + 1, None, False).each())

    # Two wide lines see each other twice, hence one marker a gap
    outlines = [pair.normalized().polygon(1) for pair in pairs]
    places = []
    for marker in db.Region(outlines).merged().each():
        closest = min(pair.distance() for pair, outline in zip(pairs, outlines) if marker.touches(outline))
        places.append(f"{name} space {closest * layout.dbu:.3f} um < {space:g} um beside a line "
                      f"wider than {width:g} um, {box_text(layout, marker.bbox())}")
    return places


def wide_metal(layout, cell):
    places = []
    for name, width, run, space in WIDE_SPACING:
        places += wide_spacing(layout, cell, name, width, run, space)
    return places


def report(name, places):
    print(f"{name}_violations = {len(places)}")
    for place in places[:SHOWN]:
        print(f"  {place}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default the top cell)")
    options = parser.parse_args()

    try:
        layout, cell = load(options.gds, options.cell)
        judged = [ACTIV, *METALS.values()]
        if all(flat(layout, cell, layer).is_empty() for layer in judged):
            raise LayoutError(f"{options.gds}: cell {cell.name} has no active area and no metal")
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    latchup = lu_b(layout, cell)
    spacing = wide_metal(layout, cell)
    report("lu_b", latchup)
    report("wide_metal", spacing)
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())

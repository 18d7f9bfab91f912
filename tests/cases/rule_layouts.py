#!/usr/bin/env python3
"""Writes the test layouts of layout/rules.py, one GDS a case, into the given folder."""

import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# Shape helpers, all in um

def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def lines(layer, width, space, run, neighbour, length=None):
    """A wide line along x and a neighbour above it, overlapping by run."""
    length = length or run + 2
    top = width + space
    return [(layer, 0, 0, length, width), (layer, 1, top, 1 + run, top + neighbour)]


def neighbour_below(layer, space, run, neighbour):
    return [(layer, 1, -space - neighbour, 1 + run, -space)]


# LU.b, distances from the tie at (0, 0) to (1, 1)

def diagonal(distance):
    # The far corner sits at a 5:2 slope from the tie corner, where a tie grown as a square
    # or an octagon would still cover 20.5 um.
    scale = distance / (5**2 + 2**2) ** 0.5
    x, y = 1 + round(5 * scale, 3), 1 + round(2 * scale, 3)
    return tie(0, 0) + n_active(x - 2, y - 2, x, y)


LU_B = {
    "lu_b_19p5": tie(0, 0) + n_active(3, 0, 20.5, 1),
    "lu_b_20p5": tie(0, 0) + n_active(3, 0, 21.5, 1),
    "lu_b_diagonal_19p5": diagonal(19.5),
    "lu_b_diagonal_20p5": diagonal(20.5),
    "lu_b_both_sides_20p5": tie(0, 0) + n_active(3, 0, 21.5, 1) + n_active(-20.5, 0, -2, 1),
    "lu_b_in_nwell": tie(0, 0) + n_active(3, 0, 30, 1) + [(NWELL, 2, -1, 31, 2)],
    "lu_b_tie_in_nwell": tie(0, 0) + [(NWELL, -1.5, -1.5, 2.5, 2.5)] + n_active(4, 0, 6, 1),
    "lu_b_in_pwell_block": tie(0, 0) + n_active(3, 0, 30, 1) + [(PWELL_BLOCK, 2, -1, 31, 2)],
    "lu_b_nsd_block": tie(0, 0) + n_active(3, 0, 30, 1) + [(NSD_BLOCK, 2, -1, 31, 2)],
}


# Wide-metal spacing

MX = {"m2": METAL2, "m3": METAL3, "m4": METAL4, "m5": METAL5}

WIDE_METAL = {
    "m1_space_0p23": lines(METAL1, 0.35, 0.23, 2, 0.2),
    "m1_space_0p21": lines(METAL1, 0.35, 0.21, 2, 0.2),
    "m1_run_0p8_space_0p23": lines(METAL1, 0.35, 0.23, 0.8, 0.2),
    "m1_run_0p8_space_0p21": lines(METAL1, 0.35, 0.21, 0.8, 0.2),
    "m1_narrow_0p25_space_0p21": lines(METAL1, 0.25, 0.21, 2, 0.25),
    "m1_width_0p30_space_0p21": lines(METAL1, 0.30, 0.21, 2, 0.2),
    "m1_both_sides_space_0p21": lines(METAL1, 0.35, 0.21, 2, 0.2) + neighbour_below(METAL1, 0.21, 2, 0.2),
    "m1_two_wide_space_0p21": lines(METAL1, 0.35, 0.21, 2, 0.35),
    "m1_wide_space_0p61": lines(METAL1, 12, 0.61, 12, 1),
    "m1_wide_space_0p59": lines(METAL1, 12, 0.59, 12, 1),
    "m1_wide_run_8_space_0p59": lines(METAL1, 12, 0.59, 8, 1, length=14),
    # a short line in the gap hides only 2 um of the 30 um run
    "m1_wide_behind_short_line": (
        lines(METAL1, 12, 0.52, 30, 0.2, length=32) + [(METAL1, 1, 12.18, 3, 12.34)]),
    "m5_wide_space_0p61": lines(METAL5, 12, 0.61, 12, 1),
    "m5_wide_space_0p59": lines(METAL5, 12, 0.59, 12, 1),
    "tm2_space_5p1": lines(TOPMETAL2, 6, 5.1, 60, 2),
    "tm2_space_4p9": lines(TOPMETAL2, 6, 4.9, 60, 2),
    "tm2_run_40_space_4p9": lines(TOPMETAL2, 6, 4.9, 40, 2, length=62),
    "tm2_ind_space_4p9": lines(TOPMETAL2, 6, 4.9, 60, 2) + [(IND, -5, -5, 70, 20)],
}
for prefix, layer in MX.items():
    WIDE_METAL[f"{prefix}_space_0p25"] = lines(layer, 0.45, 0.25, 2, 0.2)
    WIDE_METAL[f"{prefix}_space_0p23"] = lines(layer, 0.45, 0.23, 2, 0.2)


# Layouts the script must refuse

UNJUDGED = {
    "empty": [],
    "poly_only": [(GATPOLY, 0, 0, 1, 10)],
}


def draw(cell, layout, shapes):
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell(name), layout, shapes)
    layout.write(str(folder / f"{name}.gds"))


def write_hierarchy(folder):
    # an N+ strip placed twice, the second copy ending 20.5 um from the tie
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lu_b_hierarchy")
    strip = layout.create_cell("n_strip")
    draw(top, layout, tie(0, 0))
    draw(strip, layout, n_active(0, 0, 1.5, 1))
    for x in (3, 20):
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(x, 0))))
    layout.write(str(folder / "lu_b_hierarchy.gds"))


def main():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in {**LU_B, **WIDE_METAL, **UNJUDGED}.items():
        write(folder, name, shapes)
    write_hierarchy(folder)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_rules_cases.py: small layouts for the kit rule checks
# ------------------------------------------------------------------------------
"""Draws small GDS layouts with known tie distances and wide-line spaces for
tests/test_kit_rules.py. Every length is in um."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

# Layer numbers are copied from the SG13G2 layer map on purpose, not imported
# from tools/kit_rules.py, so a wrong number there shows up as a failed case.
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# substrate tie, P+ Activ from x = 0 to TIE_RIGHT
TIE_RIGHT  = 2.0
TIE_BOTTOM = 0.0
TIE_TOP    = 10.0

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def write(path, shapes, top="case", extra_tops=(), polygons=()):
    """Writes (layer name, x1, y1, x2, y2) boxes and (layer name, polygon)
    pairs into one top cell."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for name, *corners in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(box(*corners))
    for name, polygon in polygons:
        cell.shapes(layout.layer(*LAYERS[name])).insert(polygon)
    for name in extra_tops:
        layout.create_cell(name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def tie(contact=True, implant="pSD"):
    shapes = [("Activ", 0.0, TIE_BOTTOM, TIE_RIGHT, TIE_TOP),
              (implant, -0.1, TIE_BOTTOM - 0.1, TIE_RIGHT + 0.1, TIE_TOP + 0.1)]
    if contact:
        shapes.append(("Cont", 0.92, 4.92, 1.08, 5.08))
    return shapes


def nplus(x1, x2, y1=2.0, y2=8.0, implant="nSD"):
    shapes = [("Activ", x1, y1, x2, y2)]
    if implant:
        shapes.append((implant, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))
    return shapes


# ------------------------------------------------------------------------------
# LU.b cases
# ------------------------------------------------------------------------------

def latchup_case(path, distances, width=4.0, contact=True, tie_implant="pSD", implant="nSD", well_distances=()):
    """N+ areas right of one tie, each with its far edge at the given
    distance from the tie and level with it, so that edge is the farthest
    point. Areas are stacked upwards in the order given, and the areas of
    well_distances sit inside their own NWell."""
    shapes = tie(contact=contact, implant=tie_implant)
    rows = [(distance, False) for distance in distances] + [(distance, True) for distance in well_distances]
    for index, (distance, well) in enumerate(rows):
        far = TIE_RIGHT + distance
        near = max(far - width, TIE_RIGHT + 0.5)
        y1 = 1.0 + 2.0 * index
        shapes += nplus(near, far, y1, y1 + 1.0, implant)
        if well:
            shapes.append(("NWell", near - 1.0, y1 - 0.5, far + 1.0, y1 + 1.5))
    return write(path, shapes)


def latchup_corner_case(path, dx, dy, size=2.0):
    """N+ square off the upper right corner of the tie, its far corner dx
    right of and dy above that corner."""
    x2, y2 = TIE_RIGHT + dx, TIE_TOP + dy
    return write(path, tie() + nplus(x2 - size, x2, y2 - size, y2))


def latchup_sides_case(path, left, right):
    """One tie in the middle, an N+ area on each side at its own distance."""
    shapes = tie()
    shapes += nplus(TIE_RIGHT + right - 3.0, TIE_RIGHT + right)
    shapes += nplus(-left, -left + 3.0)
    return write(path, shapes)


def ring_case(path, inner, core, width=1.0, center=30.0):
    """A tie ring with an inner half-width of inner around an N+ square of
    half-width core. The center of the square lies inner from the ring."""
    low, high = center - inner - width, center + inner + width
    sides = [(low, low, high, low + width), (low, high - width, high, high),
             (low, low, low + width, high), (high - width, low, high, high)]
    shapes = []
    for x1, y1, x2, y2 in sides:
        shapes += [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]
    shapes.append(("Cont", low + 0.42, center - 0.08, low + 0.58, center + 0.08))
    shapes += nplus(center - core, center + core, center - core, center + core)
    return write(path, shapes)


def slanted_case(path, distance, size=2.0):
    """A triangular tie with its 45-degree side facing an N+ square on the
    diagonal. The far corner of the square lies distance from that side."""
    triangle = db.Polygon([db.Point(0, 0), db.Point(round(10.0 / DBU), 0), db.Point(0, round(10.0 / DBU))])
    corner = 5.0 + distance / math.sqrt(2.0)
    shapes = [("Cont", 2.0, 2.0, 2.16, 2.16)] + nplus(corner - size, corner, corner - size, corner)
    return write(path, shapes, polygons=[("Activ", triangle), ("pSD", triangle)])


def latchup_no_tie_case(path, length=5.0):
    return write(path, nplus(0.0, length))


def long_strip_case(path, near=1.0, far=25.0):
    """N+ strip that starts near the tie and runs out past the limit."""
    return write(path, tie() + nplus(TIE_RIGHT + near, TIE_RIGHT + far, 4.0, 6.0))


# ------------------------------------------------------------------------------
# Spacing cases
# ------------------------------------------------------------------------------

def lines_case(path, layer, widths, spaces, run, offset=0.0, marker=None):
    """Horizontal lines stacked upwards, widths[i] wide and spaces[i] above
    the line below. The lines overlap over exactly run, each shifted right
    by offset from the one below."""
    shapes = []
    y = 0.0
    for index, width in enumerate(widths):
        if index:
            y += spaces[index - 1]
        x1 = index * offset
        shapes.append((layer, x1, y, x1 + run + offset, y + width))
        y += width
    if marker:
        shapes.append((marker, -1.0, -1.0, run + len(widths) * offset + 1.0, y + 1.0))
    return write(path, shapes)


def gaps_case(path, layer, spaces, width=0.5, run=2.0, pitch=5.0):
    """Pairs of wide lines side by side, one pair for each space."""
    shapes = []
    for index, space in enumerate(spaces):
        x = index * pitch
        shapes.append((layer, x, 0.0, x + run, width))
        shapes.append((layer, x, width + space, x + run, 2 * width + space))
    return write(path, shapes)


def jog_case(path, layer, width, spaces, lengths, jogged="neighbour", neighbour=0.2):
    """A wide line beside a neighbour, the space between them stepping at a
    jog from one piece of the run to the next. Piece i is lengths[i] long at
    spaces[i]. The jog lies in the neighbour's lower edge, or with
    jogged="wide" in the wide line's upper edge."""
    total = sum(lengths)
    deepest = max(spaces)
    shapes = []
    x = 0.0
    for index, (space, length) in enumerate(zip(spaces, lengths)):
        x1 = x - (1.0 if index == 0 else 0.0)
        x2 = x + length + (1.0 if index == len(lengths) - 1 else 0.0)
        if jogged == "wide":
            shapes.append((layer, x1, 0.0, x2, width + deepest - space))
        else:
            shapes.append((layer, x, width + space, x + length, width + deepest + neighbour))
        x += length
    if jogged == "wide":
        shapes.append((layer, 0.0, width + deepest, total, width + deepest + neighbour))
    else:
        shapes.append((layer, -1.0, 0.0, total + 1.0, width))
    return write(path, shapes)


def corner_case(path, layer, width, space, facing, outer=False, neighbour=0.2):
    """A wide L-shaped line with its inner corner at the origin. The
    neighbour is a block in that corner, space from both arms and facing
    each over facing, or with outer=True an L round the outer corner at
    space, facing each arm over facing."""
    reach = space + facing + 1.0
    shapes = [(layer, -width, -width, 0.0, reach), (layer, -width, -width, reach, 0.0)]
    if outer:
        gap = width + space
        shapes += [(layer, -gap - neighbour, -gap - neighbour, facing - width, -gap),
                   (layer, -gap - neighbour, -gap - neighbour, -gap, facing - width)]
    else:
        shapes.append((layer, space, space, space + facing, space + facing))
    return write(path, shapes)


def notch_case(path, layer, notches, depths, width=2.0, length=6.0):
    """A wide line with a notch cut down from its upper edge. The notch is
    notches[i] wide over depths[i], the pieces taken from the top down with
    their left sides in line, so its right side jogs between pieces."""
    left = length / 2
    bottom = width - sum(depths)
    shapes = [(layer, 0.0, 0.0, left, width), (layer, left, 0.0, left + max(notches), bottom)]
    y = width
    for notch, depth in zip(notches, depths):
        shapes.append((layer, left + notch, y - depth, length, y))
        y -= depth
    shapes.append((layer, left + max(notches), 0.0, length, width))
    return write(path, shapes)


def inductor_case(path, widths, space, run, inside, cover=None):
    """Two TopMetal2 lines as in lines_case, with IND drawn 1 um round each
    line whose index is in inside. cover limits the IND of the lower line
    to x from -1 to cover."""
    path = lines_case(path, "TopMetal2", widths, [space], run)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    marker = layout.layer(*LAYERS["IND"])
    y = 0.0
    for index, width in enumerate(widths):
        if index:
            y += space
        if index in inside:
            right = cover if index == 0 and cover is not None else run + 1.0
            cell.shapes(marker).insert(box(-1.0, y - 1.0, right, y + width + 1.0))
        y += width
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Files that must not pass
# ------------------------------------------------------------------------------

def garbled_case(path):
    """A GDS header followed by a cut-off record and noise."""
    good = lines_case(Path(path).with_suffix(".whole.gds"), "Metal2", [0.5, 0.5], [0.25], 2.0)
    data = good.read_bytes()
    good.unlink()
    path = Path(path)
    path.write_bytes(data[:len(data) // 2] + bytes(range(7, 250, 3)))
    return path


def text_case(path):
    path = Path(path)
    path.write_text("not a layout\n")
    return path


def empty_case(path):
    """A top cell that holds only Cont, which neither rule reads alone."""
    return write(path, [("Cont", 0.0, 0.0, 0.16, 0.16)])


def no_cell_case(path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return Path(path)


def two_tops_case(path):
    return write(path, tie() + nplus(5.0, 9.0), extra_tops=("spare",))


# ------------------------------------------------------------------------------
# Standard set
# ------------------------------------------------------------------------------

def write_all(folder):
    """Writes one file of each kind into folder and returns name to path."""
    folder = Path(folder)
    return {
        "lu_19":         latchup_case(folder / "lu_19.gds", [19.0]),
        "lu_21":         latchup_case(folder / "lu_21.gds", [21.0]),
        "lu_no_tie":     latchup_no_tie_case(folder / "lu_no_tie.gds"),
        "lu_long_strip": long_strip_case(folder / "lu_long_strip.gds"),
        "m2_025":        lines_case(folder / "m2_025.gds", "Metal2", [0.5, 0.5], [0.25], 2.0),
        "m2_023":        lines_case(folder / "m2_023.gds", "Metal2", [0.5, 0.5], [0.23], 2.0),
        "m1_narrow_020": lines_case(folder / "m1_narrow_020.gds", "Metal1", [0.2, 0.2], [0.2], 5.0),
        "m3_061":        lines_case(folder / "m3_061.gds", "Metal3", [11.0, 11.0], [0.61], 12.0),
        "m3_059":        lines_case(folder / "m3_059.gds", "Metal3", [11.0, 11.0], [0.59], 12.0),
        "tm2_510":       lines_case(folder / "tm2_510.gds", "TopMetal2", [6.0, 6.0], [5.1], 60.0),
        "tm2_490":       lines_case(folder / "tm2_490.gds", "TopMetal2", [6.0, 6.0], [4.9], 60.0),
        "m2_jog_fail":   jog_case(folder / "m2_jog_fail.gds", "Metal2", 0.5, [0.23, 0.20], [0.6, 0.6]),
        "m2_jog_pass":   jog_case(folder / "m2_jog_pass.gds", "Metal2", 0.5, [0.23, 0.25], [0.6, 0.6]),
        "m2_l_fail":     corner_case(folder / "m2_l_fail.gds", "Metal2", 0.5, 0.23, 0.6),
        "m2_l_pass":     corner_case(folder / "m2_l_pass.gds", "Metal2", 0.5, 0.23, 0.45),
        "m2_notch_fail": notch_case(folder / "m2_notch_fail.gds", "Metal2", [0.23], [1.2]),
        "m2_notch_pass": notch_case(folder / "m2_notch_pass.gds", "Metal2", [0.23], [0.8]),
        "tm2_ind_fail":  inductor_case(folder / "tm2_ind_fail.gds", [6.0, 6.0], 4.9, 60.0, {1}),
        "tm2_ind_pass":  inductor_case(folder / "tm2_ind_pass.gds", [6.0, 2.0], 4.9, 60.0, {0}),
        "garbled":       garbled_case(folder / "garbled.gds"),
        "empty":         empty_case(folder / "empty.gds"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the GDS files")
    args = parser.parse_args(argv)
    for name, path in write_all(args.out).items():
        print(f"{name:<14} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

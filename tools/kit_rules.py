#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_rules.py: latch-up tie distance and wide-line spacing
# ------------------------------------------------------------------------------
"""Measures two SG13G2 layout rules on the flattened top cell of a GDS file:
LU.b (every part of N+ Activ outside NWell within 20 um of a contacted
substrate tie) and the spacing beside wide metal lines (M1.e, M1.f, Mn.e,
Mn.f, TM2.bR). Exits 0 when both rules hold, 1 on a violation and 2 when the
check cannot run."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

GDS_MAGIC = b"\x00\x06\x00\x02"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# name        layer, datatype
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

# ------------------------------------------------------------------------------
# Limits (um)
# ------------------------------------------------------------------------------

LU_B_DISTANCE = 20.0

# rule       layer        wider than  run above  space
SPACING = [
    ("M1.e",   "Metal1",     0.30,       1.0,    0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,    0.60),
    ("Mn.e",   "Metal2",     0.39,       1.0,    0.24),
    ("Mn.f",   "Metal2",    10.0,       10.0,    0.60),
    ("Mn.e",   "Metal3",     0.39,       1.0,    0.24),
    ("Mn.f",   "Metal3",    10.0,       10.0,    0.60),
    ("Mn.e",   "Metal4",     0.39,       1.0,    0.24),
    ("Mn.f",   "Metal4",    10.0,       10.0,    0.60),
    ("Mn.e",   "Metal5",     0.39,       1.0,    0.24),
    ("Mn.f",   "Metal5",    10.0,       10.0,    0.60),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,    5.00),
]

# spaces up to this multiple of the limit are searched for the least one
SEARCH_FACTOR = 2.0


class KitRuleError(ValueError):
    """A layout that cannot be read or holds nothing to check."""


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_layout(path, cell_name=None):
    """Layout and the cell to check, the only top cell unless one is named."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != GDS_MAGIC:
        raise KitRuleError(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise KitRuleError(f"{path}: no cell {cell_name!r}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise KitRuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise KitRuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, name):
    """Merged shapes of one layer from the cell and everything below it."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup_layers(layout, cell):
    """N+ Activ outside NWell, and the contacted P+ ties outside NWell."""
    region = {name: flat_region(layout, cell, name) for name in ("Activ", "nSD", "pSD", "NWell", "Cont")}
    activ = region["Activ"]
    nplus = (activ & region["nSD"]) | (activ - region["pSD"])
    pplus = (activ & region["pSD"]) - region["nSD"]
    nplus_outside = (nplus - region["NWell"]).merged()
    ties = (pplus - region["NWell"]).merged().overlapping(region["Cont"])
    return nplus_outside, ties


def circle_points(radius):
    """Vertex count that keeps the chord sag of a circle below half a dbu,
    a multiple of eight so that vertices fall on both axes and diagonals."""
    return max(8, 8 * math.ceil(math.pi / math.acos(max(-1.0, 1.0 - 0.5 / radius)) / 8))


def disk(radius):
    count = circle_points(radius)
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def grown(ties, distance):
    """Ties grown by a disk of radius distance (dbu).

    The ties are cut into trapezoids first, because the Minkowski sum of the
    union is the union of the sums and a ring takes seconds as one polygon.
    Rectangles are then sized one by one and their corners rounded to the
    same radius, which equals the sum with the disk and runs far faster.
    Slanted trapezoids take the full Minkowski sum."""
    pieces = ties.decompose_trapezoids_to_region()
    pieces.merged_semantics = False
    boxes = pieces.rectangles()
    boxes.merged_semantics = False
    sized = boxes.sized(distance)
    sized.merged_semantics = False
    result = sized.rounded_corners(0, distance, circle_points(distance))
    result.merged_semantics = True
    others = pieces.non_rectangles()
    if not others.is_empty():
        result += others.minkowski_sum(disk(distance))
    return result


def beyond(nplus, ties, distance):
    """Parts of N+ farther than distance (dbu) from every tie."""
    if distance <= 0:
        return nplus - ties
    near = ties.interacting(nplus.extents().sized(distance))
    return nplus - grown(near, distance)


def farthest_distance(nplus, ties, limit):
    """Largest distance in dbu from a point of N+ to its nearest tie.

    The search halves an interval of whole dbu whose lower end leaves some N+
    uncovered and whose upper end covers all of it. Each step keeps only the
    N+ left uncovered at the lower end, and only the ties that can reach it,
    so the late steps run on a small part of the layout."""
    remaining = beyond(nplus, ties, 0)
    if remaining.is_empty():
        return 0
    low, high = 0, limit
    outside = beyond(remaining, ties, limit)
    if not outside.is_empty():
        box = nplus.bbox() + ties.bbox()
        low, high, remaining = limit, math.ceil(math.hypot(box.width(), box.height())) + 1, outside
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(remaining, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high


def check_latchup(layout, cell):
    nplus, ties = latchup_layers(layout, cell)
    result = {"rule": "LU.b", "layer": "N+ outside NWell", "limit": LU_B_DISTANCE,
              "areas": nplus.count(), "value": None, "violations": 0}
    if nplus.is_empty():
        result["note"] = "no N+ outside NWell"
        return result
    limit = to_dbu(layout, LU_B_DISTANCE)
    if ties.is_empty():
        result["note"] = "no contacted substrate tie"
        result["violations"] = nplus.count()
        return result
    result["value"] = farthest_distance(nplus, ties, limit) * layout.dbu
    result["violations"] = nplus.overlapping(beyond(nplus, ties, limit)).count()
    return result


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def unique_pairs(pairs):
    """Edge pairs without the mirror copies of a two-layer check.

    A gap between two wide lines is found from both sides, once with each
    line as the wide one, and both copies hold the same two edges."""
    unique = {}
    for pair in pairs.each():
        key = frozenset((str(pair.first), str(pair.second)))
        unique.setdefault(key, pair)
    return list(unique.values())


def wide_spacing(metal, width, run, search):
    """Edge pairs closer than search (dbu) beside the parts of metal wider
    than width, over a parallel run longer than run.

    Shielding is off because the wide part coincides with its own metal,
    which would otherwise hide every pair of two wide lines."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return wide, []
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None, run + 1, None, False)
    return wide, unique_pairs(pairs)


def check_spacing(layout, cell, rule, layer, width, run, space):
    drawn = flat_region(layout, cell, layer)
    metal = drawn - flat_region(layout, cell, "IND") if layer == "TopMetal2" else drawn
    limit = to_dbu(layout, space)
    search = to_dbu(layout, SEARCH_FACTOR * space)
    wide, pairs = wide_spacing(metal, to_dbu(layout, width), to_dbu(layout, run), search)
    distances = [pair.distance() for pair in pairs]
    result = {"rule": rule, "layer": layer, "limit": space, "shapes": drawn.count(),
              "wide": wide.count(), "search": SEARCH_FACTOR * space,
              "value": min(distances) * layout.dbu if distances else None,
              "violations": sum(1 for distance in distances if distance < limit)}
    if drawn.is_empty():
        result["note"] = "no shapes"
    elif metal.is_empty():
        result["note"] = "all inside IND"
    elif wide.is_empty():
        result["note"] = f"no line wider than {width:g} um"
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path, cell_name=None):
    layout, cell = read_layout(path, cell_name)
    results = [check_latchup(layout, cell)]
    results += [check_spacing(layout, cell, *row) for row in SPACING]
    if results[0]["areas"] == 0 and all(result["shapes"] == 0 for result in results[1:]):
        raise KitRuleError(f"{path}: cell {cell.name} has no N+ Activ outside NWell and no metal, nothing to check")
    return cell.name, results


def holds(result):
    return result["violations"] == 0


def format_line(result):
    figure = "worst" if result["rule"] == "LU.b" else "least"
    value = f"{result['value']:9.3f} um" if result["value"] is not None else f"{'-':>9}   "
    line = (f"{result['rule']:<7} {result['layer']:<17} {figure} {value}  "
            f"limit {result['limit']:7.3f} um  violations {result['violations']:4d}  "
            f"{'pass' if holds(result) else 'FAIL'}")
    if "note" in result:
        line += f"  ({result['note']})"
    elif result["rule"] != "LU.b" and result["value"] is None:
        line += f"  (none below {result['search']:g} um)"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout in GDS format")
    parser.add_argument("--cell", help="cell to check instead of the top cell")
    args = parser.parse_args(argv)
    try:
        name, results = measure(args.gds, args.cell)
    except KitRuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    print(f"# {args.gds} cell {name}")
    for result in results:
        print(format_line(result))
    failed = sorted({result["rule"] for result in results if not holds(result)})
    if failed:
        print(f"# violated: {' '.join(failed)}")
        return 1
    print("# LU.b and wide-line spacing hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_rules.py: latch-up tie distance and wide-line spacing
# ------------------------------------------------------------------------------
"""Measures two SG13G2 layout rules on the flattened top cell of a GDS file:
LU.b (every part of N+ Activ outside NWell within 20 um of a contacted
substrate tie) and the spacing beside wide metal lines (M1.e, M1.f, Mn.e,
Mn.f, TM2.bR). Exits 0 when both rules hold, 1 on a violation and 2 when the
check cannot run.

The parallel run of a wide-line space is the stretch over which the space
stays below the limit, followed across jogs and round corners, and a notch
counts as a space. TopMetal2 inside IND is never a wide line but is
still checked as the neighbour of one outside."""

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


def wide_part(metal, width):
    """Parts of metal wider than width (dbu)."""
    half = width // 2
    return metal.sized(-half).sized(half)


def facing_pairs(metal, wide, search):
    """Edge pairs closer than search (dbu) between metal and the wide lines,
    each cut to the common projection of its two edges.

    Shielding is off because the wide part coincides with its own metal,
    which would otherwise hide every pair of two wide lines."""
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, search, False, db.Region.Projection, None, None, None, False)
    return unique_pairs(pairs)


def forward(edge):
    return edge if edge.dx() > 0 or (edge.dx() == 0 and edge.dy() > 0) else edge.swapped_points()


def stretches(pairs):
    """Lengths (dbu) of the stretches formed by the given edge pairs.

    Gaps that meet at a jog or a corner touch, so each gap is grown
    by one dbu before they are joined. The length of a stretch is the mean
    of what its two sides cover."""
    gaps = [db.Region(pair.polygon(0)) for pair in pairs]
    grown = [gap.sized(1) for gap in gaps]
    parent = list(range(len(pairs)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(pairs)):
        for second in range(first + 1, len(pairs)):
            if grown[first].bbox().overlaps(gaps[second].bbox()) and not (grown[first] & gaps[second]).is_empty():
                parent[root(second)] = root(first)

    groups = {}
    for index, pair in enumerate(pairs):
        groups.setdefault(root(index), []).extend((forward(pair.first), forward(pair.second)))
    lengths = []
    for edges in groups.values():
        covered = db.Edges()
        for edge in edges:
            covered.insert(edge)
        lengths.append(covered.merged().length() / 2)
    return lengths


def least_space(pairs, run):
    """Least space d such that the space stays at or below d over a stretch
    longer than run, or None."""
    for distance in sorted({pair.distance() for pair in pairs}):
        if any(length > run for length in stretches([pair for pair in pairs if pair.distance() <= distance])):
            return distance
    return None


def check_spacing(layout, cell, rule, layer, width, run, space):
    drawn = flat_region(layout, cell, layer)
    # As in the kit deck, only TopMetal2 outside IND can be the wide line,
    # while its neighbour may lie inside.
    outside = drawn - flat_region(layout, cell, "IND") if layer == "TopMetal2" else drawn
    limit = to_dbu(layout, space)
    length = to_dbu(layout, run)
    wide = wide_part(outside, to_dbu(layout, width))
    pairs = facing_pairs(drawn, wide, to_dbu(layout, SEARCH_FACTOR * space))
    least = least_space(pairs, length)
    close = [pair for pair in pairs if pair.distance() < limit]
    result = {"rule": rule, "layer": layer, "limit": space, "shapes": drawn.count(),
              "wide": wide.count(), "search": SEARCH_FACTOR * space,
              "value": least * layout.dbu if least is not None else None,
              "violations": sum(1 for stretch in stretches(close) if stretch > length)}
    if drawn.is_empty():
        result["note"] = "no shapes"
    elif outside.is_empty():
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

#!/usr/bin/env python3
"""Wide-metal spacing, Metal1 to TopMetal2"""
import argparse
import sys

import klayout.db as db

from rule_lub import read

# Layers (sg13g2.lyp) and the kit's wide-line spacing rules: space, line wider
# than, parallel run longer than, all in um (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
RULES = [
    ("Metal1", (8, 0), 0.22, 0.30, 1.0),
    ("Metal1", (8, 0), 0.60, 10.0, 10.0),
] + [
    (name, layer, space, wider, run)
    for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0)))
    for space, wider, run in ((0.24, 0.39, 1.0), (0.60, 10.0, 10.0))
] + [
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

SEARCH_UM = 1.0                # also report near misses up to this far past the rule


def overlap(first, second):
    """Common run of two parallel Manhattan edges, as (low, high) along them."""
    if first.dy() == 0:
        spans = sorted((first.p1.x, first.p2.x)), sorted((second.p1.x, second.p2.x))
    else:
        spans = sorted((first.p1.y, first.p2.y)), sorted((second.p1.y, second.p2.y))
    return max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])


def is_wide(metal, edge, other, low, high, depth):
    """Whether the metal behind an edge, along the common run, is wider than depth."""
    if edge.dy() == 0:
        away = 1 if edge.p1.y >= other.p1.y else -1
        y = edge.p1.y
        box = db.Box(low, y, high, y + away * depth)
    else:
        away = 1 if edge.p1.x >= other.p1.x else -1
        x = edge.p1.x
        box = db.Box(x, low, x + away * depth, high)
    return (db.Region(box) - metal).is_empty()


def check(metal, space, wider, run, dbu):
    """Spacings beside wide lines over a long run: the least one found, and those under the rule."""
    pairs = metal.space_check(int(round((space + SEARCH_UM) / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    least, failing = None, []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if not (first.dx() == 0 or first.dy() == 0) or (first.dx() == 0) != (second.dx() == 0):
            raise SystemExit("error: only Manhattan metal is measured, and an oblique edge was found")
        low, high = overlap(first, second)
        if high - low <= run / dbu:
            continue
        depth = int(round(wider / dbu)) + 1
        if not (is_wide(metal, first, second, low, high, depth) or is_wide(metal, second, first, low, high, depth)):
            continue
        distance = pair.distance() * dbu
        if least is None or distance < least[0]:
            least = (distance, pair.bbox().to_dtype(dbu))
        if distance < space - 1e-9:
            failing.append((distance, pair.bbox().to_dtype(dbu)))
    return least, failing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args()
    layout, top = read(args.gds, args.top)
    print(f"{args.gds}: checking wide-line spacing on {len(RULES)} rules")

    # each rule on its merged layer
    worst, violations = None, 0
    for name, layer, space, wider, run in RULES:
        index = layout.find_layer(*layer)
        metal = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        least, failing = check(metal, space, wider, run, layout.dbu)
        rule = f"{name} {space} um beside lines over {wider} um, run over {run} um"
        if least is None:
            print(f"{rule}: no wide line with a long run within {space + SEARCH_UM:.2f} um of other metal")
            continue
        print(f"{rule}: least {least[0]:.3f} um at {least[1]}")
        for distance, where in failing:
            print(f"  violation: {distance:.3f} um at {where}")
        violations += len(failing)
        margin = least[0] - space
        if worst is None or margin < worst[0]:
            worst = (margin, rule, least[0])

    # the worst margin over all rules
    if worst is None:
        print("wide_metal_margin_um = none")
    else:
        print(f"wide_metal_margin_um = {worst[0]:.3f} ({worst[1]}: {worst[2]:.3f} um)")
    print(f"wide_metal_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

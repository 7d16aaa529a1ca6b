#!/usr/bin/env python3
"""LU.b: N+ outside NWell near a substrate tie"""
import argparse
import math
import sys

import klayout.db as db

# Layers (sg13g2.lyp)
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)

LIMIT_UM = 20.0                # LU.b
RESOLUTION_UM = 0.01
CIRCLE_POINTS = 64


def read(path, top_name=None):
    """The top cell of a GDS; an unreadable file or an empty one is an error."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's message
        raise SystemExit(f"error: cannot read {path}: {error}".strip())
    tops = [cell for cell in layout.top_cells() if top_name in (None, cell.name)]
    if len(tops) != 1:
        raise SystemExit(f"error: {path} has no single top cell{' named ' + top_name if top_name else ''}")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach(ties, radius_dbu):
    """Ties grown by a radius, with a polygon inside the circle so that the reach is never overstated."""
    circle = db.Polygon([db.Point(int(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  int(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    grown = db.Region()
    for tie in ties.each():
        grown.insert(tie.minkowski_sum(circle, False))
    return grown.merged()


def farthest(nplus, ties, dbu):
    """Largest distance from any N+ point to the nearest tie, by bisection on the reach."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low, high = 0.0, (nplus + ties).bbox().to_dtype(dbu).perimeter()
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(path, top_name=None):
    layout, top = read(path, top_name)
    activ, psd, nwell, cont = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL, CONT))

    # N+ outside the wells and the contacted P+ taps in the substrate
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    print(f"{path}: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    distance = farthest(nplus, ties, layout.dbu)
    return distance, nplus, ties, layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args()
    distance, nplus, ties, layout = measure(args.gds, args.top)

    # report the farthest point against LU.b
    print(f"lub_farthest_um = {distance:.2f}")
    if distance > LIMIT_UM:
        outside = nplus - reach(ties, LIMIT_UM / layout.dbu) if not ties.is_empty() else nplus
        where = outside.bbox().to_dtype(layout.dbu)
        print(f"LU.b violated: N+ up to {distance:.2f} um from a substrate tie (limit {LIMIT_UM} um), within {where}")
        return 1
    print(f"LU.b met: every N+ point lies within {LIMIT_UM} um of a substrate tie")
    return 0


if __name__ == "__main__":
    sys.exit(main())

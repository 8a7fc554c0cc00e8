#!/usr/bin/env python3
"""Measure two of the kit's layout rules that its KLayout deck leaves out, on a GDS file."""
import argparse
import math
import os
import re
import sys

import klayout.db as db

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LATCHUP_UM = 20.0

# (layer, width above, run above, space) in um
WIDE_RULES = [("Metal1", 0.30, 1.0, 0.22)] + \
    [("Metal%d" % k, 0.39, 1.0, 0.24) for k in range(2, 6)] + \
    [("Metal%d" % k, 10.0, 10.0, 0.60) for k in range(1, 6)] + \
    [("TopMetal2", 5.0, 50.0, 5.0)]


def layer_numbers(path):
    """Layer name -> (layer, datatype) of the drawing purpose, from the kit's layer properties."""
    text = open(path).read()
    found = {}
    for name, source in re.findall(r"<name>([^<.]+)\.drawing</name>\s*<source>(\d+/\d+)</source>", text):
        layer, datatype = source.split("/")
        found[name] = (int(layer), int(datatype))
    return found


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=256):
    # circumscribed polygon, so that a point just inside the radius is never missed
    r = radius_dbu / math.cos(math.pi / sides)
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / sides)),
                                round(r * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def latchup_distance(layout, cell, numbers):
    """Largest distance (um) from a point of N+ outside NWell to the nearest substrate tie,
    and about where it lies."""
    activ = region(layout, cell, numbers, "Activ")
    psd = region(layout, cell, numbers, "pSD")
    nwell = region(layout, cell, numbers, "NWell")
    cont = region(layout, cell, numbers, "Cont")
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center() * layout.dbu
    dbu = layout.dbu
    lo, hi = 0.0, 0.0
    bbox = nplus.bbox() + ties.bbox()
    hi = math.hypot(bbox.width(), bbox.height()) * dbu + 1.0
    where = None
    while hi - lo > 0.01:
        mid = (lo + hi) / 2
        reach = ties.minkowski_sum(disc(mid / dbu)) if mid > 0 else ties
        left = nplus - reach
        if left.is_empty():
            hi = mid
        else:
            lo, where = mid, left.bbox().center() * dbu
    return hi, where


def wide_line_space(layout, cell, numbers, name, width, run, window):
    """Smallest space (um) beside a line wider than width, over a parallel run above run.
    None when no such pair lies closer than window."""
    metal = region(layout, cell, numbers, name)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(width / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    wide_edges = metal.edges() & wide.edges()
    pairs = wide_edges.separation_check(metal.edges(), int(round(window / dbu)), False,
                                        db.Metrics.Projection, None, int(round(run / dbu)) + 1, None)
    distances = [p.distance() * dbu for p in pairs.each() if p.distance() > 0]
    return min(distances) if distances else None


def measure(path, cell_name=None, lyp=None):
    if not os.path.isfile(path):
        raise OSError("no such file: %s" % path)
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError("no cell %s in %s" % (cell_name, path))
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise ValueError("%s has %d top cells; name one with --cell" % (path, len(tops)))
    lyp = lyp or os.path.join(os.environ["PDK_ROOT"], LYP)
    numbers = layer_numbers(lyp)
    result = {"latchup": latchup_distance(layout, cell, numbers), "wide": []}
    for name, width, run, space in WIDE_RULES:
        found = wide_line_space(layout, cell, numbers, name, width, run, window=2 * space + 1.0)
        result["wide"].append((name, width, run, space, found))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--lyp")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, args.cell, args.lyp)
    except Exception as error:  # any unreadable input is a failed check
        print("layout_rules: %s" % error, file=sys.stderr)
        return 2
    failed = False
    worst, where = result["latchup"]
    ok = worst <= LATCHUP_UM
    failed |= not ok
    at = " at (%.1f, %.1f)" % (where.x, where.y) if where else ""
    print("LU.b  N+ to substrate tie: worst %.2f um%s (at most %.0f)  %s"
          % (worst, at, LATCHUP_UM, "ok" if ok else "FAIL"))
    for name, width, run, space, found in result["wide"]:
        ok = found is None or found >= space
        failed |= not ok
        shown = "none within %.2f um" % (2 * space + 1.0) if found is None else "worst %.3f um" % found
        print("space %-9s beside width > %g um, run > %g um: %s (at least %g)  %s"
              % (name, width, run, shown, space, "ok" if ok else "FAIL"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

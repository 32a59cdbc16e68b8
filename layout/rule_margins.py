#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_margins.py: LU.b and wide-metal spacing margins of a GDS
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# ---- Layers -------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ---- Rules, um --------------------------------------------------------------------
LU_B = 20.0
SAMPLE = 0.05

# group       layers                                    (width above, run above, space)
SPACING = {
    "metal1":    (["Metal1"],                            [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    "metaln":    (["Metal2", "Metal3", "Metal4", "Metal5"], [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "topmetal2": (["TopMetal2"],                         [(5.0, 50.0, 5.0)]),
}
WINDOW = 2.0                                       # searched beyond each spacing


class GdsError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise GdsError("no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise GdsError("cannot read %s: %s" % (path, error))
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GdsError("%s has no cell %s" % (path, cell_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GdsError("%s has %d top cells; name one with --cell" % (path, len(tops)))
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ==============================================================================
# LU.b: every part of an N+ area outside an n-well within 20 um of a tie
# ==============================================================================

def distance_to(point, polygons):
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, edge.euclidian_distance(point))
    return best


def lu_b(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = (activ - psd - nwell - region(layout, cell, GATPOLY)).merged()
    ties = [p for p in (activ & psd - nwell).merged().each()]
    shapes = list(nplus.each())
    if not shapes:
        return 0, None
    if not ties:
        return len(shapes), -LU_B

    # The farthest point of each N+ area is sought on a fine grid and at its
    # corners, because the distance to a set of ties peaks inside an area too.
    step = int(round(SAMPLE / dbu))
    farthest = 0.0
    for polygon in shapes:
        points = [point for point in polygon.each_point_hull()]
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                point = db.Point(x, y)
                if polygon.inside(point):
                    points.append(point)
        for point in points:
            farthest = max(farthest, distance_to(point, ties) * dbu)
    return len(shapes), LU_B - farthest


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

def wide_parts(metal, width, dbu):
    half = int(math.floor(width / 2 / dbu)) + 1
    return metal.sized(-half).sized(half) & metal


def spacing(layout, cell, layers, rules):
    dbu = layout.dbu
    checked = 0
    margin = None
    for name in layers:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        for index, (width, run, space) in enumerate(rules):
            wide = wide_parts(metal, width, dbu)
            if index == 0:
                checked += wide.count()
            if wide.is_empty():
                continue
            window = int(round((space + WINDOW) / dbu))
            pairs = metal.space_check(window, False, db.Metrics.Projection, None, None, None, True)
            found = False
            for pair in pairs.each():
                length = min(pair.first.length(), pair.second.length()) * dbu
                if length <= run:
                    continue
                if not (beside(pair.first, wide) or beside(pair.second, wide)):
                    continue
                found = True
                value = pair.distance() * dbu - space
                margin = value if margin is None else min(margin, value)
            if not found:
                # Nothing faces a wide part within the window: the margin is
                # at least the window.
                margin = WINDOW if margin is None else min(margin, WINDOW)
    return checked, margin


def beside(edge, wide):
    """True where the metal just inside the edge belongs to a wide part."""
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy) or 1.0
    # Hulls run clockwise, so the inside lies to the right of each edge.
    inward = db.Point(middle.x + round(dy / length * 2), middle.y - round(dx / length * 2))
    probe = db.Region(db.Box(inward.x - 1, inward.y - 1, inward.x + 1, inward.y + 1))
    return not probe.interacting(wide).is_empty()


# ==============================================================================
# Report
# ==============================================================================

def check_netlist(path, cell_name):
    """The margins must belong to the cell that the netlist describes."""
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise GdsError("cannot read netlist %s: %s" % (path, error))
    if ".subckt %s " % cell_name.lower() not in text:
        raise GdsError("netlist %s has no subcircuit %s" % (path, cell_name))


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = {"lu_b": lu_b(layout, cell)}
    for group, (layers, rules) in SPACING.items():
        results[group] = spacing(layout, cell, layers, rules)
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing margins")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--netlist", help="netlist that must hold the cell, as a cross-check")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            name, results = measure(path, args.cell)
            if args.netlist:
                check_netlist(args.netlist, name)
        except GdsError as error:
            print("error: %s" % error, file=sys.stderr)
            status = 1
            continue
        print("# %s (%s)" % (name, path))
        for group, (checked, margin) in results.items():
            print("%s_checked = %d" % (group, checked))
            if checked:
                print("%s_margin_um = %.3f" % (group, margin))
            else:
                print("# %s: nothing to check" % group)
    return status


if __name__ == "__main__":
    sys.exit(main())

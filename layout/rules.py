#!/usr/bin/env python3
"""Measure two of the kit's rules on a GDS: the latch-up tie distance (LU.b) and the space beside wide metal."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# name, layer, wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [("metal1_wide", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"metal{level}_wide", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)]
WIDE_RULES += [(f"metal{level}_very_wide", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(1, 6)]
WIDE_RULES += [("topmetal2_wide", "TopMetal2", 5.0, 50.0, 5.0)]


class BadLayout(Exception):
    pass


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise BadLayout(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BadLayout(f"{path}: unreadable ({error})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise BadLayout(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise BadLayout(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def covered(target, sources, distance, dbu):
    """True when every part of target lies within distance (um) of sources."""
    if distance <= 0:
        return (target - sources).is_empty()
    steps = round(distance / dbu)
    disc = db.Polygon.ellipse(db.Box(-steps, -steps, steps, steps), 64)
    return (target - sources.minkowski_sum(disc)).is_empty()


def farthest_distance(target, sources, dbu, search_um, resolution_um=0.01):
    """Largest distance from a point of target to the nearest of sources, by bisection; None past search_um."""
    if target.is_empty():
        return 0.0
    if sources.is_empty() or not covered(target, sources, search_um, dbu):
        return None
    low, high = 0.0, search_um
    if covered(target, sources, 0, dbu):
        return 0.0
    while high - low > resolution_um:
        middle = (low + high) / 2
        if covered(target, sources, middle, dbu):
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, top):
    """Every part of N+ active outside a well lies within 20 um of a substrate tie (pSD active outside a well)."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    return farthest_distance(nplus, ties, layout.dbu, LU_B_UM * 2)


def wide_space(layout, top, layer, wider_um, run_um, space_um):
    """Least space from a part of the layer wider than wider_um to any metal of the layer, over a parallel run
    above run_um. None when no such pair lies closer than twice the rule."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None
    half = round(wider_um / dbu / 2) + 1
    wide = metal.sized(-half, -half, 2).sized(half, half, 2) & metal
    if wide.is_empty():
        return None
    wide_edges = wide.edges() & metal.edges()
    reach = round(2 * space_um / dbu)
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, round(run_um / dbu) + 1)
    least = None
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            on_wide = db.Edges([edge]) & wide_edges
            if on_wide.length() > run_um / dbu:
                distance = pair.distance() * dbu
                least = distance if least is None else min(least, distance)
                break
    return least


def measure(path, cell=None):
    layout, top = load(path, cell)
    results = [("lu_b_farthest_um", lu_b(layout, top), LU_B_UM, "max")]
    for name, layer, wider, run, space in WIDE_RULES:
        results.append((f"{name}_space_um", wide_space(layout, top, layer, wider, run, space), space, "min"))
    return results


def verdict(name, value, limit, kind):
    if value is None:
        if kind == "max":
            return f"{name} = over {2 * limit:g} (limit {limit:g})", False
        return f"{name} = none closer than {2 * limit:g} (limit {limit:g})", True
    good = value <= limit if kind == "max" else value >= limit - 1e-6
    return f"{name} = {value:.3f} (limit {limit:g}{'' if good else ', violated'})", good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    args = parser.parse_args()
    try:
        results = measure(args.gds, args.cell)
    except BadLayout as error:
        sys.exit(f"rules: {error}")
    passed = True
    for result in results:
        line, good = verdict(*result)
        print(line)
        passed &= good
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()

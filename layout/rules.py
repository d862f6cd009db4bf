#!/usr/bin/env python3
# Latch-up and wide-line space rules

import argparse
import os
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "nSD.drawing",
          "nSD.block", "NWell.drawing", "PWell.block", "Metal1.drawing", "Metal2.drawing",
          "Metal3.drawing", "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]

TIE_DISTANCE = 20.0
SAMPLE_STEP = 0.1
EPSILON = 1e-6

# Wide-line rules: name, layer, line wider than, parallel run above, least space.
# Metal1 is judged at any parallel run, which is stricter than the 1 um run of the kit's M1.e.
WIDE_RULES = [("M1.e", "Metal1", 0.3, 0.0, 0.22)]
for level in range(2, 6):
    WIDE_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                   (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


def read_layer_table(pdk_root):
    """Layer name to (layer, datatype) from the kit's KLayout layer properties."""
    path = Path(pdk_root) / LAYER_TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read the kit's layer table {path}: {error.strerror}")
    table = {}
    for name, layer, datatype in re.findall(
            r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        table.setdefault(name, (int(layer), int(datatype)))
    missing = [name for name in LAYERS if name not in table]
    if missing:
        raise InputError(f"layer table {path} lacks {', '.join(missing)}")
    return {name.split(".")[0] + ("_block" if name.endswith(".block") else ""): table[name]
            for name in LAYERS}


def read_layout(path, cell_name=None):
    """Flat polygons by (layer, datatype) of the top cell."""
    if not Path(path).is_file():
        raise InputError(f"no such layout {path}")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise InputError(f"cannot read {path} as GDS: {error}")
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
    else:
        cells = library.top_level()
    if len(cells) != 1:
        names = ", ".join(cell.name for cell in cells) or "none"
        raise InputError(f"{path} needs exactly one top cell (found {names}); name one with --cell")
    top = cells[0]
    shapes = {}
    for polygon in top.get_polygons(apply_repetitions=True, include_paths=True):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top.name, shapes


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def subtract(first, second):
    if not first or not second:
        return list(first)
    return gdstk.boolean(first, second, "not")


def intersect(first, second):
    if not first or not second:
        return []
    return gdstk.boolean(first, second, "and")


# Latch-up (LU.b)

def split_active(shapes, layers):
    """N+ active outside any well, and substrate ties, as the kit's deck derives them."""
    def get(name):
        return shapes.get(layers[name], [])

    active = merge(get("Activ"))
    well = merge(get("NWell") + get("PWell_block"))

    # N+ where nSD is drawn or where neither pSD nor an nSD block covers the active area
    n_plus = merge(intersect(active, merge(get("nSD"))) +
                   subtract(active, merge(get("pSD") + get("nSD_block"))))
    p_plus = subtract(active, n_plus)
    n_outside = subtract(n_plus, well)

    # A tie is P+ outside a well, clear of gates, with a contact on it
    candidates = subtract(subtract(p_plus, well), merge(get("GatPoly")))
    contacts = [polygon.points.mean(axis=0) for polygon in get("Cont")]
    ties = []
    for polygon in candidates:
        if contacts and any(gdstk.inside(contacts, [polygon])):
            ties.append(polygon)
    return n_outside, ties


def sample_points(polygon, step=SAMPLE_STEP):
    """Vertices, points along every edge and an interior grid, all at most step apart.
    The farthest point can lie inside an area, midway between two ties, so the grid is needed
    and the worst distance is good to about step / 2."""
    points = [polygon.points]
    closed = np.vstack([polygon.points, polygon.points[:1]])
    for start, end in zip(closed[:-1], closed[1:]):
        count = max(int(np.ceil(np.hypot(*(end - start)) / step)), 1)
        fractions = np.arange(1, count)[:, None] / count
        points.append(start + fractions * (end - start))
    (x0, y0), (x1, y1) = polygon.bounding_box()
    grid_x = np.arange(x0 + step / 2, x1, step)
    grid_y = np.arange(y0 + step / 2, y1, step)
    if len(grid_x) and len(grid_y):
        grid = np.stack(np.meshgrid(grid_x, grid_y), axis=-1).reshape(-1, 2)
        grid = grid[np.array(gdstk.inside(grid, [polygon]), dtype=bool)]
        points.append(grid)
    return np.vstack(points)


def edges_of(polygons):
    segments = []
    for polygon in polygons:
        points = polygon.points
        segments.append(np.hstack([points, np.roll(points, -1, axis=0)]))
    return np.vstack(segments)


def distance_to(points, ties, edges, chunk=4096):
    """Distance from each point to the nearest tie, zero inside one."""
    result = np.empty(len(points))
    start, vector = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((vector ** 2).sum(axis=1), EPSILON ** 2)
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk]
        offset = block[:, None, :] - start[None, :, :]
        along = np.clip((offset * vector[None]).sum(axis=2) / length[None], 0.0, 1.0)
        nearest = offset - along[:, :, None] * vector[None]
        result[first:first + chunk] = np.sqrt((nearest ** 2).sum(axis=2)).min(axis=1)
    inside = np.array(gdstk.inside(points, ties), dtype=bool)
    result[inside] = 0.0
    return result


def check_ties(shapes, layers, limit=TIE_DISTANCE):
    """Worst distance from N+ outside a well to a substrate tie, and the areas beyond limit."""
    n_outside, ties = split_active(shapes, layers)
    if not n_outside:
        return None, 0
    if not ties:
        return float("inf"), len(n_outside)
    edges = edges_of(ties)
    worst, violations = 0.0, 0
    for polygon in n_outside:
        farthest = distance_to(sample_points(polygon), ties, edges).max()
        worst = max(worst, farthest)
        violations += farthest > limit + EPSILON
    return worst, violations


# Wide-line space

def oriented_edges(polygons):
    """Manhattan edges as (axis, level, low, high, side); side is +1 where the outside lies
    towards higher level. Also the count of edges that are not Manhattan."""
    rows, skewed = [], 0
    for polygon in polygons:
        points = polygon.points
        area = 0.5 * np.sum(points[:, 0] * np.roll(points[:, 1], -1) -
                            np.roll(points[:, 0], -1) * points[:, 1])
        turn = 1.0 if area > 0 else -1.0
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = x1 - x0, y1 - y0
            if abs(dx) < EPSILON and abs(dy) < EPSILON:
                continue
            if abs(dy) < EPSILON:
                # Horizontal: on a counter-clockwise outline, the outside of a rightward edge is below
                side = -np.sign(dx) * turn
                rows.append((0, y0, min(x0, x1), max(x0, x1), side))
            elif abs(dx) < EPSILON:
                side = np.sign(dy) * turn
                rows.append((1, x0, min(y0, y1), max(y0, y1), side))
            else:
                skewed += 1
    return np.array(rows, dtype=float).reshape(-1, 5), skewed


def boundary_part(wide_edges, metal_edges):
    """The pieces of the wide part's edges that lie on the metal's own outline."""
    pieces = []
    for axis, level, low, high, side in wide_edges:
        same = metal_edges[(metal_edges[:, 0] == axis) & (metal_edges[:, 4] == side) &
                           (np.abs(metal_edges[:, 1] - level) < EPSILON)]
        for _, _, other_low, other_high, _ in same:
            start, end = max(low, other_low), min(high, other_high)
            if end - start > EPSILON:
                pieces.append((axis, level, start, end, side))
    return np.array(pieces, dtype=float).reshape(-1, 5)


def check_wide(polygons, width, run, space):
    """Least space beside a line wider than width over a parallel run above run, and the
    number of edge pairs closer than space. Returns (worst, violations, skewed edges).
    A pair is not shielded by metal between its edges, so one fault can count twice."""
    metal = merge(polygons)
    if not metal:
        return None, 0, 0
    core = gdstk.offset(metal, -width / 2, join="miter", precision=1e-4)
    wide = gdstk.offset(core, width / 2, join="miter", precision=1e-4) if core else []
    if not wide:
        return None, 0, 0
    metal_edges, skewed = oriented_edges(metal)
    wide_edges, _ = oriented_edges(wide)
    wide_edges = boundary_part(wide_edges, metal_edges)

    worst, violations = None, 0
    for axis, level, low, high, side in wide_edges:
        facing = metal_edges[(metal_edges[:, 0] == axis) & (metal_edges[:, 4] == -side)]
        gap = (facing[:, 1] - level) * side
        overlap = np.minimum(high, facing[:, 3]) - np.maximum(low, facing[:, 2])
        judged = (gap > EPSILON) & (overlap > run + EPSILON)
        if not judged.any():
            continue
        least = gap[judged].min()
        worst = least if worst is None else min(worst, least)
        violations += int((gap[judged] < space - EPSILON).sum())
    return worst, violations, skewed


def check(path, layers, cell_name=None):
    """Every rule on one layout: a list of (rule, worst, limit, kind, violations)."""
    name, shapes = read_layout(path, cell_name)
    print(f"rules: {path} (top cell {name})", flush=True)

    worst, violations = check_ties(shapes, layers)
    results = [("LU.b", worst, TIE_DISTANCE, "max", violations)]
    for rule, layer, width, run, space in WIDE_RULES:
        worst, violations, skewed = check_wide(shapes.get(layers[layer], []), width, run, space)
        if skewed:
            print(f"rules: note: {rule} skips {skewed} edges of {layer} that are not Manhattan")
        results.append((rule, worst, space, "min", violations))
    return results


def report(results):
    for rule, worst, limit, kind, violations in results:
        bound = "at most" if kind == "max" else "at least"
        figure = "none found" if worst is None else f"{worst:.3f} um"
        status = "FAIL" if violations else "ok"
        print(f"  {rule:7s} worst {figure:>12s}  ({bound} {limit:g} um)  "
              f"violations {violations}  {status}", flush=True)
    return sum(result[4] for result in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line space on drawn GDS")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    parser.add_argument("--cell", help="top cell, where a file has several")
    args = parser.parse_args(argv)

    try:
        layers = read_layer_table(os.environ.get("PDK_ROOT", "/opt/pdk"))
        total = 0
        for path in args.layouts:
            total += report(check(path, layers, args.cell))
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    print(f"rules: {total} violations in {len(args.layouts)} layouts")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

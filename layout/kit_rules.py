#!/usr/bin/env python3
import argparse
import math
import os
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import numpy as np

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# LATCH-UP
TIE_REACH = 20.0  # um, LU.b
TOLERANCE = 1  # dbu, accuracy of the farthest-point search

# WIDE-LINE SPACING
# rule, layer, width it must exceed, run it must exceed, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[
        rule
        for level in range(2, 6)
        for rule in (
            (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
            (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60),
        )
    ],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH = 2.0  # um; wider spaces (or twice the rule's space, if larger) count as no neighbour

LAYERS = [
    "Activ.drawing",
    "pSD.drawing",
    "nSD.block",
    "NWell.drawing",
    "PWell.block",
    "IND.drawing",
    *dict.fromkeys(layer + ".drawing" for _, layer, _, _, _ in WIDE_RULES),
]


class CheckError(Exception):
    pass


# KIT LAYERS
def kit_layers(path, names=LAYERS):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit's layer properties {path}: {error}")
    numbers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        layer, _, datatype = source.split("@")[0].partition("/")
        try:
            numbers[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            raise CheckError(f"unparsed layer source '{source}' for {name} in {path}")
    missing = [name for name in names if name not in numbers]
    if missing:
        raise CheckError(f"layer unknown to {path}: {', '.join(missing)}")
    return {name: numbers[name] for name in names}


# LAYOUT
def read_top(path, top_name):
    if not Path(path).is_file():
        raise CheckError(f"no such layout file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path} has no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def merged(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LATCH-UP TIES
def segment_distances(points, segments):
    start = segments[:, :2]
    step = segments[:, 2:] - start
    length2 = np.maximum((step**2).sum(axis=1), 1e-12)
    along = np.clip(((points[:, None, :] - start) * step).sum(axis=2) / length2, 0.0, 1.0)
    foot = start + along[..., None] * step
    return np.sqrt(((points[:, None, :] - foot) ** 2).sum(axis=2))


def segment_distance(points, segments):
    nearest = np.empty(len(points))
    chunk = max(1, 1_000_000 // len(segments))
    for first in range(0, len(points), chunk):
        nearest[first : first + chunk] = segment_distances(points[first : first + chunk], segments).min(axis=1)
    return nearest


def nearby(polygon, segments):
    # A tie edge farther from the box centre than the centre's nearest tie plus the box
    # diagonal can't be the nearest tie of any point in the box.
    box = polygon.bbox()
    centre = np.array([[box.center().x, box.center().y]], dtype=float)
    distances = segment_distances(centre, segments)[0]
    return segments[distances <= distances.min() + math.hypot(box.width(), box.height()) + TOLERANCE]


def farthest_from_ties(polygon, segments):
    # Cells are the polygon's trapezoids; an off-Manhattan trapezoid is searched over its
    # bounding box, which can only raise the result.
    boxes = np.array(
        [(box.left, box.bottom, box.right, box.top) for box in (t.bbox() for t in polygon.decompose_trapezoids())],
        dtype=float,
    )
    corners = np.concatenate([boxes[:, [0, 1]], boxes[:, [0, 3]], boxes[:, [2, 1]], boxes[:, [2, 3]]])
    worst = segment_distance(corners, segments).max()

    centres = np.column_stack([(boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2])
    halves = np.column_stack([(boxes[:, 2] - boxes[:, 0]) / 2, (boxes[:, 3] - boxes[:, 1]) / 2])

    # Branch and bound: the distance to the ties moves by at most the step taken, so a cell
    # can hold nothing farther than its centre's distance plus its half-diagonal.
    while len(centres):
        distance = segment_distance(centres, segments)
        worst = max(worst, distance.max())
        open_cells = distance + np.hypot(halves[:, 0], halves[:, 1]) > worst + TOLERANCE
        centres, halves = centres[open_cells], halves[open_cells]
        if not len(centres):
            break
        split_x = halves[:, 0] >= halves[:, 1] / 2
        split_y = halves[:, 1] >= halves[:, 0] / 2
        centres, halves = split(centres, halves, split_x, 0)
        split_y = np.concatenate([split_y[~split_x], split_y[split_x], split_y[split_x]])
        centres, halves = split(centres, halves, split_y, 1)
    return worst


def split(centres, halves, chosen, axis):
    kept_centres, kept_halves = centres[~chosen], halves[~chosen]
    parent_centres, parent_halves = centres[chosen], halves[chosen].copy()
    parent_halves[:, axis] /= 2
    low, high = parent_centres.copy(), parent_centres.copy()
    low[:, axis] -= parent_halves[:, axis]
    high[:, axis] += parent_halves[:, axis]
    return (
        np.concatenate([kept_centres, low, high]),
        np.concatenate([kept_halves, parent_halves, parent_halves]),
    )


def latch_up(layout, cell, layers):
    activ = merged(layout, cell, layers["Activ.drawing"])
    psd = merged(layout, cell, layers["pSD.drawing"])
    nsd_block = merged(layout, cell, layers["nSD.block"])
    nwell = merged(layout, cell, layers["NWell.drawing"])
    pwell_block = merged(layout, cell, layers["PWell.block"])

    pwell = db.Region(cell.bbox()) - nwell - pwell_block
    n_active = (activ - (psd + nsd_block)) & pwell
    ties = activ & psd & pwell

    if n_active.is_empty():
        return None, 0
    segments = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()], dtype=float)
    reach = TIE_REACH / layout.dbu

    worst, violations = 0.0, 0
    for polygon in n_active.each():
        farthest = farthest_from_ties(polygon, nearby(polygon, segments)) if len(segments) else math.inf
        worst = max(worst, farthest)
        violations += farthest > reach
    return worst * layout.dbu, violations


# WIDE-LINE SPACING
def boundary_spans(edges):
    spans = {}
    for edge in edges.each():
        if edge.p1.x == edge.p2.x:
            spans.setdefault(("x", edge.p1.x), []).append(sorted((edge.p1.y, edge.p2.y)))
        elif edge.p1.y == edge.p2.y:
            spans.setdefault(("y", edge.p1.y), []).append(sorted((edge.p1.x, edge.p2.x)))
    return spans


def shared_length(edge, spans, wide_edges):
    if edge.p1.x == edge.p2.x:
        key, low, high = ("x", edge.p1.x), *sorted((edge.p1.y, edge.p2.y))
    elif edge.p1.y == edge.p2.y:
        key, low, high = ("y", edge.p1.y), *sorted((edge.p1.x, edge.p2.x))
    else:
        return (db.Edges([edge]) & wide_edges).length()
    return sum(max(0, min(high, end) - max(low, start)) for start, end in spans.get(key, []))


def wide_spacing(layout, metal, excluded, width, run, space):
    half = round(width / layout.dbu / 2)
    wide = (metal - excluded).sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    wide_edges = wide.edges()
    spans = boundary_spans(wide_edges)
    least_run = round(run / layout.dbu) + 1
    limit = round(space / layout.dbu)
    search = round(max(SEARCH, 2 * space) / layout.dbu)

    # Space and notch in one pass; a pair counts when either side runs along a wide part
    # for longer than the rule's run.
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, least_run, None)
    found = [
        pair.distance()
        for pair in pairs.each()
        if any(shared_length(edge, spans, wide_edges) >= least_run for edge in (pair.first, pair.second))
    ]
    if not found:
        return None, 0
    return min(found) * layout.dbu, sum(distance < limit for distance in found)


# REPORT
def figure(value):
    if value is None:
        return "none"
    return "inf" if math.isinf(value) else f"{value:.3f}"


def measure(gds, top_name, layer_file):
    layers = kit_layers(layer_file)
    layout, cell = read_top(gds, top_name)

    results = []
    worst, violations = latch_up(layout, cell, layers)
    results.append(("LU.b", worst, TIE_REACH, violations))

    inductor = merged(layout, cell, layers["IND.drawing"])
    for rule, layer, width, run, space in WIDE_RULES:
        metal = merged(layout, cell, layers[layer + ".drawing"])
        excluded = inductor if layer == "TopMetal2" else db.Region()
        worst, violations = wide_spacing(layout, metal, excluded, width, run, space)
        results.append((rule, worst, space, violations))
    return cell.name, results


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of IHP SG13G2 measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check when the file has several top cells")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    arguments = parser.parse_args()

    try:
        if not arguments.pdk_root:
            raise CheckError("PDK_ROOT is not set and --pdk-root is not given")
        layer_file = Path(arguments.pdk_root) / arguments.kit / LAYER_PROPERTIES
        top, results = measure(arguments.gds, arguments.top, layer_file)
    except CheckError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    print(f"top {top}")
    for rule, worst, limit, violations in results:
        print(f"{rule} worst={figure(worst)} limit={limit:.3f} violations={violations}")
    failed = [rule for rule, _, _, violations in results if violations]
    print("FAIL " + " ".join(failed) if failed else "PASS")
    return 1 if failed else 0


# A crash exits 2 like any other check that could not run, never 1, which means violations.
if __name__ == "__main__":
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)

#!/usr/bin/env python3
import argparse
import os
import sys
import traceback
from collections import defaultdict, deque
from pathlib import Path

import klayout.db as db

from kit_rules import KIT, LAYER_PROPERTIES, CheckError, kit_layers, read_top

# CONDUCTORS AND CUTS
# Each cut joins the conductor below it to the one above. Activ is split by GatPoly into sources and drains.
CONDUCTORS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "MIM"]
CUTS = {
    "Cont": (("Activ", "GatPoly"), "Metal1"),
    "Via1": (("Metal1",), "Metal2"),
    "Via2": (("Metal2",), "Metal3"),
    "Via3": (("Metal3",), "Metal4"),
    "Via4": (("Metal4",), "Metal5"),
    "TopVia1": (("Metal5",), "TopMetal1"),
    "TopVia2": (("TopMetal1",), "TopMetal2"),
    "Vmim": (("MIM",), "TopMetal1"),
}

# CUT RESISTANCE
# ohm a cut, typical and high, from the kit's Magic extraction values. Vmim has none there, and a plate has
# hundreds of them, so it is counted but left out of the sums.
CUT_OHMS = {
    "Cont": (17.0, 22.0),
    "Via1": (9.0, 20.0),
    "Via2": (9.0, 20.0),
    "Via3": (9.0, 20.0),
    "Via4": (9.0, 20.0),
    "TopVia1": (2.2, 4.0),
    "TopVia2": (1.1, 2.2),
}
SWITCH_LEVELS = ["Cont", "Via1", "Via2", "Via3", "Via4"]  # between a bank plate and its switch channel

GRID = 5.0  # um, bucket size of the shape lookup
LAYERS = [f"{name}.drawing" for name in [*CONDUCTORS, *CUTS]]


# SHAPE LOOKUP
class Shapes:
    def __init__(self, polygons, dbu):
        self.polygons = polygons
        self.buckets = defaultdict(list)
        size = int(round(GRID / dbu))
        self.size = size
        for index, polygon in enumerate(polygons):
            box = polygon.bbox()
            for column in range(box.left // size, box.right // size + 1):
                for row in range(box.bottom // size, box.top // size + 1):
                    self.buckets[column, row].append(index)

    def at(self, point):
        for index in self.buckets.get((point.x // self.size, point.y // self.size), ()):
            if self.polygons[index].inside(point):
                return index
        return None

    def within(self, polygon):
        box = polygon.bbox()
        found = set()
        for column in range(box.left // self.size, box.right // self.size + 1):
            for row in range(box.bottom // self.size, box.top // self.size + 1):
                found.update(self.buckets.get((column, row), ()))
        return [index for index in sorted(found) if polygon.inside(self.polygons[index].bbox().center())]


def load(layout, cell, layers):
    def region(name):
        index = layout.find_layer(*layers[name + ".drawing"])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    gates = region("GatPoly").merged()
    conductors = {}
    for name in CONDUCTORS:
        shapes = region(name).merged()
        if name == "Activ":
            shapes = shapes - gates
        conductors[name] = Shapes(list(shapes.each()), layout.dbu)
    # merged, because the generators and the script can draw the same cut twice
    cuts = {name: Shapes(list(region(name).merged().each()), layout.dbu) for name in CUTS}
    channels = (region("Activ").merged() & gates).merged()
    return conductors, cuts, channels


# BRANCH WALK
# Breadth first from a plate through the conductors of its net, stopping at TopMetal2 (the tank straps) and at
# sources and drains. Each node is (layer, index); each edge is a bundle of parallel cuts.
def walk(conductors, cuts, start):
    edges = defaultdict(lambda: defaultdict(int))
    crossed = set()
    seen = {start}
    queue = deque([start])
    while queue:
        layer, index = queue.popleft()
        if layer in ("TopMetal2", "Activ", "GatPoly") and (layer, index) != start:
            continue
        polygon = conductors[layer].polygons[index]
        for cut_name, (lowers, upper) in CUTS.items():
            if layer == upper:
                others = lowers
            elif layer in lowers:
                others = (upper,)
            else:
                continue
            for cut in cuts[cut_name].within(polygon):
                if (cut_name, cut) in crossed:
                    continue
                crossed.add((cut_name, cut))
                centre = cuts[cut_name].polygons[cut].bbox().center()
                for other in others:
                    found = conductors[other].at(centre)
                    if found is None:
                        continue
                    node = (other, found)
                    edges[(layer, index)][node, cut_name] += 1
                    edges[node][(layer, index), cut_name] += 1
                    if node not in seen:
                        seen.add(node)
                        queue.append(node)
    return edges


def prune(edges, terminals):
    """Drops dead ends, so that only cuts on a path between terminals are counted."""
    neighbours = {node: {other for other, _ in links} for node, links in edges.items()}
    changed = True
    while changed:
        changed = False
        for node in list(neighbours):
            if node not in terminals and len(neighbours[node]) <= 1:
                for other in neighbours.pop(node):
                    neighbours[other].discard(node)
                changed = True
    counts = defaultdict(int)
    for node in neighbours:
        for (other, cut_name), number in edges[node].items():
            if other in neighbours:
                counts[cut_name] += number
    # every bundle was seen from both ends
    return {name: number // 2 for name, number in counts.items()}


def side_ohms(counts, corner):
    return sum(CUT_OHMS[name][corner] / number for name, number in counts.items() if name in CUT_OHMS)


# CAPACITOR BRANCHES
def plates(conductors, capacitor):
    """The TopMetal1 top plate and the Metal5 bottom plate of one MIM."""
    centre = capacitor.bbox().center()
    top = conductors["TopMetal1"].at(centre)
    bottom = conductors["Metal5"].at(centre)
    if top is None or bottom is None:
        raise CheckError(f"the MIM at {centre} lacks a TopMetal1 or Metal5 plate")
    return ("TopMetal1", top), ("Metal5", bottom)


def straps(edges):
    return {node for node in edges if node[0] == "TopMetal2"}


def sources_and_drains(edges):
    return {node for node in edges if node[0] == "Activ"}


def switch_terminals(conductors, channels, left, right):
    """Sources and drains of the left walk that share a channel with one of the right walk."""
    terminals = set()
    for channel in channels.each():
        touching_left = [node for node in left if conductors["Activ"].polygons[node[1]].touches(channel)]
        touching_right = [node for node in right if conductors["Activ"].polygons[node[1]].touches(channel)]
        if touching_left and touching_right:
            terminals.update(touching_left)
    return terminals


def branches(conductors, cuts, channels, dbu):
    capacitors = conductors["MIM"].polygons
    sides = []
    for capacitor in capacitors:
        top, bottom = plates(conductors, capacitor)
        top_edges = walk(conductors, cuts, top)
        bottom_edges = walk(conductors, cuts, bottom)
        sides.append((capacitor, top, bottom, top_edges, bottom_edges))

    found = []
    used = set()
    # FIXED: both plates reach a tank strap
    for number, (capacitor, top, bottom, top_edges, bottom_edges) in enumerate(sides):
        if straps(top_edges) and straps(bottom_edges):
            counts_top = prune(top_edges, {top, *straps(top_edges)})
            counts_bottom = prune(bottom_edges, {bottom, *straps(bottom_edges)})
            found.append(("fixed", capacitor, [counts_top, counts_bottom]))
            used.add(number)

    # BANK UNITS: two MIMs whose bottom plates meet at a switch channel
    for first, (cap_a, top_a, bottom_a, top_edges_a, bottom_edges_a) in enumerate(sides):
        for second in range(first + 1, len(sides)):
            if first in used or second in used:
                continue
            cap_b, top_b, bottom_b, top_edges_b, bottom_edges_b = sides[second]
            if not (straps(top_edges_a) and straps(top_edges_b)):
                continue
            left = sources_and_drains(bottom_edges_a)
            right = sources_and_drains(bottom_edges_b)
            ends_a = switch_terminals(conductors, channels, left, right)
            ends_b = switch_terminals(conductors, channels, right, left)
            if not ends_a or not ends_b:
                continue
            counts = [
                prune(top_edges_a, {top_a, *straps(top_edges_a)}),
                prune(bottom_edges_a, {bottom_a, *ends_a}),
                prune(bottom_edges_b, {bottom_b, *ends_b}),
                prune(top_edges_b, {top_b, *straps(top_edges_b)}),
            ]
            found.append(("unit", cap_a.bbox() + cap_b.bbox(), counts))
            used.update((first, second))

    # names from the top down, then left to right
    found.sort(key=lambda item: (-item[1].bbox().center().y, item[1].bbox().center().x))
    named = []
    numbers = defaultdict(int)
    for kind, shape, counts in found:
        numbers[kind] += 1
        named.append((f"{kind}{numbers[kind]}", counts))
    return named, len(capacitors) - len(used)


# MIRROR SYMMETRY
def mirror_xor(layout, cell, layers):
    box = cell.bbox()
    axis = box.left + box.right  # x -> axis - x mirrors about the box's vertical centre line
    mirror = db.Trans(db.Trans.M90, axis, 0)
    areas = {}
    for name, number in layers.items():
        index = layout.find_layer(*number)
        if index is None:
            areas[name] = 0.0
            continue
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        areas[name] = (shapes ^ shapes.transformed(mirror)).area() * layout.dbu**2
    return areas


# REPORT
def measure(gds, top_name, layer_file):
    layers = kit_layers(layer_file, LAYERS)
    layout, cell = read_top(gds, top_name)
    conductors, cuts, channels = load(layout, cell, layers)
    named, others = branches(conductors, cuts, channels, layout.dbu)
    box = cell.bbox().to_dtype(layout.dbu)

    lines = [
        ("width_um", box.width()),
        ("height_um", box.height()),
        ("area_um2", box.width() * box.height()),
    ]
    for name, sides in named:
        total = defaultdict(int)
        for counts in sides:
            for cut_name, number in counts.items():
                total[cut_name] += number
        for cut_name in CUTS:
            if total[cut_name]:
                lines.append((f"branch_{name}_{cut_name}_cuts", total[cut_name]))
        for corner, label in enumerate(("typ", "high")):
            lines.append((f"branch_{name}_{label}_ohm", sum(side_ohms(counts, corner) for counts in sides)))
            if name.startswith("unit"):
                switch = [{key: value for key, value in counts.items() if key in SWITCH_LEVELS} for counts in sides]
                lines.append((f"branch_{name}_switch_{label}_ohm", sum(side_ohms(counts, corner) for counts in switch)))
    lines.append(("other_capacitors", others))
    xor = mirror_xor(layout, cell, {name.split(".")[0]: layers[name] for name in LAYERS})
    lines.extend((f"xor_{name}_um2", area) for name, area in xor.items())
    return cell.name, named, lines


def number_text(value):
    return str(value) if isinstance(value, int) else f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(
        description="Cut counts and cut resistance of the capacitor branches, and mirror XOR, of the drawn core"
    )
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure when the file has several top cells")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--out", help="also write the figures to this file")
    arguments = parser.parse_args()

    try:
        if not arguments.pdk_root:
            raise CheckError("PDK_ROOT is not set and --pdk-root is not given")
        layer_file = Path(arguments.pdk_root) / arguments.kit / LAYER_PROPERTIES
        top, named, lines = measure(arguments.gds, arguments.top, layer_file)
    except CheckError as error:
        print(f"core_figures: error: {error}", file=sys.stderr)
        return 2
    if not named:
        print(f"core_figures: error: no capacitor branch found in {top}", file=sys.stderr)
        return 2

    text = "".join(f"{name} = {number_text(value)}\n" for name, value in lines)
    print(f"top {top}")
    print(text, end="")
    if arguments.out:
        Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)

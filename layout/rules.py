#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LU_B_REACH = 20.0
CIRCLE_POINTS = 256

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# figure, rule, layers, width over, run over, space (um)
SPACING = [
    ("metal1_wide_space", "M1.e", METALS[:1], 0.30, 1.0, 0.22),
    ("metal1_10um_space", "M1.f", METALS[:1], 10.0, 10.0, 0.60),
    ("metal2_5_wide_space", "Mn.e", METALS[1:], 0.39, 1.0, 0.24),
    ("metal2_5_10um_space", "Mn.f", METALS[1:], 10.0, 10.0, 0.60),
    ("topmetal2_wide_space", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block", "NWell.drawing",
               "PWell.block", "IND.drawing"] + [f"{metal}.drawing" for metal in METALS + ["TopMetal2"]]


class Unmeasurable(Exception):
    pass


def layer_map(kit):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Unmeasurable(f"cannot read the kit's layer map {path}: {error}")
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.split("@")[0].strip()
    layers = {}
    for name in LAYER_NAMES:
        try:
            layer, datatype = (int(part) for part in sources[name].split("/"))
        except (KeyError, ValueError):
            raise Unmeasurable(f"the layer map {path} gives no layer/datatype for {name}")
        layers[name.removesuffix(".drawing")] = (layer, datatype)
    return layers


def load(path, top_name):
    if not os.path.isfile(path):
        raise Unmeasurable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unmeasurable(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise Unmeasurable(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise Unmeasurable(f"{path} has several top cells ({names}), name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise Unmeasurable(f"cell {top.name} in {path} is empty")
    return layout, top


def shapes(layout, top, layers):
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise Unmeasurable(f"cell {top.name} has nothing on the layers checked here")
    return regions


def to_dbu(value, dbu):
    return int(round(value / dbu))


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def uncovered(target, ties, radius):
    # the circle's points lie on the radius, so the reach never exceeds it
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
              for step in range(CIRCLE_POINTS)]
    near = ties.interacting(target.sized(radius))
    return target - near.minkowski_sum(db.Polygon(points)).merged()


def lu_b(regions, dbu, figures, notes):
    # n+ and substrate ties outside the wells
    activ, psd = regions["Activ"], regions["pSD"]
    n_implant = regions["nSD"] + (activ - (psd + regions["nSD.block"]))
    n_plus = activ & n_implant
    p_plus = (activ & psd) - n_plus
    outside_wells = regions["NWell"] + regions["PWell.block"]
    n_plus = (n_plus - outside_wells).merged()
    ties = (p_plus - outside_wells).merged()

    if n_plus.is_empty():
        figures.append(("lu_b_violations", "0"))
        notes.append("LU.b: no N+ outside an n-well, so no worst distance")
        return

    far = uncovered(n_plus, ties, to_dbu(LU_B_REACH, dbu)).merged()
    figures.append(("lu_b_violations", str(far.count())))
    for piece in far.each():
        notes.append(f"LU.b: N+ at {place(piece.bbox(), dbu)} is more than {LU_B_REACH:g} um from a substrate tie")
    if ties.is_empty():
        notes.append("LU.b: no substrate tie in the layout, so no worst distance")
        return

    # worst distance to one database unit
    extent = (n_plus + ties).bbox()
    low, high = 0, int(1.01 * math.hypot(extent.width(), extent.height())) + 1
    left = n_plus
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(left, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    figures.append(("lu_b_worst_um", f"{high * dbu:.2f}"))


def wide_space(regions, dbu, figure, rule, layers, width, run, space, figures, notes):
    half = to_dbu(width, dbu) / 2
    if half != int(half):
        raise Unmeasurable(f"{rule}: {width} um is an odd number of database units ({dbu} um)")
    count = 0
    for layer in layers:
        # sides of the wide parts against every metal edge
        metal = regions[layer]
        wide = metal.sized(-int(half)).sized(int(half)) & metal
        sides = wide.edges() & metal.edges()
        if layer == "TopMetal2":
            sides -= sides.inside_part(regions["IND"])
        pairs = sides.separation_check(metal.edges(), to_dbu(space, dbu), False, db.Metrics.Projection,
                                       None, to_dbu(run, dbu) + 1, None)
        # one marker for each merged place
        markers = db.Region()
        for pair in pairs.each():
            markers.insert(pair.polygon(0))
        for marker in markers.merged().each():
            box = marker.bbox()
            found = [pair for pair in pairs.each() if pair.bbox().inside(box)]
            gap = min(pair.distance() for pair in found) * dbu
            length = max(pair.first.length() for pair in found) * dbu
            notes.append(f"{rule}: {layer} space {gap:.3f} um over a run of {length:.3f} um beside a line "
                         f"wider than {width:g} um, at {place(box, dbu)}")
            count += 1
    figures.append((f"{figure}_violations", str(count)))


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top")
    # $PDK can name another kit on a shared machine, so the kit is an option of its own
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args()

    try:
        layers = layer_map(arguments.kit)
        layout, top = load(arguments.gds, arguments.top)
        regions = shapes(layout, top, layers)
        figures, notes = [], []
        lu_b(regions, layout.dbu, figures, notes)
        for entry in SPACING:
            wide_space(regions, layout.dbu, *entry, figures, notes)
    except Unmeasurable as error:
        sys.exit(f"rules.py: {error}")

    for name, value in figures:
        print(f"{name} = {value}")
    for note in notes:
        print(note)


if __name__ == "__main__":
    main()

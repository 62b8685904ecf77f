#!/usr/bin/env python3
"""LU.b and wide-metal spacing of IHP SG13G2, measured on a GDS."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

LAYER_NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LATCHUP_DISTANCE = 20.0

# layer, width above which the line is wide, parallel run above which the rule applies, space
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for metal in ["Metal2", "Metal3", "Metal4", "Metal5"]:
    WIDE_RULES += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def kit_layers(properties_file):
    if not os.path.isfile(properties_file):
        raise CheckError(f"no layer properties file {properties_file}")
    text = open(properties_file).read()
    found = dict(re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)", text))
    layers = {}
    for name in LAYER_NAMES:
        if name not in found:
            raise CheckError(f"{name}.drawing is not in {properties_file}")
        layer, datatype = found[name].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def load(gds, cell_name):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise CheckError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CheckError(f"{gds} can't be read: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{gds} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def check_netlist(path, cell_name):
    """The cell must be a subcircuit of the netlist being judged, so the figures are that circuit's."""
    if not os.path.isfile(path):
        raise CheckError(f"no netlist at {path}")
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", open(path, errors="replace").read())
    if cell_name.lower() not in (name.lower() for name in names):
        raise CheckError(f"{path} has no subcircuit {cell_name}")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius, points=64):
    # inscribed polygon, so reach is never overstated
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup_violations(shapes, dbu):
    outside_well = shapes["Activ"] - shapes["NWell"]
    n_plus = outside_well - shapes["pSD"]
    ties = (outside_well & shapes["pSD"]).interacting(shapes["Cont"])
    if n_plus.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_plus
    reach = ties.minkowski_sum(circle(round(LATCHUP_DISTANCE / dbu)))
    return n_plus - reach


def wide_metal_violations(shapes, dbu):
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = shapes[name]
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide_edges = metal.sized(-half).sized(half).edges()
        if wide_edges.is_empty():
            continue

        # KLayout's separation check lets a polygon shield its own copy on the other layer, so
        # every close pair is taken from the space check and kept when one edge lies on a wide part
        pairs = metal.space_check(round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            if not (db.Edges([pair.first]) & wide_edges).is_empty() or \
                    not (db.Edges([pair.second]) & wide_edges).is_empty():
                found.append((name, width, space, pair))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="a netlist that must hold the checked cell as a subcircuit")
    parser.add_argument("--properties", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    parser.add_argument("-v", "--verbose", action="store_true")
    args = parser.parse_args()

    try:
        layers = kit_layers(args.properties)
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        shapes = {name: region(layout, cell, layer) for name, layer in layers.items()}
        if all(part.is_empty() for part in shapes.values()):
            raise CheckError(f"{args.gds} has no shapes on the checked layers")
    # exit 0 whenever both figures were measured, so a bench judges them instead of seeing a crash
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    far = latchup_violations(shapes, dbu)
    wide = wide_metal_violations(shapes, dbu)

    if args.verbose:
        for polygon in far.each():
            print(f"LU.b: N+ beyond {LATCHUP_DISTANCE} um of a tie at {polygon.bbox().to_dtype(dbu)}")
        for name, width, space, pair in wide:
            print(f"{name}: under {space} um beside a line wider than {width} um at {pair.bbox().to_dtype(dbu)}")

    print(f"lu_b_violations = {far.count()}")
    print(f"wide_metal_violations = {len(wide)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

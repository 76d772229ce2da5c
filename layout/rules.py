#!/usr/bin/env python3
"""Own checks of two SG13G2 layout rules on a GDS: LU.b and the wide-metal spacing."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_NAMES = (
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing",
    "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
    "TopMetal2.drawing",
)

TIE_REACH_UM = 20.0

# layer, width above which a line is wide, spacing, parallel run above which it applies
WIDE_RULES = (
    ("Metal1.drawing", 0.3, 0.22, 1.0),
    ("Metal2.drawing", 0.39, 0.24, 1.0),
    ("Metal3.drawing", 0.39, 0.24, 1.0),
    ("Metal4.drawing", 0.39, 0.24, 1.0),
    ("Metal5.drawing", 0.39, 0.24, 1.0),
    ("Metal1.drawing", 10.0, 0.6, 10.0),
    ("Metal2.drawing", 10.0, 0.6, 10.0),
    ("Metal3.drawing", 10.0, 0.6, 10.0),
    ("Metal4.drawing", 10.0, 0.6, 10.0),
    ("Metal5.drawing", 10.0, 0.6, 10.0),
    ("TopMetal2.drawing", 5.0, 5.0, 50.0),
)


class RuleError(Exception):
    pass


def kit_layers(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")
    found = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        if name in LAYER_NAMES and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"{path} lacks {', '.join(missing)}")
    return found


def read_gds(path):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.layers = layers
        self.dbu = layout.dbu

    def region(self, name):
        layer, datatype = self.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        found = db.Region(self.top.begin_shapes_rec(index))
        found.merge()
        return found

    def units(self, microns):
        return int(round(microns / self.dbu))


def circle(radius):
    # Circumscribed polygon, so that every point within the radius is covered.
    count = 128
    outer = radius / math.cos(math.pi / count)
    points = [db.Point(int(round(outer * math.cos(2 * math.pi * (k + 0.5) / count))),
                       int(round(outer * math.sin(2 * math.pi * (k + 0.5) / count))))
              for k in range(count)]
    return db.Polygon(points)


def lub_far_um2(shapes):
    activ = shapes.region("Activ.drawing")
    psd = shapes.region("pSD.drawing")
    substrate = shapes.region("NWell.drawing") + shapes.region("PWell.block")
    n_plus = activ - psd - shapes.region("nSD.block") - substrate
    ties = ((activ & psd) - substrate).interacting(shapes.region("Cont.drawing"))
    reach = ties.minkowski_sum(circle(shapes.units(TIE_REACH_UM)))
    far = n_plus - reach
    return far.area() * shapes.dbu ** 2


def wide_space_errors(shapes):
    errors = 0
    for name, width, space, run in WIDE_RULES:
        metal = shapes.region(name)
        if metal.is_empty():
            continue
        half = shapes.units(width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Unshielded, because a wide line's own edge otherwise hides a wide neighbour.
        pairs = metal.separation_check(wide, shapes.units(space), False, db.Region.Projection,
                                       None, shapes.units(run) + 1, None, False)
        errors += pairs.count()
    return errors


def netlist_cells(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}")
    return {line.split()[1] for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def check(path, pdk_root=None, netlist=None):
    layers = kit_layers(pdk_root)
    layout, top = read_gds(path)
    # the netlist extracted from this layout must hold its top cell
    if netlist is not None and top.name not in netlist_cells(netlist):
        raise RuleError(f"{netlist} holds no subcircuit {top.name}, so it was not extracted from {path}")
    shapes = Shapes(layout, top, layers)
    return {"lub_far_um2": lub_far_um2(shapes), "wide_space_errors": wide_space_errors(shapes)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--netlist", default=None, help="netlist extracted from the same layout")
    args = parser.parse_args(argv)
    try:
        figures = check(args.gds, args.pdk_root, args.netlist)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    print(f"lub_far_um2 = {figures['lub_far_um2']:.3f}")
    print(f"wide_space_errors = {figures['wide_space_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

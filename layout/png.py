#!/usr/bin/env python3
"""Renders a GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn as outlines only, so that the devices and wiring stay visible
HIDDEN = {"PWell.block", "Substrate.drawing", "EdgeSeal.boundary", "prBoundary.boundary"}


def render(gds, png, width, height):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"png.py: no such file: {gds}")
    if not os.path.isfile(properties):
        raise SystemExit(f"png.py: no layer properties at {properties}")
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(properties)

    # device pin names of the generator cells only clutter a picture this small
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.name.split(" ")[0] in HIDDEN:
            node.visible = False
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)
    if not os.path.isfile(args.png):
        print(f"png.py: {args.png} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

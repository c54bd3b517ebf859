"""Picture of the drawn core cells for the datasheet, from the built GDS."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")

# what the picture shows: diffusion, poly, emitters, the routing metals and the MIM caps
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (33, 0), (128, 0), (36, 0), (126, 0)}


def combine(paths, gap=6.0):
    """Place the cells side by side in one layout, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.center().y)))
        x += box.width() + gap
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args()
    for path in args.gds:
        if not os.path.isfile(path):
            sys.exit(f"missing layout {path}: run make layout first")

    layout, top = combine(args.gds)
    scratch = args.output + ".gds"
    layout.write(scratch)
    view = lay.LayoutView()
    view.load_layout(scratch, True)
    os.remove(scratch)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.output, args.width, args.height)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

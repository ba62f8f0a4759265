#!/usr/bin/env python3
"""Render a GDS cell to a PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

# drawing layers shown, as GDS layer/datatype
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 44): "licon",
    (67, 20): "li", (67, 44): "mcon", (68, 20): "met1", (68, 44): "via1", (69, 20): "met2",
    (69, 44): "via2", (70, 20): "met3", (70, 44): "via3", (71, 20): "met4", (89, 44): "capm",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--lyp", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    if not os.path.exists(args.gds):
        print(f"plot_layout.py: {args.gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        print(f"plot_layout.py: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # kit colours and patterns, then hide the layers that only clutter a small picture
    if os.path.exists(args.lyp):
        view.load_layer_props(args.lyp)
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(entry, props)
        entry.next()

    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {cell.name} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

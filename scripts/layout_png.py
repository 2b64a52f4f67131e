"""Render a drawn block's GDS to a small PNG for the datasheet, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {"areaid.sc", "prBoundary"}   # markers that would hide the devices


def render(gds, png, width):
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(png, width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"no layout {args.gds}", file=sys.stderr)
        return 1
    box = render(args.gds, args.png, args.width)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

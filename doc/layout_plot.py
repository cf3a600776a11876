#!/usr/bin/env python3
# Layout pictures for the datasheet
#
# Writes doc/plots/layout_CELL.png from build/layout/CELL.gds with the kit's layer colours.
# Run by make layout-plots; the pictures are committed, the GDS is not.

import argparse
import os
import sys

import klayout.lay as lay


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        print(f"error: no layer properties at {properties}")
        return 1

    # draw each cell flat, scaled to the width asked for
    for path in args.gds:
        if not os.path.exists(path):
            print(f"error: no layout {path}")
            return 1
        cell = os.path.splitext(os.path.basename(path))[0]
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(path, True)
        view.load_layer_props(properties)
        view.max_hier()
        box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
        view.zoom_box(box)
        height = max(1, int(args.width * box.height() / box.width()))
        target = os.path.join(args.output, f"layout_{cell}.png")
        view.save_image(target, args.width, height)
        print(f"layout picture {target}: {args.width} x {height} pixels, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

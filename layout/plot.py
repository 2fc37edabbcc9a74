#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py  small PNG of a drawn cell for the docs
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv):
    if len(argv) != 4:
        print("usage: plot.py CELL.gds CELL.png WIDTH", file=sys.stderr)
        return 2
    if not os.path.isfile(argv[1]):
        print(f"plot.py: {argv[1]} is missing", file=sys.stderr)
        return 1
    plot(argv[1], argv[2], int(argv[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

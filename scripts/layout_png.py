#!/usr/bin/env python3
"""Layout plots for the datasheet"""

import os
import sys

import klayout.lay as klay


def render(gds, lyp, png, width=640, height=480):
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv):
    if len(argv) < 2:
        print("usage: layout_png.py OUT_FOLDER CELL.gds ...", file=sys.stderr)
        return 2
    folder, sources = argv[0], argv[1:]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        print(f"error: no layer properties at {lyp}", file=sys.stderr)
        return 2

    # Draw each cell at its own zoom
    os.makedirs(folder, exist_ok=True)
    for gds in sources:
        if not os.path.isfile(gds):
            print(f"error: no GDS at {gds}", file=sys.stderr)
            return 2
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(folder, f"layout_{name}.png")
        print(f"drawing {gds} to {png}")
        render(gds, lyp, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Layout plots for the datasheet"""

import os
import sys
import tempfile

import klayout.db as kdb
import klayout.lay as klay

WIDTH = 1200


def lying(gds, folder):
    """A copy of a tall cell turned by 90 degrees, so that it fills a wide plot"""
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.top_cells()[0]
    box = cell.dbbox()
    if box.height() <= 2 * box.width():
        return gds, box.width() / box.height()
    turned = layout.create_cell(f"{cell.name}_turned")
    turned.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DTrans.R90, kdb.DVector(0, 0))))
    path = os.path.join(folder, os.path.basename(gds))
    options = kdb.SaveLayoutOptions()
    options.add_cell(turned.cell_index())
    layout.write(path, options)
    return path, box.height() / box.width()


def render(gds, lyp, png):
    with tempfile.TemporaryDirectory() as folder:
        source, aspect = lying(gds, folder)
        height = max(240, min(900, int(WIDTH / aspect) + 60))
        view = klay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.load_layout(source, True)
        view.load_layer_props(lyp)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, WIDTH, height)


def main(argv):
    if len(argv) < 2:
        print("usage: layout_png.py OUT_FOLDER CELL.gds ...", file=sys.stderr)
        return 2
    folder, sources = argv[0], argv[1:]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        print(f"error: no layer properties at {lyp}", file=sys.stderr)
        return 2

    # Draw each cell at its own zoom, a tall one turned on its side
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

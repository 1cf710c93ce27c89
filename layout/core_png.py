"""Draws the core's GDS to a PNG with the kit's layer colours.

Usage: $PYTHON_EXE layout/core_png.py build/layout/core.gds doc/core_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 640


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"no GDS at {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# render_png.py   picture of a built GDS in the kit's colours
# ----------------------------------------------------------------------------
"""Writes the datasheet's picture of the drawn core. The layer colours are
the kit's KLayout layer properties."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 440


def main(argv):
    if len(argv) != 3:
        print("usage: render_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"render_png: {gds} not found", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"render_png: {properties} not found", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

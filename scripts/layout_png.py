"""Render a GDS layout to a PNG with the PDK's KLayout layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400   # pixels; the height follows the layout's aspect ratio
MARGIN = 0.01  # fraction of the layout's width left blank at each side


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    margin = box.width() * MARGIN
    box = box.enlarged(margin, margin)
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])

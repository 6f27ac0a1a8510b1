"""Writes a PNG of a GDS with the kit's layer colours: plot.py LAYOUT.gds IMAGE.png."""

import os
import sys

import klayout.lay as lay

WIDTH = 900  # pixels, which keeps the image under 200 kB


def main():
    gds, image = sys.argv[1:3]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(properties)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(2.0)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(image, WIDTH, height)


if __name__ == "__main__":
    main()

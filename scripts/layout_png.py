#!/usr/bin/env python3
"""A small PNG of a GDS with the kit's layer colours: layout_png.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    size = os.path.getsize(png)
    print(f"wrote {png}: {width} x {height} px, {size // 1024} kB")
    return 0 if size < 200 * 1024 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:])))

"""Render the drawn source and switch array as a PNG for the README"""
import os
import sys

import klayout.lay as lay

# Run from the project's root after make layout, with KLayout's Python module:
#   $PYTHON_EXE scripts/render_array.py [GDS [PNG]]
GDS = "build/layout/sulvane_array.gds"
PNG = "doc/sulvane_array.png"
PIXELS = (660, 1000)

# Layers shown, from the bottom: Activ, GatPoly, Metal1 to Metal5, TopMetal1
SHOWN = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    print(f"render: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # outline the shapes only, since stipples blur at one pixel per 0.2 um
    view.set_config("no-stipple", "true")
    view.set_config("bitmap-oversampling", "2")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    print(f"render: writing {png} ({PIXELS[0]} x {PIXELS[1]} pixels) of {layout.top_cell().name}")
    view.save_image(png, *PIXELS)
    print(f"render: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()

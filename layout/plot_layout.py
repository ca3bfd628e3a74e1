"""Generates doc/img/layout_core.png, a picture of the drawn core, from the GDS that make layout writes.

Run with a Python that has the klayout module:
    $PYTHON_EXE layout/plot_layout.py build/layout/upc_core.gds doc/img/layout_core.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and colour of the layers shown, bottom to top
LAYERS = [
    (65, 20, 0x2E8B57),  # diffusion
    (66, 20, 0xD03030),  # poly
    (67, 20, 0x8A6D3B),  # local interconnect
    (68, 20, 0x3060E0),  # metal 1
    (69, 20, 0xE07020),  # metal 2
    (70, 20, 0x20A0A0),  # metal 3
    (71, 20, 0xA040C0),  # metal 4
    (66, 13, 0xF0B0B0),  # poly resistor marker
]


def main(gds, png):
    if not os.path.isfile(gds):
        print(f"plot_layout: no layout at {gds}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for layer, datatype, colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (65, 66) else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 900, 780)
    print(f"plot_layout: wrote {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))

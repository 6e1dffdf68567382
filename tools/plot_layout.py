"""Renders the drawn core to a PNG: plot_layout.py GDS PNG"""

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# layers shown, with fill colours
SHOWN = {
    (1, 0): 0x2e8b57, (5, 0): 0xd62728, (31, 0): 0xc8c8a0, (8, 0): 0x1f77b4, (10, 0): 0x9467bd,
    (30, 0): 0xe377c2, (50, 0): 0xff7f0e, (67, 0): 0x7f7f7f, (36, 0): 0x8c564b, (126, 0): 0xbcbd22,
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (31, 67, 126, 36) else 2
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

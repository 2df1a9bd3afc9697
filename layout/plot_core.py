#!/usr/bin/env python3
"""Write a picture of the drawn core from its GDS."""
import argparse
import os

import klayout.lay as klay

# Cut layers and text clutter a picture of this scale, so only wells, devices and metals stay.
CORE_LAYERS = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0), (128, 0)}


def picture(gds, out, pixels, shown):
    """Save a square picture of a GDS with only the listed (layer, datatype) pairs visible."""
    view = klay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()

    # LAYERS SHOWN
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, pixels, pixels)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/tia_core_open.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--pixels", type=int, default=800)
    args = parser.parse_args()
    picture(args.gds, args.out, args.pixels, CORE_LAYERS)


if __name__ == "__main__":
    main()

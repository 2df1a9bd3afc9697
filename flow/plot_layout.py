#!/usr/bin/env python3
"""Write a picture of the routed sequencer from the flow's final GDS."""
import argparse
import os

import klayout.lay as klay

# Metal1 to Metal5 and both top metals; devices and cuts clutter a picture of this scale.
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds")
    parser.add_argument("--out", default="doc/sequencer_layout.png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()
    view = klay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()

    # LAYERS SHOWN
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.out, args.pixels, args.pixels)


if __name__ == "__main__":
    main()

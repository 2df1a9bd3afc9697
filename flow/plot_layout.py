#!/usr/bin/env python3
"""Write a picture of the routed sequencer from the flow's final GDS."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from plot_core import picture  # noqa: E402

# Metal1 to Metal5 and both top metals; devices and cuts clutter a picture of this scale.
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds")
    parser.add_argument("--out", default="doc/sequencer_layout.png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()
    picture(args.gds, args.out, args.pixels, SHOWN)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

BODY = ROOT / "benches/detector_mismatch.spice"
ZT_RANGE = (50e3, 200e3)      # a core that is not near 100 kohm is broken, not mismatched
FIGURES = ["threshold_ua_pp", "vt_mv"]


def transimpedance_deck(header, netlist):
    title = "detector_mismatch: |Z_T| of the core at 10 MHz with the rectifier, threshold and comparator as its load"
    return blocks.frontend_circuit(title, header, netlist) + """.control
set num_threads=1
op
ac lin 1 10meg 10meg
let zt_10meg = mag(v(outp) - v(outn))
print zt_10meg
.endc
.end
"""


def detector_deck(header, netlist, body, transimpedance):
    """The body's deck behind the corner header and cells, with the tone referred through transimpedance (ohm)."""
    deck = blocks.behind_title("detector", body, [f".include {header}", f".include {netlist}",
                                                   f".param zt={transimpedance:.6g}"])
    if not re.search(r"(?m)^x\S+ .*\btia_source\b.*\brt=\{zt\}", body):
        raise ValueError("the detector body has no tia_source with rt={zt}")
    return deck


def read_transimpedance(text):
    """|Z_T| at 10 MHz in ohm from the AC run's log, inside ZT_RANGE."""
    value = blocks.read_prints(text, ["zt_10meg"])["zt_10meg"]
    if not ZT_RANGE[0] <= value <= ZT_RANGE[1]:
        raise ValueError(f"zt_10meg = {value:g} ohm, outside {ZT_RANGE[0]:g} to {ZT_RANGE[1]:g}")
    return value


def read_threshold(text):
    """threshold_ua_pp and vt_mv from the detector run's log, each printed once."""
    values = blocks.read_prints(text, FIGURES)
    if not 0 < values["threshold_ua_pp"] < 2 or values["vt_mv"] <= 0:
        raise ValueError(f"threshold_ua_pp = {values['threshold_ua_pp']:g}, vt_mv = {values['vt_mv']:g}: off the ramp")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--body", type=Path, default=BODY, help="the detector deck's body, for the mismatch budget's copies")
    args = parser.parse_args()
    header, netlist, folder = blocks.command_paths("detector_mismatch")
    try:
        transimpedance = read_transimpedance(blocks.simulate("transimpedance", transimpedance_deck(header, netlist), folder))
        deck = detector_deck(header, netlist, args.body.read_text(), transimpedance)
        figures = read_threshold(blocks.simulate("detector", deck, folder))
    except (blocks.BlockRunError, ValueError) as error:
        sys.exit(f"detector_mismatch: {error}")
    print(f"zt_10meg_kohm = {transimpedance / 1e3:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

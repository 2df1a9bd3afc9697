#!/usr/bin/env python3

import argparse
import os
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
    return f"""* detector_mismatch: |Z_T| of the core at 10 MHz with the rectifier, threshold and comparator as its load
.include {header}
.include {netlist}
.include {ROOT}/netlist/tia_core.spice
.include {ROOT}/benches/photodiode.spice
.include {ROOT}/benches/vref.spice
.include {ROOT}/benches/clocks.spice
.options rshunt=1e10

* SUPPLIES AND CONTROLS
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks
vlow low 0 0
xbpd pd low vddd 0 sg13g2_buf_1
xbrst cmrst low vddd 0 sg13g2_buf_1
xbset settle low vddd 0 sg13g2_buf_1
xbstr strobe low vddd 0 sg13g2_buf_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

* HELD NODE
* The clocks start low, so the SC path is in hold. A 1 MH choke ties cmc_sc at DC to the level that
* the running SC path settles to, as in the model's front-end run.
bhold hold 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)
lhold xcore.cmc_sc hold 1meg

* RECEIVER BLOCKS
xbias vdda 0 pd ib_ota ib_cm ib_rect ib_thr bias
xpd inp inn 0 photodiode amp=0
iin inp 0 dc 0 ac 1
xcore vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xrect vdda 0 pd outp outn vthp vthn settle env env_ref ib_rect rectifier
xthr vdda 0 pd thr0 thr1 thr2 vthp vthn ib_thr threshold
xcmp vdda 0 pd env env_ref strobe q comparator

.control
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
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the detector body must start with its title line")
    if not re.search(r"(?m)^x\S+ .*\btia_source\b.*\brt=\{zt\}", body):
        raise ValueError("the detector body has no tia_source with rt={zt}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param zt={transimpedance:.6g}",
                      *lines[1:], ""])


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
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if missing := [name for name in names if not os.environ.get(name)]:
        sys.exit(f"detector_mismatch: not set: {', '.join(missing)}; run it through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    folder.mkdir(parents=True, exist_ok=True)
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

#!/usr/bin/env python3

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

BODY = ROOT / "benches/cm_steady.spice"
CONFIG = ROOT / "signoff/receiver.toml"
CORE = "tia_core_open"
RUNS = 2


def core_files(config=CONFIG):
    """The drawn core's schematic files, as the configuration lists them."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    files = next((cell.get("schematic") for cell in cells if cell.get("name") == CORE), None)
    if not files:
        raise ValueError(f"{config} lists no schematic for {CORE}")
    return [ROOT / name for name in files]


def deck(header, netlist, body, core):
    """The body behind the corner header, the core's files (none for an extracted core in netlist) and the cells."""
    return blocks.behind_title("cm_steady", body, [f".include {path}" for path in [header, *core, netlist]])


def read_runs(text):
    """Start error (mV) and drift (uV) of each run, in run order."""
    names = [f"{figure}_{run}" for run in range(RUNS) for figure in ("start_mv", "drift_uv")]
    values = blocks.read_prints(text, names)
    return [(values[f"start_mv_{run}"], values[f"drift_uv_{run}"]) for run in range(RUNS)]


def steady_state(runs):
    """Output common-mode error (mV) at which cmc_sc stops drifting, and the drift slope (uV/mV).

    The drift is linear in the start error, so the zero lies on the line through the two runs.
    A restoring SC path drifts up faster from the higher start, so its slope is positive.
    """
    (x0, d0), (x1, d1) = sorted(runs)
    if x1 - x0 < 1.0:
        raise ValueError(f"start errors {x0:g} and {x1:g} mV lie too close for a slope")
    slope = (d1 - d0) / (x1 - x0)
    if slope <= 0:
        raise ValueError(f"drift slope {slope:g} uV/mV: the SC path does not restore the common mode")
    return x0 - d0 / slope, slope


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", choices=["schematic", "extracted"], default="schematic",
                        help="extracted: the core comes in signoff's netlist, whose bench lists it as a cell")
    args = parser.parse_args()
    header, netlist, folder = blocks.command_paths("cm_steady")
    try:
        core = core_files() if args.core == "schematic" else []
        runs = read_runs(blocks.simulate("cm_steady", deck(header, netlist, BODY.read_text(), core), folder))
        steady, slope = steady_state(runs)
    except (blocks.BlockRunError, ValueError) as error:
        sys.exit(f"cm_steady: {error}")
    balance = runs[0][0]
    print(f"cm_error_mv = {steady:.6g}")
    print(f"cm_error_balance_mv = {balance:.6g}")
    print(f"sc_error_mv = {steady - balance:.6g}")
    print(f"drift_slope_uv_per_mv = {slope:.6g}")


if __name__ == "__main__":
    main()

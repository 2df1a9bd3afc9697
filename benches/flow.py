#!/usr/bin/env python3
"""The sequencer through the stock ORFS flow: routing, antenna and open-net violations, slack and derate."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_reports  # noqa: E402

ORDER = ["violations_route", "violations_antenna", "open_nets", "violations",
         "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
         "setup_slack_ns", "hold_slack_ns", "derate_pct", "cells", "area_um2", "utilization_pct"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = folder / "flow"

    # FLOW
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env={**os.environ, "FLOW_WORK": str(work)})
    if done.returncode != 0:
        sys.exit(f"flow: the ORFS run failed (exit {done.returncode}), so no figure is printed")

    # FIGURES
    figures, errors = flow_reports.read_run(work)
    for name in ORDER:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    if errors or set(ORDER) - set(figures):
        sys.exit(f"flow: {len(set(ORDER) - set(figures))} figures could not be read from {work}")


if __name__ == "__main__":
    main()

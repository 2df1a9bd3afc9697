"""Figures of the sequencer's ORFS run, read from the flow's own logs and reports."""
import itertools
import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2/sequencer/base")


class ReportError(ValueError):
    pass


def _last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} line")
    return int(found[-1])


# ROUTING AND ANTENNAS
def route_violations(route_log):
    """Violations left by the detailed router's last iteration."""
    return _last_count(route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", "DRT-0199 violation count")


def antenna_violations(route_log):
    """Nets that the route stage's last check_antennas finds in violation."""
    return _last_count(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "ANT-0002 net violation count")


# OPEN NETS
def open_nets(final_log):
    """Nets that the final database holds without wires, or whose extracted wire starts at no pin."""
    if not re.search(r"^\[INFO RCX-0443\] \d+ nets finished$", final_log, re.MULTILINE):
        raise ReportError("no RCX-0443 line, so the final extraction did not finish")
    routed = re.findall(r"^design_is_routed (\S+)$", final_log, re.MULTILINE)
    if len(routed) != 1 or routed[0] not in ("0", "1"):
        raise ReportError(f"expected one 'design_is_routed 0|1' line, found {routed}")
    unrouted = set(re.findall(r"^\[WARNING ODB-0232\] Net (\S+) is not routed\.$", final_log, re.MULTILINE))
    if (routed[0] == "1") != (not unrouted):
        raise ReportError(f"design_is_routed {routed[0]} disagrees with {len(unrouted)} ODB-0232 warnings")
    unstarted = set(re.findall(r"^\[WARNING RCX-0114\] Net \d+ (\S+) does not start from an iterm or a bterm\.$",
                               final_log, re.MULTILINE))
    return len(unrouted | unstarted)


# SLACK
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


def corner_slacks(report, corners=CORNERS):
    """Worst slack of each corner and delay (max for setup and recovery, min for hold and removal)."""
    head, *paths = re.split(r"^(?=Startpoint: )", report, flags=re.MULTILINE)
    if head.strip():
        raise ReportError(f"unread text ahead of the first path: {head.strip().splitlines()[0]!r}")
    worst = {}
    for number, path in enumerate(paths, 1):
        delay = re.search(r"^Path Type: (max|min)$", path, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)$", path, re.MULTILINE)
        slack = _SLACK.findall(path)
        if not delay or not corner or len(slack) != 1:
            raise ReportError(f"path {number} lacks its path type, corner or single slack line")
        value, status = float(slack[0][0]), slack[0][1]
        if (status == "VIOLATED") != (value < 0):
            raise ReportError(f"path {number} has slack {value} marked {status}")
        key = (corner.group(1), delay.group(1))
        worst[key] = min(worst.get(key, value), value)
    missing = [f"{corner} {delay}" for corner in corners for delay in ("max", "min") if (corner, delay) not in worst]
    if missing:
        raise ReportError(f"no path for {', '.join(missing)}")
    return worst


def worst_slacks(slacks, corners=CORNERS):
    setup = min(slacks[(corner, "max")] for corner in corners)
    hold = min(slacks[(corner, "min")] for corner in corners)
    return setup, hold


# DERATE
def derate_pct(sdc):
    """Smallest early or late derate, in percent, over cell and net delays, clock and data paths, rise and fall."""
    if not re.search(r"^create_clock ", sdc, re.MULTILINE):
        raise ReportError("no create_clock line, so this is not the flow's constraint")
    factors = {}
    for line in re.findall(r"^set_timing_derate\b(.*)$", sdc, re.MULTILINE):
        words = line.split()
        options = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1:
            continue    # derates on named instances or cells add to the global ones
        value = float(values[0])
        sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        if "-cell_check" in options and not kinds:
            continue
        kinds = kinds or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in options] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in options] or ["rise", "fall"]
        for key in itertools.product(sides, kinds, paths, edges):
            factors[key] = value
    margins = []
    for key in itertools.product(("early", "late"), ("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall")):
        factor = factors.get(key, 1.0)
        margins.append(100 * (1 - factor) if key[0] == "early" else 100 * (factor - 1))
    return round(min(margins), 6)


# SIZE
def design_size(metrics_json):
    metrics = json.loads(metrics_json)
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__instance__area__stdcell",
            "utilization_pct": "finish__design__instance__utilization__stdcell"}
    missing = [key for key in keys.values() if not isinstance(metrics.get(key), (int, float))]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the final metrics")
    size = {name: metrics[key] for name, key in keys.items()}
    size["utilization_pct"] *= 100
    return size


# WHOLE RUN
def read_run(work):
    """Every figure of a finished run under work, and the errors of those that could not be read."""
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    figures, errors = {}, []

    def attempt(label, read):
        try:
            return read()
        except (OSError, ReportError, ValueError) as error:
            errors.append(f"{label}: {error}")
            return None

    route_log = attempt("5_2_route.log", lambda: (logs / "5_2_route.log").read_text())
    final_log = attempt("6_report.log", lambda: (logs / "6_report.log").read_text())
    parts = {
        "violations_route": attempt("5_2_route.log", lambda: route_violations(route_log)) if route_log else None,
        "violations_antenna": attempt("5_2_route.log", lambda: antenna_violations(route_log)) if route_log else None,
        "open_nets": attempt("6_report.log", lambda: open_nets(final_log)) if final_log else None,
    }
    for name, value in parts.items():
        if value is not None:
            figures[name] = value
    if all(value is not None for value in parts.values()):
        figures["violations"] = sum(parts.values())

    slacks = attempt("6_corner_timing.rpt", lambda: corner_slacks((reports / "6_corner_timing.rpt").read_text()))
    if slacks:
        for corner in CORNERS:
            figures[f"setup_slack_{corner}_ns"] = slacks[(corner, "max")]
            figures[f"hold_slack_{corner}_ns"] = slacks[(corner, "min")]
        figures["setup_slack_ns"], figures["hold_slack_ns"] = worst_slacks(slacks)

    derate = attempt("6_final.sdc", lambda: derate_pct((results / "6_final.sdc").read_text()))
    if derate is not None:
        figures["derate_pct"] = derate

    size = attempt("6_report.json", lambda: design_size((logs / "6_report.json").read_text()))
    if size:
        figures.update(size)
    return figures, errors

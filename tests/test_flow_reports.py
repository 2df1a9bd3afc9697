import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_reports  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, **files):
    """A finished run's folder made from the cases; a file given as None is left out."""
    layout = {"route_log": ("logs", "5_2_route.log", "flow_route.log"),
              "final_log": ("logs", "6_report.log", "flow_final.log"),
              "metrics": ("logs", "6_report.json", "flow_report.json"),
              "timing": ("reports", "6_corner_timing.rpt", "flow_corner_timing.rpt"),
              "sdc": ("results", "6_final.sdc", "flow_final.sdc")}
    for key, (kind, name, default) in layout.items():
        source = files.get(key, default)
        folder = tmp_path / kind / flow_reports.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        if source is not None:
            shutil.copy(CASES / source, folder / name)
    return tmp_path


# ROUTING, ANTENNAS AND OPEN NETS
def test_clean_route_counts_the_last_iteration():
    log = case("flow_route.log")
    assert flow_reports.route_violations(log) == 0
    assert flow_reports.antenna_violations(log) == 0


def test_route_with_violations_takes_the_last_counts():
    log = case("flow_route_violations.log")
    assert flow_reports.route_violations(log) == 3
    assert flow_reports.antenna_violations(log) == 1


def test_route_log_without_counts_fails():
    with pytest.raises(flow_reports.ReportError, match="DRT-0199"):
        flow_reports.route_violations(case("flow_final.log"))
    with pytest.raises(flow_reports.ReportError, match="ANT-0002"):
        flow_reports.antenna_violations(case("flow_final.log"))


def test_routed_design_has_no_open_net():
    assert flow_reports.open_nets(case("flow_final.log")) == 0


def test_unrouted_and_unstarted_nets_count_once_each():
    assert flow_reports.open_nets(case("flow_final_open.log")) == 3


def test_open_nets_need_a_finished_extraction_and_the_routing_check():
    with pytest.raises(flow_reports.ReportError, match="RCX-0443"):
        flow_reports.open_nets(case("flow_final_unfinished.log"))
    without_check = case("flow_final.log").replace("design_is_routed 1\n", "")
    with pytest.raises(flow_reports.ReportError, match="design_is_routed"):
        flow_reports.open_nets(without_check)
    disagreeing = case("flow_final.log").replace("design_is_routed 1", "design_is_routed 0")
    with pytest.raises(flow_reports.ReportError, match="disagrees"):
        flow_reports.open_nets(disagreeing)


# SLACK
def test_known_slacks_of_the_run():
    slacks = flow_reports.corner_slacks(case("flow_corner_timing.rpt"))
    assert slacks == {("slow", "max"): 1.645, ("slow", "min"): 0.327, ("fast", "max"): 1.749, ("fast", "min"): 0.102}
    assert flow_reports.worst_slacks(slacks) == (1.645, 0.102)


def test_worst_of_two_in_the_other_order():
    slacks = flow_reports.corner_slacks(case("flow_corner_timing_swapped.rpt"))
    assert slacks[("slow", "max")] == 1.902
    assert slacks[("fast", "max")] == -0.145
    assert slacks[("slow", "min")] == 0.081
    assert slacks[("fast", "min")] == 0.214
    assert flow_reports.worst_slacks(slacks) == (-0.145, 0.081)


def test_garbled_slack_fails():
    with pytest.raises(flow_reports.ReportError, match="path 8"):
        flow_reports.corner_slacks(case("flow_corner_timing_garbled.rpt"))


def test_missing_corner_fails():
    text = case("flow_corner_timing.rpt")
    slow_only = text[:text.index("Corner: fast")].rsplit("Startpoint:", 1)[0]
    with pytest.raises(flow_reports.ReportError, match="no path for fast max, fast min"):
        flow_reports.corner_slacks(slow_only)


def test_text_ahead_of_the_paths_fails():
    with pytest.raises(flow_reports.ReportError, match="No paths found"):
        flow_reports.corner_slacks("No paths found.\n" + case("flow_corner_timing.rpt"))


def test_sign_and_status_must_agree():
    text = case("flow_corner_timing.rpt").replace("1.645   slack (MET)", "1.645   slack (VIOLATED)")
    with pytest.raises(flow_reports.ReportError, match="marked VIOLATED"):
        flow_reports.corner_slacks(text)


# DERATE
def test_derate_of_the_flow_constraint():
    assert flow_reports.derate_pct(case("flow_final.sdc")) == 5.0


def test_smallest_derate_counts():
    assert flow_reports.derate_pct(case("flow_split_derate.sdc")) == 3.0


def test_constraint_without_derate_reads_zero():
    assert flow_reports.derate_pct(case("flow_no_derate.sdc")) == 0.0


def test_text_that_is_no_constraint_fails():
    with pytest.raises(flow_reports.ReportError, match="create_clock"):
        flow_reports.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")


# WHOLE RUN
def test_run_gives_every_figure(tmp_path):
    figures, errors = flow_reports.read_run(run_folder(tmp_path))
    assert errors == []
    assert figures == {"violations_route": 0, "violations_antenna": 0, "open_nets": 0, "violations": 0,
                       "setup_slack_slow_ns": 1.645, "hold_slack_slow_ns": 0.327,
                       "setup_slack_fast_ns": 1.749, "hold_slack_fast_ns": 0.102,
                       "setup_slack_ns": 1.645, "hold_slack_ns": 0.102, "derate_pct": 5.0,
                       "cells": 106, "area_um2": 1759.97, "utilization_pct": pytest.approx(16.4798, abs=1e-4)}


def test_violations_add_up(tmp_path):
    figures, errors = flow_reports.read_run(run_folder(tmp_path, route_log="flow_route_violations.log",
                                                      final_log="flow_final_open.log"))
    assert errors == []
    assert (figures["violations_route"], figures["violations_antenna"], figures["open_nets"]) == (3, 1, 3)
    assert figures["violations"] == 7


def test_missing_timing_report_leaves_out_its_figures(tmp_path):
    figures, errors = flow_reports.read_run(run_folder(tmp_path, timing=None))
    assert len(errors) == 1 and "6_corner_timing.rpt" in errors[0]
    assert not any("slack" in name for name in figures)
    assert figures["violations"] == 0


def test_garbled_timing_report_leaves_out_its_figures(tmp_path):
    figures, errors = flow_reports.read_run(run_folder(tmp_path, timing="flow_corner_timing_garbled.rpt"))
    assert len(errors) == 1 and "path 8" in errors[0]
    assert not any("slack" in name for name in figures)


def test_missing_route_log_leaves_out_the_violation_sum(tmp_path):
    figures, errors = flow_reports.read_run(run_folder(tmp_path, route_log=None))
    assert len(errors) == 1 and "5_2_route.log" in errors[0]
    assert "violations" not in figures and "violations_route" not in figures
    assert figures["open_nets"] == 0


def test_bench_prints_nothing_when_the_flow_cannot_run(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path / "nokit"), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "FLOW_HOME" in done.stderr

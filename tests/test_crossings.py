import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROWS = {"wake_2u": "wake.t_wake_2u_ns", "reject_0u5": "wake.woke_0u5", "wake_typical": "wake.t_wake_2u_ns",
        "reject_typical": "wake.woke_0u5", "active_current": "wake.i_active_ma", "cm_settle": "cm_settle.cm_error_mv",
        "cm_loop_pm": "cm_loop.pm_deg", "ota_gain": "ota_gain.dc_gain_db", "tia_pm": "tia_loop.pm_deg"}


def both_outputs():
    wake = crossings.parse_output((CASES / "crossings_sim.txt").read_text())
    core = crossings.parse_output((CASES / "crossings_core.txt").read_text())
    merged = crossings.Output()
    for found in (wake, core):
        merged.rows |= found.rows
        merged.runs |= found.runs
        merged.netlists += found.netlists
    return merged


# READING SIGNOFF'S OUTPUT
def test_rows_with_status_value_and_limits():
    found = crossings.parse_output((CASES / "crossings_sim.txt").read_text())
    assert found.rows["wake_2u"].status == "met"
    assert found.rows["wake_2u"].value == pytest.approx(576.1)
    assert found.rows["wake_2u"].unit == "ns"
    assert found.rows["wake_2u"].limits == "at most 2000"
    assert found.rows["reject_0u5"].status == "missed"
    assert found.rows["reject_0u5"].value == 1
    assert found.runs["wake slow temp=85"].startswith("t_wake_2u_ns=576.1")
    assert found.netlists == ["Schematic of bias, tia_core_open, rectifier, threshold, comparator"]
    assert not found.errors


def test_negative_value_and_unmeasured_row():
    found = crossings.parse_output((CASES / "crossings_core.txt").read_text())
    assert found.rows["cm_settle"].value == pytest.approx(-12.5)
    assert found.rows["cm_settle"].limits == "at least -20, at most 20"
    assert found.rows["ota_gain"].status == "not measured"
    assert found.rows["ota_gain"].value is None
    assert "Timestep too small" in found.rows["ota_gain"].text
    assert found.runs["ota_gain slow temp=85"].startswith("1 of 1 runs failed")


@pytest.mark.parametrize("case, message", [("crossings_no_value.txt", "no value"), ("crossings_garbled.txt", "unread line")])
def test_garbled_output_fails(case, message):
    with pytest.raises(ValueError, match=message):
        crossings.parse_output((CASES / case).read_text())


def test_row_printed_twice_fails():
    line = "row tia_pm, met on the schematic: 57 deg (at least 50) at tt\n"
    with pytest.raises(ValueError, match="twice"):
        crossings.parse_output(line * 2)


def test_signoff_error_is_kept():
    found = crossings.parse_output("SIGNOFF ERROR: there is no corner nokit; there are tt, slow, fast\n")
    assert found.errors == ["SIGNOFF ERROR: there is no corner nokit; there are tt, slow, fast"]


# TABLE
def test_table_has_one_line_a_figure_and_lists_every_miss():
    outputs = {"ss_1v08_85c": both_outputs()}
    text = crossings.table(outputs, ROWS, "0123456789ab")
    assert "Crossings on commit 0123456789ab." in text
    assert "| wake.t_wake_2u_ns | at most 2000 ns | 576.1 |" in text
    assert "| wake.woke_0u5 | at least 0, at most 0 | 1 (missed) |" in text
    assert "| cm_settle.cm_error_mv | at least -20, at most 20 mV | -12.5 |" in text
    assert "| ota_gain.dc_gain_db |  | no value |" in text
    assert text.count("| wake.t_wake_2u_ns |") == 1
    assert "4 rows missed or not measured:" in text
    assert "row cm_loop_pm, missed: 48.2 deg (at least 55)" in text
    assert "Netlists: Schematic of bias, tia_core_open; Schematic of bias, tia_core_open, rectifier, threshold, comparator" in text
    assert "- cm_loop slow temp=85: pm_deg=48.2, crossover_mhz=70.1" in text


def test_crossings_in_table_order_whatever_order_they_finished():
    early = crossings.parse_output("row tia_pm, met on the schematic: 57 deg (at least 50) at tt\n")
    late = crossings.parse_output("row tia_pm, met on the schematic: 52 deg (at least 50) at tt\n")
    for outputs in ({"tt_1v08": early, "tt_1v32": late}, {"tt_1v32": late, "tt_1v08": early}):
        text = crossings.table(outputs, ROWS, "abc")
        assert "| tt_1v08 | tt_1v32 |" not in text
        assert "| Figure | Limit | tt, 1.08 V, 27 C | tt, 1.32 V, 27 C |" in text
        assert "| tia_loop.pm_deg | at least 50 deg | 57 | 52 |" in text


# CONDITIONS
def test_generated_corners_are_typical_with_the_extremes_passives():
    corners = {corner["name"]: corner for corner in tomllib.loads(crossings.generated_config())["corner"]}
    same = {"name": "", "res": "typ", "cap": "typ"}
    assert corners["tt_passives_wcs"] | same == corners["tt_passives_bcs"] | same
    assert (corners["tt_passives_wcs"]["res"], corners["tt_passives_wcs"]["cap"]) == ("wcs", "wcs")
    assert (corners["tt_passives_bcs"]["res"], corners["tt_passives_bcs"]["cap"]) == ("bcs", "bcs")
    assert corners["tt_passives_wcs"]["process"] == "tt" and corners["tt_passives_wcs"]["vdd"] == 1.2


def test_supply_crossings_move_vddd_with_vdd():
    for crossing in crossings.CROSSINGS:
        at = dict(crossing.at)
        assert at.get("vdd") == at.get("vddd")
    command = crossings.CROSSINGS[2].command(["wake"], "build/x")
    assert command[command.index("--corner") + 1] == "fast"
    assert command[command.index("--at") + 1:command.index("--at") + 4] == ["vdd=1.08", "--at", "vddd=1.08"]
    assert command[-4:] == ["-j", "1", "--out", "build/x"]

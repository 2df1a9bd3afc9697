import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("cm_steady", ROOT / "benches/cm_steady.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def line(steady, slope, start):
    """A run that starts at start mV on a drift line with its zero at steady."""
    return start, slope * (start - steady)


# STEADY STATE
@pytest.mark.parametrize("order", [1, -1])
def test_steady_state_is_the_zero_of_the_drift_line(order):
    runs = [line(9.4, 15.0, 4.1), line(9.4, 15.0, 14.0)][::order]
    steady, slope = bench.steady_state(runs)
    assert steady == pytest.approx(9.4)
    assert slope == pytest.approx(15.0)


def test_steady_state_below_the_balance():
    steady, _ = bench.steady_state([line(-2.5, 40.0, 1.0), line(-2.5, 40.0, 11.0)])
    assert steady == pytest.approx(-2.5)


def test_a_path_that_does_not_restore_fails():
    with pytest.raises(ValueError, match="does not restore"):
        bench.steady_state([line(9.4, -15.0, 4.1), line(9.4, -15.0, 14.0)])


def test_two_starts_at_one_level_fail():
    with pytest.raises(ValueError, match="too close"):
        bench.steady_state([(4.1, -80.0), (4.3, -70.0)])


# LOG
def test_runs_read_in_run_order():
    runs = bench.read_runs((CASES / "cm_steady_run.log").read_text())
    assert runs == [(pytest.approx(4.1071), pytest.approx(-77.0)), (pytest.approx(13.9885), pytest.approx(68.2))]
    steady, slope = bench.steady_state(runs)
    assert steady == pytest.approx(4.1071 + 77.0 * (13.9885 - 4.1071) / 145.2)
    assert slope == pytest.approx(145.2 / (13.9885 - 4.1071))


def test_a_missing_run_fails():
    text = (CASES / "cm_steady_run.log").read_text().replace("drift_uv_1 = 68.2", "")
    with pytest.raises(bench.blocks.BlockRunError, match="drift_uv_1"):
        bench.read_runs(text)


def test_a_garbled_figure_fails():
    text = (CASES / "cm_steady_run.log").read_text().replace("start_mv_0 = 4.1071", "start_mv_0 = 4.10.71")
    with pytest.raises(bench.blocks.BlockRunError, match="not a number"):
        bench.read_runs(text)


# DECK
def test_deck_puts_the_schematic_core_between_header_and_cells():
    core = bench.core_files()
    assert [path.name for path in core][-2:] == ["cmfb_sc.spice", "tia_core_open.spice"]
    assert all(path.exists() for path in core)
    deck = bench.deck(Path("/run/header.spice"), Path("/run/cells.spice"), bench.BODY.read_text(), core)
    lines = deck.splitlines()
    assert lines[0].startswith("* cm_steady")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2:2 + len(core)] == [f".include {path}" for path in core]
    assert lines[2 + len(core)] == ".include /run/cells.spice"
    assert " tia_core_open" in deck


def test_extracted_deck_takes_the_core_from_the_cells():
    deck = bench.deck(Path("/run/header.spice"), Path("/run/cells.spice"), bench.BODY.read_text(), [])
    assert deck.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]


def test_a_body_without_its_title_fails():
    with pytest.raises(ValueError, match="title"):
        bench.deck(Path("h"), Path("n"), "vdda vdda 0 1.2\n", [])


def test_a_configuration_without_the_core_fails():
    with pytest.raises(ValueError, match="tia_core_open"):
        bench.core_files(CASES / "cm_steady_no_core.toml")

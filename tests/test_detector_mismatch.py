import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("detector_mismatch", ROOT / "benches/detector_mismatch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# TRANSIMPEDANCE
def test_transimpedance_read_in_ohm():
    assert bench.read_transimpedance((CASES / "detector_mismatch_zt.log").read_text()) == pytest.approx(109375)


@pytest.mark.parametrize("case, message", [
    ("detector_mismatch_zt_garbled.log", "not a number"),
    ("detector_mismatch_zt_low.log", "outside"),
])
def test_a_bad_transimpedance_fails(case, message):
    with pytest.raises((ValueError, bench.blocks.BlockRunError), match=message):
        bench.read_transimpedance((CASES / case).read_text())


def test_a_missing_transimpedance_fails():
    with pytest.raises(bench.blocks.BlockRunError, match="found 0"):
        bench.read_transimpedance("No. of Data Rows : 1\n")


# THRESHOLD
def test_threshold_and_string_voltage_read():
    values = bench.read_threshold((CASES / "detector_mismatch_run.log").read_text())
    assert values == {"threshold_ua_pp": pytest.approx(0.7296), "vt_mv": pytest.approx(28.41)}


def test_no_detection_fails():
    with pytest.raises(bench.blocks.BlockRunError, match="threshold_ua_pp"):
        bench.read_threshold((CASES / "detector_mismatch_no_detection.log").read_text())


def test_a_threshold_past_the_ramp_fails():
    text = (CASES / "detector_mismatch_run.log").read_text().replace("threshold_ua_pp = 0.7296", "threshold_ua_pp = 2.4")
    with pytest.raises(ValueError, match="off the ramp"):
        bench.read_threshold(text)


# DECK
def test_deck_takes_the_measured_transimpedance():
    deck = bench.detector_deck(Path("/run/header.spice"), Path("/run/cells.spice"), bench.BODY.read_text(), 109375)
    lines = deck.splitlines()
    assert lines[0].startswith("* detector_mismatch")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param zt=109375"]
    assert "rt={zt}" in deck


def test_a_body_with_a_fixed_transimpedance_fails():
    with pytest.raises(ValueError, match="rt="):
        bench.detector_deck(Path("h"), Path("n"), (CASES / "detector_mismatch_fixed_body.spice").read_text(), 1e5)

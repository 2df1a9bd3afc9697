import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_values_keep_both_ends_of_a_band():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["cm_settle"]["slow"] == [-7.50305]
    assert values["cm_mismatch"]["tt, 3sigma of 30 samples"] == [-9.6366, 6.3137]


def test_garbled_or_missing_values_fail():
    with pytest.raises(SystemExit):
        datasheet.read_values(CASES / "datasheet_garbled.csv")
    with pytest.raises(SystemExit):
        datasheet.read_values(CASES / "datasheet_missing.csv")


@pytest.mark.parametrize("numbers, expected", [([3.0], 17.0), ([-7.5], 7.5), ([-9.6, 6.3], 5.4), ([6.3, -9.6], 5.4)])
def test_margin_is_the_nearer_limit(numbers, expected):
    row = {"min": -15, "max": 20}
    assert datasheet.margin(row, numbers) == pytest.approx(expected)


def test_margin_is_negative_when_missed():
    assert datasheet.margin({"min": 55}, [50.0]) == pytest.approx(-5.0)
    assert datasheet.margin({"max": 0.46}, [0.5]) == pytest.approx(-0.04)


def test_limit_text():
    assert datasheet.limit_text({"min": 0, "max": 0}) == "0"
    assert datasheet.limit_text({"min": -20, "max": 20, "unit": "mV"}) == "-20 to 20 mV"
    assert datasheet.limit_text({"min": 55, "unit": "deg"}) == "at least 55 deg"


def test_samples_become_one_band_a_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["false_wake"] == {"tt, 2 samples": [0.0, 0.25], "slow, 1 sample": [0.0, 0.0]}

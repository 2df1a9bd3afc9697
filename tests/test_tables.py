import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import tables  # noqa: E402


@pytest.mark.parametrize("text, number", [("5u", 5e-6), ("0.13u", 0.13e-6), ("20f", 20e-15), ("2", 2.0), ("1.5e-3", 1.5e-3)])
def test_spice_numbers(text, number):
    assert tables.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "u5", "5x", "five"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        tables.value(text)


def test_pmos_deck_drives_negative_voltages():
    deck = tables.mos_deck("slow", "pmos")
    assert "vd d 0 -0.4" in deck
    assert "mos_ss" in deck and ".temp -40" in deck
    assert "alter vg dc=-1*$v" in deck


def test_inverter_deck_uses_the_corner_supply():
    deck = tables.inverter_deck("fast")
    assert "vdd vdd 0 1.32" in deck
    assert "val=0.66" in deck

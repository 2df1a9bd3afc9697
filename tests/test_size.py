import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import size  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def mos():
    return size.read_table(CASES / "mos_small.csv")


@pytest.fixture
def resistors():
    return size.read_table(CASES / "resistor_small.csv")


# MOS FROM GM/ID
def test_width_from_current_at_a_table_point(mos):
    params, note = size.size_mos("m1", {"device": "nmos", "l": 0.5, "gm_id": 10, "id": 20e-6}, mos)
    # 20 uA at 1 uA/um: 20 um
    assert params["m1_w"] == "20.00u"
    assert params["m1_l"] == "0.5u"
    assert "Vgs 0.400" in note


def test_width_from_gm_uses_gm_over_id(mos):
    params, _ = size.size_mos("m1", {"device": "nmos", "l": 0.5, "gm_id": 10, "gm": 0.2e-3}, mos)
    assert params["m1_w"] == "20.00u"


def test_current_density_interpolates_in_log(mos):
    # halfway between gm/ID 10 (1e-6) and 5 (4e-6): geometric mean 2e-6 A/um
    params, _ = size.size_mos("m1", {"device": "nmos", "l": 0.5, "gm_id": 7.5, "id": 20e-6}, mos)
    assert float(params["m1_w"].rstrip("u")) == pytest.approx(10.0, abs=0.01)


def test_only_the_typical_corner_is_read(mos):
    params, _ = size.size_mos("m1", {"device": "nmos", "l": 0.5, "gm_id": 10, "id": 20e-6}, mos)
    assert params["m1_w"] != "10.00u"


def test_fingers_keep_the_total_width_and_shrink_junctions(mos):
    one, _ = size.size_mos("m1", {"device": "nmos", "l": 0.5, "w": 20}, mos)
    five, _ = size.size_mos("m1", {"device": "nmos", "l": 0.5, "w": 20, "ng": 5}, mos)
    assert one["m1_w"] == five["m1_w"] == "20.00u"
    assert five["m1_ng"] == "5"
    assert float(five["m1_a"].rstrip("p")) < float(one["m1_a"].rstrip("p"))
    assert float(one["m1_a"].rstrip("p")) == pytest.approx(20 * 0.34)


def test_gm_id_outside_the_table_fails(mos):
    with pytest.raises(ValueError, match="outside"):
        size.size_mos("m1", {"device": "nmos", "l": 0.5, "gm_id": 2, "id": 1e-6}, mos)


def test_length_missing_from_the_table_fails(mos):
    with pytest.raises(ValueError, match="no nmos table"):
        size.size_mos("m1", {"device": "nmos", "l": 0.7, "gm_id": 10, "id": 1e-6}, mos)


def test_missing_key_fails(mos):
    with pytest.raises(KeyError):
        size.size_mos("m1", {"device": "nmos", "l": 0.5, "id": 1e-6}, mos)


# RESISTORS AND CAPACITORS
def test_resistor_length_from_the_fitted_line(resistors):
    params, _ = size.size_resistor("r1", {"kind": "rppd", "r": 25100}, resistors)
    assert params["r1_l"] == "50.00u"
    params, _ = size.size_resistor("r2", {"kind": "rhigh", "r": 60100, "segments": 2}, resistors)
    # rhigh: 3000 ohm/um and 100 ohm ends, 30.05 kohm a segment
    assert float(params["r2_l"].rstrip("u")) == pytest.approx(9.98, abs=0.01)


def test_resistor_below_the_contacts_fails(resistors):
    with pytest.raises(ValueError, match="below"):
        size.size_resistor("r1", {"kind": "rppd", "r": 50}, resistors)


def test_capacitor_side_includes_the_edge():
    params, _ = size.size_capacitor("c1", {"c": 100e-15})
    side = float(params["c1_w"].rstrip("u"))
    capacitance = 1.5e-15 * side ** 2 + 40e-18 * 4 * side
    assert capacitance == pytest.approx(100e-15, rel=0.01)
    assert math.isclose(side, 8.11, abs_tol=0.02)


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("corner,device\ntt\n")
    rows = size.read_table(path)
    with pytest.raises((KeyError, ValueError, TypeError)):
        size.size_mos("m1", {"device": "nmos", "l": 0.5, "gm_id": 10, "id": 1e-6}, rows)

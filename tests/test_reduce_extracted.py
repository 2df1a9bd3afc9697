import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import reduce_extracted  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def instances(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_parallel_fingers_become_one_instance():
    lines = (CASES / "extracted_small.spice").read_text().split("\n")
    reduced = instances(reduce_extracted.reduce(lines))
    # X0, X1 (drain and source swapped) and X2 are one device; X3 has another L
    assert sorted(reduced) == ["X0", "X3", "X4", "X5"]
    merged = params(reduced["X0"])
    assert merged["m"] == "3"
    assert reduce_extracted.number(merged["w"]) == pytest.approx(2e-6)
    # junctions in X0's orientation (drain a): ad 1 + 1 (X1's as) + 1, as 2 + 3 (X1's ad) + 1, averaged
    assert reduce_extracted.number(merged["ad"]) == pytest.approx(1e-12)
    assert reduce_extracted.number(merged["as"]) == pytest.approx(2e-12)
    assert reduce_extracted.number(merged["pd"]) == pytest.approx(4e-6)
    assert reduce_extracted.number(merged["ps"]) == pytest.approx(6e-6)
    assert params(reduced["X3"])["m"] == "1"
    assert reduced["X0"].split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]


def test_other_lines_are_kept_in_order():
    lines = (CASES / "extracted_small.spice").read_text().split("\n")
    reduced = reduce_extracted.reduce(lines)
    kept = [line for line in reduced if not line.startswith("X")]
    assert kept == [line for line in lines if not line.startswith("X")]
    assert "X5 a c vss rppd l=10u w=0.5u b=0" in reduced


def test_units():
    assert reduce_extracted.number("0.16975m") == pytest.approx(1.6975e-4)
    assert reduce_extracted.number("1.8354p") == pytest.approx(1.8354e-12)
    assert reduce_extracted.number("2e-6") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        reduce_extracted.number("2x")


def test_mos_line_without_width_fails():
    lines = ["X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u l=0.5u"]
    with pytest.raises(ValueError, match="no w"):
        reduce_extracted.reduce(lines)


def test_garbled_mos_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        reduce_extracted.reduce(["X0 a g sg13_lv_nmos w=1u l=1u"])


def test_netlist_without_mos_fails():
    with pytest.raises(ValueError, match="no MOS"):
        reduce_extracted.reduce(["* nothing", "R1 a b 1k"])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/reduce_extracted.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "reduce_extracted" in done.stderr

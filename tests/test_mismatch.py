import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch_budget  # noqa: E402
import samples  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# READING SAMPLES
def test_samples_read_in_numeric_order():
    values = samples.read_samples(CASES / "mismatch_run", "detector_mismatch", "threshold_ua_pp")
    assert list(values) == [1, 2, 10]
    assert values == {1: 1.0, 2: 1.5, 10: 0.9}


def test_other_figures_of_the_same_logs():
    values = samples.read_samples(CASES / "mismatch_run", "detector_mismatch", "vt_mv")
    assert values == {1: 26.2, 2: 26.4, 10: 26.1}


@pytest.mark.parametrize("case, message", [
    ("mismatch_missing", "printed 0 times"),
    ("mismatch_twice", "printed 2 times"),
    ("mismatch_garbled", "not a finite number"),
])
def test_a_bad_sample_fails(case, message):
    with pytest.raises(ValueError, match=message):
        samples.read_samples(CASES / case, "detector_mismatch", "threshold_ua_pp")


def test_a_failed_run_is_set_apart_only_when_asked():
    values, failures = samples.read_samples_and_failures(CASES / "mismatch_failed", "detector_mismatch", "threshold_ua_pp")
    assert values == {1: 1.2, 3: 0.8}
    # sample 4 printed a value after its transient aborted, which is no measurement
    assert sorted(failures) == [2, 4]
    assert "Timestep too small" in failures[2]
    assert "Timestep too small" in failures[4]
    with pytest.raises(ValueError, match="printed 0 times"):
        samples.read_samples(CASES / "mismatch_failed", "detector_mismatch", "threshold_ua_pp")


def test_a_missing_value_without_an_error_still_fails():
    with pytest.raises(ValueError, match="printed 0 times"):
        samples.read_samples_and_failures(CASES / "mismatch_missing", "detector_mismatch", "threshold_ua_pp")


def test_no_samples_fails():
    with pytest.raises(ValueError, match="no sample"):
        samples.read_samples(CASES / "mismatch_run", "cm_mismatch", "cm_error_mv")


def test_folder_name_without_sample_fails():
    assert samples.sample_number("tt_temp_85_sample_3") == 3
    with pytest.raises(ValueError):
        samples.sample_number("slow")


# STATISTICS
def test_known_mean_sigma_and_band():
    summary = samples.summarize({1: 1.0, 2: 1.2, 3: 0.8})
    assert summary.mean == pytest.approx(1.0)
    assert summary.sigma == pytest.approx(0.2)
    assert summary.band == pytest.approx((0.4, 1.6))
    assert summary.lowest == (3, 0.8)
    assert summary.highest == (2, 1.2)


@pytest.mark.parametrize("values, farthest", [
    ({1: 1.0, 2: 1.5, 3: 0.9}, (2, 1.5)),
    ({1: 1.5, 2: 1.0, 3: 0.9}, (1, 1.5)),
    ({1: 1.0, 2: 0.5, 3: 1.1}, (2, 0.5)),
    ({1: 1.1, 2: 1.0, 3: 0.5}, (3, 0.5)),
])
def test_farthest_sample_on_either_side(values, farthest):
    assert samples.summarize(values).farthest == farthest


def test_one_sample_has_no_spread():
    with pytest.raises(ValueError, match="two at least"):
        samples.summarize({1: 1.0})


def test_root_sum_square():
    assert samples.root_sum_square([0.03, 0.04]) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        samples.root_sum_square([0.03, -0.04])
    with pytest.raises(ValueError):
        samples.root_sum_square([])


# BLOCKS OF THE BUDGET
@pytest.mark.parametrize("cell, instance, block", [
    ("rectifier", "xmsa", "preamps"),
    ("rectifier", "xrrn4", "preamps"),
    ("rectifier", "xmsb", "preamps"),
    ("rectifier", "xmsb1", "detector_pairs"),
    ("rectifier", "xmrd3", "detector_pairs"),
    ("rectifier", "xrtp1", "threshold_string"),
    ("threshold", "xg0n", "threshold_string"),
    ("rectifier", "xmp0", "bias"),
    ("bias", "xm1", "bias"),
    ("comparator", "xm1", "comparator"),
    ("rectifier", "xcp", "rest"),
    ("rectifier", "xmp3", "rest"),
    ("tia_core_open", "xm1", "rest"),
])
def test_block_of_each_device(cell, instance, block):
    assert mismatch_budget.block_of(cell, instance) == block


def test_quieted_netlist_keeps_only_the_chosen_devices():
    text = (CASES / "budget_block.spice").read_text()
    quiet, kept, switched = mismatch_budget.quieted(text, lambda instance: mismatch_budget.block_of("rectifier", instance) == "preamps")
    lines = {line.split()[0]: line for line in quiet.split("\n") if line.startswith(("x", "r"))}
    assert (kept, switched) == (1, 3)
    assert "mm_ok" not in lines["xmsa"]
    assert lines["xmsb1"].endswith("l=0.13u mm_ok=0")
    assert lines["xrtp1"].endswith("mm_ok=0")
    assert lines["xcp"].endswith("mm_ok=0")
    assert "mm_ok" not in lines["xinv"] + lines["xw1"] + lines["rbench"]


def test_comment_stays_after_the_switch():
    line = "xm1 d g s b sg13_lv_pmos w=1u l=1u    ; mirror"
    quiet, _, switched = mismatch_budget.quieted(line, lambda instance: False)
    assert switched == 1
    assert quiet == "xm1 d g s b sg13_lv_pmos w=1u l=1u mm_ok=0    ; mirror"


def test_budget_table_adds_in_quadrature():
    results = {
        "comparator": {"summary": samples.summarize({1: 1.0, 2: 1.06, 3: 0.94}), "devices": 11, "command": "a", "failures": {}},
        "preamps": {"summary": samples.summarize({1: 1.0, 2: 1.08, 3: 0.92}), "devices": 24, "command": "b", "failures": {}},
    }
    whole = {"summary": samples.summarize({1: 1.0, 2: 1.1, 4: 0.9}), "failures": {3: "Timestep too small"}}
    text = mismatch_budget.table(results, whole, "c")
    assert "| root-sum-square of the blocks | | | | | 0.1000 | |" in text
    assert "| comparator | 11 | 3 | 0 | 1.0000 | 0.0600 | 36% |" in text
    assert "| preamps | 24 | 3 | 0 | 1.0000 | 0.0800 | 64% |" in text
    assert "| whole circuit | all | 3 | 1 | 1.0000 | 0.1000 | |" in text
    assert "Root-sum-square against the whole circuit: 1.000." in text
    assert "- whole circuit, sample 3: Timestep too small" in text

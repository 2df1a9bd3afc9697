import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement  # noqa: E402
import wake  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RECEIVER = agreement.RECEIVER


# SYNTHETIC RECEIVER
def margin_law(threshold, baseline=-0.057, offset=0.0, curve=0.0):
    """Pair margin against amplitude: baseline at zero, offset at the threshold, bowed by curve."""
    def margin(amplitude):
        x = amplitude / threshold
        return baseline + (offset - baseline) * x + curve * (offset - baseline) * x * (x - 1)
    return margin


def synthetic_probe(threshold, calls=None, **law):
    margin = margin_law(threshold, **law)
    offset = law.get("offset", 0.0)

    def probe(amplitude, index):
        if calls is not None:
            calls.append(amplitude)
        return agreement.Outcome(amplitude, margin(amplitude) >= offset, margin(amplitude), law.get("baseline", -0.057))
    return probe


def waveform(margins_mv, decisions):
    """A wrdata file of the saved nodes with one value of env - env_ref and one decision a strobe."""
    names = " ".join(f"v({RECEIVER}.{node})" for node in ("env", "env_ref", "strobe_a", "settle_a", "det"))
    rows = [(0.0, 0.5, 0.55, 0.0, 1.2, 0.0), (370e-9, 0.5, 0.55, 0.0, 1.2, 0.0), (380e-9, 0.5, 0.55, 0.0, 0.0, 0.0)]
    det = 0.0
    for k, (margin, decision) in enumerate(zip(margins_mv, decisions)):
        rise = agreement.JUDGE_NS[0] + 10.2 + 20 * k
        env = 0.55 + margin * 1e-3
        rows.append(((rise - 0.4) * 1e-9, env, 0.55, 0.0, 0.0, det))
        det = 1.2 if decision else 0.0
        rows += [((rise + 0.2) * 1e-9, env, 0.55, 1.2, 0.0, det), ((rise + 9.8) * 1e-9, env, 0.55, 1.2, 0.0, det),
                 ((rise + 10.2) * 1e-9, env, 0.55, 0.0, 0.0, det)]
    rows.append((agreement.STOP_NS * 1e-9, env, 0.55, 0.0, 0.0, det))
    return f" time {names}\n" + "".join(" " + " ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)


def synthetic_deck(threshold, ripple_mv=1.0):
    """Stands in for ngspice: writes the waveform that a receiver with this threshold would give."""
    margin = margin_law(threshold)

    def run_deck(name, text, folder):
        amplitude = float(re.search(r"photodiode amp=(\S+)", text).group(1))
        level = margin(amplitude) * 1e3
        margins = [level + ripple_mv * (-1) ** k for k in range(agreement.MIN_STROBES)]
        margins[4] = margins[5] = level
        (folder / f"{name}.dat").write_text(waveform(margins, [m >= 0 for m in margins]))
    return run_deck


@pytest.fixture
def bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setattr(wake, "sequencer_binary", lambda: Path("build/sequencer"))
    return tmp_path


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ONE RUN FROM ITS WAVEFORM
def test_two_successive_high_decisions_detect():
    # The seventh strobe rises after the window closes.
    outcome = agreement.judge(wake.read_data(CASES / "agreement_detect.dat"), 1e-6, vddd=1.2)
    assert outcome.detected
    # pairs of the strobes with 0.6 and 0.5 mV above zero
    assert outcome.margin == pytest.approx(0.5e-3, abs=1e-6)
    assert outcome.baseline == pytest.approx(-0.05, abs=1e-6)


def test_single_high_decisions_are_quiet():
    outcome = agreement.judge(wake.read_data(CASES / "agreement_quiet.dat"), 1e-6, vddd=1.2)
    assert not outcome.detected
    assert outcome.margin == pytest.approx(-0.8e-3, abs=1e-6)


def test_window_holds_every_strobe_phase():
    assert agreement.BURST_NS > wake.SETTLE_FALL_NS
    # 4.5 time constants of the 200 ns averaging filter before judging
    assert agreement.JUDGE_NS[0] - agreement.BURST_NS >= 900
    assert agreement.JUDGE_NS[1] - agreement.JUDGE_NS[0] >= agreement.MIN_STROBES * agreement.STROBE_PERIOD_NS


def test_settle_falling_after_the_burst_fails():
    columns = wake.read_data(CASES / "agreement_detect.dat")
    columns[f"v({RECEIVER}.settle_a)"] = [1.2] * len(columns["time"])
    with pytest.raises(ValueError, match="settle"):
        agreement.judge(columns, 1e-6, vddd=1.2)


def test_missing_strobe_fails():
    columns = wake.read_data(CASES / "agreement_detect.dat")
    times = columns["time"]
    strobes = columns[f"v({RECEIVER}.strobe_a)"]
    columns[f"v({RECEIVER}.strobe_a)"] = [0.0 if 1.33e-6 < t < 1.35e-6 else v for t, v in zip(times, strobes)]
    with pytest.raises(ValueError, match="strobe"):
        agreement.judge(columns, 1e-6, vddd=1.2)


def test_short_waveform_fails():
    columns = wake.read_data(CASES / "agreement_detect.dat")
    keep = sum(1 for t in columns["time"] if t < 1.35e-6)
    with pytest.raises(ValueError, match="ends at"):
        agreement.judge({name: values[:keep] for name, values in columns.items()}, 1e-6, vddd=1.2)


def test_missing_node_fails():
    columns = wake.read_data(CASES / "agreement_detect.dat")
    del columns[f"v({RECEIVER}.det)"]
    with pytest.raises(ValueError, match="det"):
        agreement.judge(columns, 1e-6, vddd=1.2)


# RUNS THAT GO WRONG
def copying(case):
    def run_deck(name, text, folder):
        shutil.copy(CASES / case, folder / f"{name}.dat")
    return run_deck


def test_garbled_waveform_fails(tmp_path, bench):
    with pytest.raises(ValueError, match="fields"):
        agreement.burst_run(1e-6, 1, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2,
                            run_deck=copying("agreement_garbled.dat"))


def test_missing_waveform_fails(tmp_path, bench):
    with pytest.raises(FileNotFoundError):
        agreement.burst_run(1e-6, 1, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2,
                            run_deck=lambda name, text, folder: None)


def test_ngspice_error_in_log_fails(tmp_path, bench, monkeypatch):
    # A stand-in ngspice that prints a failed run's log, exits 0 and writes a good waveform.
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {CASES / 'agreement_failed.log'}\n"
                    f"cp {CASES / 'agreement_detect.dat'} {tmp_path / 'burst_1.dat'}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        agreement.burst_run(1e-6, 1, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    assert "Timestep too small" in (tmp_path / "burst_1.log").read_text()


def test_bench_exits_on_a_garbled_run(bench, capsys):
    with pytest.raises(SystemExit) as stop:
        agreement.main(run_model=lambda workdir: {"threshold_ua_pp": 1.0}, run_deck=copying("agreement_garbled.dat"))
    assert stop.value.code not in (0, None)
    assert "threshold_error_pct" not in capsys.readouterr().out


# ERROR ARITHMETIC
@pytest.mark.parametrize("model", [0.9, 1.1])
def test_error_is_the_same_above_and_below(model):
    assert agreement.error_pct(model, 1.0) == pytest.approx(10.0)


def test_error_is_relative_to_the_transistor_threshold():
    # 0.1 uA p-p over 0.8, not over the model's 0.9 (11.1) nor doubled (25)
    assert agreement.error_pct(0.9, 0.8) == pytest.approx(12.5)
    assert agreement.error_pct(0.7, 0.8) == pytest.approx(12.5)
    assert agreement.error_pct(0.8, 0.8) == 0.0


def test_non_positive_transistor_threshold_fails():
    with pytest.raises(ValueError):
        agreement.error_pct(1.0, 0.0)


# WHOLE BENCH WITH A STAND-IN RECEIVER AND MODEL
@pytest.mark.parametrize("model", [0.85, 1.15])
def test_bench_prints_the_error_either_side(bench, capsys, model):
    threshold = 1.0123e-6
    agreement.main(run_model=lambda workdir: {"threshold_ua_pp": model}, run_deck=synthetic_deck(threshold))
    figures = printed(capsys.readouterr().out)
    transistor = figures["threshold_transistor_ua_pp"]
    assert transistor == pytest.approx(threshold * 1e6, rel=0.01)
    assert figures["threshold_model_ua_pp"] == model
    assert figures["threshold_error_pct"] == pytest.approx(100 * abs(model - transistor) / transistor, rel=1e-3)
    assert figures["threshold_error_pct"] > 0
    assert 2 <= figures["transistor_runs"] <= agreement.MAX_RUNS
    assert figures["bracket_width_pct"] <= 100 * agreement.RESOLUTION


def test_model_gets_its_own_folder(bench):
    seen = []
    agreement.main(run_model=lambda workdir: seen.append(workdir) or {"threshold_ua_pp": 1.0},
                   run_deck=synthetic_deck(1.0123e-6))
    assert seen == [bench / "model"] and seen[0].is_dir()


def failing_model(workdir):
    raise RuntimeError("no detector law")


@pytest.mark.parametrize("run_model", [
    failing_model,
    lambda workdir: {},
    lambda workdir: {"threshold_ua_pp": math.nan},
    lambda workdir: {"threshold_ua_pp": -1.0},
    lambda workdir: {"threshold_ua_pp": "1.0"},
    lambda workdir: None,
])
def test_bench_exits_when_the_model_fails(bench, capsys, run_model):
    with pytest.raises(SystemExit) as stop:
        agreement.main(run_model=run_model, run_deck=synthetic_deck(1.0123e-6))
    assert stop.value.code not in (0, None)
    assert "threshold_error_pct" not in capsys.readouterr().out


def test_bench_exits_when_the_model_cannot_be_imported(bench, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "model", None)
    runs = []
    with pytest.raises(SystemExit) as stop:
        agreement.main(run_deck=lambda name, text, folder: runs.append(name))
    assert stop.value.code not in (0, None)
    assert runs == []
    assert "threshold_error_pct" not in capsys.readouterr().out


def test_bench_exits_when_nothing_is_detected(bench, capsys):
    with pytest.raises(SystemExit) as stop:
        agreement.main(run_model=lambda workdir: {"threshold_ua_pp": 1.0}, run_deck=synthetic_deck(50e-6))
    assert "no bracket" in str(stop.value.code)
    assert "threshold_error_pct" not in capsys.readouterr().out


# SEARCH
@pytest.mark.parametrize("detect", [True, False])
def test_search_that_never_brackets_fails(detect):
    calls = []

    def probe(amplitude, index):
        calls.append(amplitude)
        return agreement.Outcome(amplitude, detect, 1e-3 if detect else -1e-3, -0.057)
    with pytest.raises(agreement.NoBracket):
        agreement.search(probe)
    assert len(calls) == agreement.MAX_RUNS


def test_search_with_a_far_threshold_fails():
    calls = []
    with pytest.raises(agreement.NoBracket):
        agreement.search(synthetic_probe(3e-6, calls))
    assert len(calls) == agreement.MAX_RUNS


def test_detections_out_of_order_fail():
    outcomes = [agreement.Outcome(1.0e-6, True, 1e-3, -0.057), agreement.Outcome(1.1e-6, False, -1e-3, -0.057)]
    with pytest.raises(ValueError, match="not detected"):
        agreement.bracket(outcomes)


THRESHOLDS_UA_PP = [0.85 + 0.0125 * k for k in range(25)]
LAWS = [dict(baseline=baseline, offset=offset, curve=curve)
        for baseline in (-0.04, -0.057, -0.08) for offset in (-0.5e-3, 0.0, 0.5e-3) for curve in (-0.2, 0.0, 0.2)]

# Listed misses: with the weakest slope, the strongest bow and the comparator turning 0.5 mV above zero,
# a threshold 14% or more above the start needs a fifth run, so the search stops without a bracket.
WEAK_BOWED = dict(baseline=-0.04, offset=0.5e-3, curve=0.2)
LISTED_MISSES = {(1.1375, tuple(WEAK_BOWED.items())), (1.15, tuple(WEAK_BOWED.items()))}


@pytest.mark.parametrize("threshold_ua_pp", THRESHOLDS_UA_PP)
def test_search_resolution(threshold_ua_pp):
    # Thresholds off the grid of amplitudes the search tries, within 15% of its start.
    threshold = threshold_ua_pp * 1.000123e-6
    for law in LAWS:
        calls = []
        try:
            result = agreement.search(synthetic_probe(threshold, calls, **law))
        except agreement.NoBracket:
            assert (round(threshold_ua_pp, 4), tuple(law.items())) in LISTED_MISSES, law
            continue
        assert result.low < threshold <= result.high, law
        assert result.width_pct <= 100 * agreement.RESOLUTION
        assert abs(result.threshold - threshold) <= agreement.RESOLUTION / 2 * threshold
        assert len(calls) == len(result.outcomes) <= agreement.MAX_RUNS

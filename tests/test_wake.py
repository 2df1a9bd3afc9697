import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wake  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def result(t_wake, current=0.3):
    return {"t_wake_ns": t_wake, "i_active_ma": current, "pd_release_ns": 73.5}


# MEASUREMENT ON A KNOWN WAVEFORM
def test_wake_time_and_current_from_file():
    columns = wake.read_data(CASES / "wake_short.dat")
    run = wake.Run("early_2u", 2e-6, 0.0)
    figures = wake.measure(columns, run, vddd=1.2)
    # pd crosses 0.6 V at 150 ns, wake at 1050 ns
    assert figures["pd_release_ns"] == pytest.approx(150.0)
    assert figures["t_wake_ns"] == pytest.approx(1050.0)
    # ramp to 0.4 mA until 200 ns, 0.4 mA to 1 us, ramp to 0.2 mA by 1.1 us, then 0.2 mA to 2.2 us
    expected = (0.3 * 50 + 0.4 * 800 + 0.3 * 100 + 0.2 * 1100) / 2050
    assert figures["i_active_ma"] == pytest.approx(expected, rel=1e-6)


def test_wake_time_counts_from_burst_start():
    columns = wake.read_data(CASES / "wake_short.dat")
    late = wake.measure(columns, wake.Run("late_2u", 2e-6, 700.0), vddd=1.2)
    assert late["t_wake_ns"] == pytest.approx(350.0)


def test_falling_edge_is_not_a_wake():
    times = [0.0, 1e-7, 2e-7, 3e-7]
    falling = [1.2, 1.2, 0.0, 0.0]
    assert wake.first_rise(times, falling, 0.6) is None
    assert wake.first_fall(times, falling, 0.6) == pytest.approx(1.5e-7)


def test_no_wake_gives_none():
    columns = wake.read_data(CASES / "wake_short.dat")
    columns["v(wake)"] = [0.0] * len(columns["time"])
    figures = wake.measure(columns, wake.Run("late_0u5", 0.5e-6, 700.0), vddd=1.2)
    assert figures["t_wake_ns"] is None


def test_pd_never_released_fails():
    columns = wake.read_data(CASES / "wake_short.dat")
    columns["v(xharness.xrx.pd_a)"] = [1.2] * len(columns["time"])
    with pytest.raises(ValueError, match="never released"):
        wake.measure(columns, wake.Run("early_2u", 2e-6, 0.0), vddd=1.2)


def test_mean_of_a_ramp():
    assert wake.mean_between([0.0, 1.0], [0.0, 2.0], 0.0, 1.0) == pytest.approx(1.0)
    assert wake.mean_between([0.0, 1.0], [0.0, 2.0], 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        wake.mean_between([0.0, 1.0], [0.0, 2.0], 0.5, 2.0)


# COMBINING THE FOUR RUNS
@pytest.mark.parametrize("early, late", [(500.0, 900.0), (900.0, 500.0)])
def test_worse_of_the_two_2u_runs(early, late):
    figures = wake.combine({"early_2u": result(early, 0.31), "late_2u": result(late), "crest_0u5": result(None),
                            "late_0u5": result(None)})
    assert figures["t_wake_2u_ns"] == 900.0
    assert figures["woke_2u"] == 1
    assert figures["woke_0u5"] == 0
    assert figures["i_active_ma"] == 0.31


@pytest.mark.parametrize("crest, late", [(None, 800.0), (800.0, None)])
def test_either_0u5_run_waking_counts(crest, late):
    figures = wake.combine({"early_2u": result(500.0), "late_2u": result(600.0), "crest_0u5": result(crest),
                            "late_0u5": result(late)})
    assert figures["woke_0u5"] == 1


def test_a_2u_run_without_wake_prints_no_time():
    figures = wake.combine({"early_2u": result(500.0), "late_2u": result(None), "crest_0u5": result(None),
                            "late_0u5": result(None)})
    assert "t_wake_2u_ns" not in figures
    assert figures["woke_2u"] == 0


def test_missing_run_fails():
    with pytest.raises(ValueError, match="late_0u5"):
        wake.combine({"early_2u": result(500.0), "late_2u": result(600.0), "crest_0u5": result(None)})


# INPUT FILES
def test_garbled_file_fails():
    with pytest.raises(ValueError, match="fields"):
        wake.read_data(CASES / "wake_garbled.dat")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        wake.read_data(CASES / "no_such_run.dat")


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(ValueError, match="header"):
        wake.read_data(path)


# RUN SCHEDULE
def test_crest_run_puts_a_crest_on_settle_fall():
    start = wake.settle_crest_start()
    assert start < wake.PD_RELEASE_NS
    phase = (wake.SETTLE_FALL_NS - start) % wake.TONE_PERIOD_NS
    assert phase == pytest.approx(wake.TONE_PERIOD_NS / 2)


def test_late_bursts_start_after_the_first_counted_strobe():
    late = [run for run in wake.RUNS if run.name.startswith("late")]
    assert late and all(run.t0_ns >= wake.FIRST_STROBE_NS + 200 for run in late)
    assert all(run.stop_ns - run.t0_ns >= wake.WATCH_NS for run in wake.RUNS)


def test_bad_arguments_stop_before_simulating(capsys):
    sys.argv = ["wake.py", "--amp", "2u", "--corner", "nokit"]
    with pytest.raises(SystemExit) as stop:
        wake.main()
    assert "tt, slow, fast" in str(stop.value)
    sys.argv = ["wake.py", "--amp", "3u", "--corner", "tt"]
    with pytest.raises(SystemExit) as stop:
        wake.main()
    assert "2u, 0u5" in str(stop.value)

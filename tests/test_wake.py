import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wake  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def result(t_wake, current=0.3, margin=20.0):
    return {"t_wake_ns": t_wake, "i_active_ma": current, "pd_release_ns": 73.5, "margin_first_mv": margin}


CYCLE_RESULT = {"settle_dark_mv": 1.5, "margin_dark_first_mv": -55.0, "margin_dark_settled_mv": -56.5, "sleep_ns": 1073.0,
                "t_wake_second_ns": 600.0, "margin_second_mv": 21.0, "cycles_ok": 1}


def all_runs(**changed):
    results = {"early_2u": result(500.0), "late_2u": result(600.0), "crest_0u5": result(None), "late_0u5": result(None),
               "cycles": dict(CYCLE_RESULT)}
    results.update(changed)
    return results


def set_between(columns, name, start_ns, stop_ns, value):
    columns[name] = [value if start_ns * 1e-9 <= t <= stop_ns * 1e-9 else v for t, v in zip(columns["time"], columns[name])]


# MEASUREMENT ON A KNOWN WAVEFORM
def test_wake_time_and_current_from_file():
    columns = wake.read_data(CASES / "wake_early.dat")
    run = wake.Run("early_2u", 2e-6, 0.0)
    figures = wake.measure(columns, run, vddd=1.2)
    # pd crosses 0.6 V at 150 ns, wake at 1050 ns
    assert figures["pd_release_ns"] == pytest.approx(150.0)
    assert figures["t_wake_ns"] == pytest.approx(1050.0)
    # ramp to 0.4 mA until 200 ns, 0.4 mA to 1 us, ramp to 0.2 mA by 1.1 us, then 0.2 mA to 2.2 us
    expected = (0.3 * 50 + 0.4 * 800 + 0.3 * 100 + 0.2 * 1100) / 2050
    assert figures["i_active_ma"] == pytest.approx(expected, rel=1e-6)


def test_wake_time_counts_from_burst_start():
    columns = wake.read_data(CASES / "wake_early.dat")
    late = wake.measure(columns, wake.Run("late_2u", 2e-6, 700.0), vddd=1.2)
    assert late["t_wake_ns"] == pytest.approx(350.0)


def test_falling_edge_is_not_a_wake():
    times = [0.0, 1e-7, 2e-7, 3e-7]
    falling = [1.2, 1.2, 0.0, 0.0]
    assert wake.first_rise(times, falling, 0.6) is None
    assert wake.first_fall(times, falling, 0.6) == pytest.approx(1.5e-7)


def test_no_wake_gives_none():
    columns = wake.read_data(CASES / "wake_early.dat")
    columns["v(wake)"] = [0.0] * len(columns["time"])
    figures = wake.measure(columns, wake.Run("late_0u5", 0.5e-6, 700.0), vddd=1.2)
    assert figures["t_wake_ns"] is None


def test_pd_never_released_fails():
    columns = wake.read_data(CASES / "wake_early.dat")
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
    figures = wake.combine(all_runs(early_2u=result(early, 0.31), late_2u=result(late)))
    assert figures["t_wake_2u_ns"] == 900.0
    assert figures["woke_2u"] == 1
    assert figures["woke_0u5"] == 0
    assert figures["i_active_ma"] == 0.31


@pytest.mark.parametrize("crest, late", [(None, 800.0), (800.0, None)])
def test_either_0u5_run_waking_counts(crest, late):
    figures = wake.combine(all_runs(crest_0u5=result(crest), late_0u5=result(late)))
    assert figures["woke_0u5"] == 1


def test_a_2u_run_without_wake_prints_no_time():
    figures = wake.combine(all_runs(late_2u=result(None)))
    assert "t_wake_2u_ns" not in figures
    assert figures["woke_2u"] == 0


def test_missing_run_fails():
    results = all_runs()
    del results["late_0u5"]
    with pytest.raises(ValueError, match="late_0u5"):
        wake.combine(results)
    results = all_runs()
    del results["cycles"]
    with pytest.raises(ValueError, match="cycles"):
        wake.combine(results)


def test_first_strobe_margin_comes_from_the_early_2u_run():
    figures = wake.combine(all_runs(early_2u=result(500.0, margin=9.5), late_2u=result(600.0, margin=-54.0)))
    assert figures["margin_2u_mv"] == 9.5


def test_two_cycle_figures_pass_through():
    figures = wake.combine(all_runs())
    for name in ("settle_dark_mv", "margin_dark_first_mv", "margin_dark_settled_mv", "sleep_ns", "t_wake_second_ns",
                 "margin_second_mv", "cycles_ok"):
        assert figures[name] == CYCLE_RESULT[name]
    assert "t_wake_cycles_ns" not in figures
    figures = wake.combine(all_runs(cycles=dict(CYCLE_RESULT, t_wake_second_ns=None, cycles_ok=0)))
    assert "t_wake_second_ns" not in figures
    assert figures["cycles_ok"] == 0


# FIRST COUNTED STROBE
def test_margin_at_the_eighth_strobe_after_settle():
    columns = wake.read_data(CASES / "wake_early.dat")
    figures = wake.measure(columns, wake.Run("early_2u", 2e-6, 0.0), vddd=1.2)
    # settle falls at 450 ns, a stray strobe at 430 ns is not counted, and the eighth strobe after settle
    # rises at 610 ns; env - env_ref is +30, +12.3 and -10 mV before the seventh, eighth and ninth
    assert figures["margin_first_mv"] == pytest.approx(12.3)


def test_missing_strobe_fails():
    columns = wake.read_data(CASES / "wake_early.dat")
    set_between(columns, "v(xharness.xrx.strobe_a)", 515.0, 545.0, 0.0)
    with pytest.raises(ValueError, match="strobe 4 .* missing"):
        wake.measure(columns, wake.Run("early_2u", 2e-6, 0.0), vddd=1.2)


def test_settle_that_never_falls_fails():
    columns = wake.read_data(CASES / "wake_early.dat")
    columns["v(xharness.xrx.settle_a)"] = [1.2] * len(columns["time"])
    with pytest.raises(ValueError, match="settle never falls"):
        wake.measure(columns, wake.Run("early_2u", 2e-6, 0.0), vddd=1.2)


def test_run_without_settle_or_strobe_fails():
    columns = wake.read_data(CASES / "wake_short.dat")
    with pytest.raises(KeyError):
        wake.measure(columns, wake.Run("early_2u", 2e-6, 0.0), vddd=1.2)


# TWO DUTY CYCLES
def cycles_case():
    return wake.read_data(CASES / "wake_cycles.dat")


def test_two_cycles_known_answer():
    figures = wake.measure_cycles(cycles_case(), wake.CYCLES, vddd=1.2)
    # first counted strobes at 533.5 and 3593.5 ns, the settled sample at 2033.5 ns
    assert figures["margin_dark_first_mv"] == pytest.approx(-61.0)
    assert figures["margin_dark_settled_mv"] == pytest.approx(-57.0)
    assert figures["settle_dark_mv"] == pytest.approx(4.0)
    assert figures["margin_second_mv"] == pytest.approx(12.0)
    # pd rises at 2060.5 ns and falls at 3133.5 ns, wake rises at 3700 ns against a burst from 3060 ns
    assert figures["sleep_ns"] == pytest.approx(1073.0)
    assert figures["t_wake_second_ns"] == pytest.approx(640.0)
    assert figures["cycles_ok"] == 1


def test_dark_settling_in_either_direction():
    columns = cycles_case()
    set_between(columns, "v(xharness.xrx.env)", 533.1, 533.3, 0.443)
    set_between(columns, "v(xharness.xrx.env)", 2033.1, 2033.3, 0.439)
    figures = wake.measure_cycles(columns, wake.CYCLES, vddd=1.2)
    assert figures["margin_dark_first_mv"] == pytest.approx(-57.0)
    assert figures["settle_dark_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("start, stop, value", [
    (1000.0, 1100.0, 1.2),     # wake in the dark cycle
    (5070.0, 5260.0, 0.0),     # wake dropped with duty, before the third rise
    (3700.0, 5260.0, 1.2),     # wake never cleared
    (0.0, 5260.0, 0.0),        # no wake in the second cycle
])
def test_two_cycles_fail(start, stop, value):
    columns = cycles_case()
    set_between(columns, "v(wake)", start, stop, value)
    assert wake.measure_cycles(columns, wake.CYCLES, vddd=1.2)["cycles_ok"] == 0


def test_short_sleep_fails_the_two_cycles():
    columns = cycles_case()
    set_between(columns, "v(xharness.xrx.pd_a)", 2700.0, 3133.0, 0.0)
    figures = wake.measure_cycles(columns, wake.CYCLES, vddd=1.2)
    assert figures["sleep_ns"] < 700.0
    assert figures["cycles_ok"] == 0


def test_late_second_wake_fails_the_two_cycles():
    columns = cycles_case()
    set_between(columns, "v(wake)", 3690.0, 5100.0, 0.0)
    figures = wake.measure_cycles(columns, wake.CYCLES, vddd=1.2)
    assert figures["t_wake_second_ns"] > wake.WATCH_NS
    assert figures["cycles_ok"] == 0


def test_no_second_release_fails():
    columns = cycles_case()
    set_between(columns, "v(xharness.xrx.pd_a)", 2100.0, 5260.0, 1.2)
    with pytest.raises(ValueError, match="second release"):
        wake.measure_cycles(columns, wake.CYCLES, vddd=1.2)


def test_cycle_schedule():
    duty = wake.CYCLES.duty_ns
    assert all(later > earlier for earlier, later in zip(duty, duty[1:]))
    assert duty[1] > wake.FIRST_STROBE_NS + wake.SETTLED_AFTER_NS
    assert duty[2] - duty[1] >= wake.MIN_SLEEP_NS
    assert duty[3] - wake.CYCLES.t0_ns >= wake.WATCH_NS
    assert wake.CYCLES.stop_ns > duty[4] + 60.0
    assert all((edge - wake.DUTY_NS) % wake.STROBE_PERIOD_NS == 0 for edge in duty[::2])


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
    assert all(run.stop_ns - run.t0_ns >= wake.WATCH_NS for run in wake.RUNS if run is not wake.CYCLES)


def test_bad_arguments_stop_before_simulating(capsys):
    sys.argv = ["wake.py", "--amp", "2u", "--corner", "nokit"]
    with pytest.raises(SystemExit) as stop:
        wake.main()
    assert "tt, slow, fast" in str(stop.value)
    sys.argv = ["wake.py", "--amp", "3u", "--corner", "tt"]
    with pytest.raises(SystemExit) as stop:
        wake.main()
    assert "2u, 0u5" in str(stop.value)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks  # noqa: E402
from model import equations as eq  # noqa: E402
from model.fit import fit_preamp, fit_soft_max  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LAW = eq.Law(limit=1.0, scale=0.15, tone_gain=0.98, width=0.05, follower_gain=0.85)


def ideal(width=1e-6):
    """A hard maximum detector behind a linear preamp of gain 7."""
    return eq.Law(limit=7e3, scale=1e3, tone_gain=1.0, width=width, follower_gain=1.0)


# TIA AND COUPLING
def test_tone_peak_is_half_the_peak_to_peak():
    assert eq.tia_tone(2e-6, 100e3) == pytest.approx(0.1)


def test_threshold_current_inverts_the_tone_path():
    assert eq.threshold_current(0.05, 100e3, 1.0) == pytest.approx(1e-6)
    current = eq.threshold_current(0.0417, 104e3, 0.824)
    assert eq.tia_tone(current, 104e3) * 0.824 == pytest.approx(0.0417)


def test_highpass_time_constant_from_two_gains():
    tau, gain_inf = 62e-9, 0.83
    low, high = eq.highpass_gain(1e6, tau, gain_inf), eq.highpass_gain(10e6, tau, gain_inf)
    assert eq.highpass_tau(1e6, low, 10e6, high) == pytest.approx(tau, rel=1e-9)
    # at the corner the gain is 1/sqrt(2) of its high-frequency value
    assert eq.highpass_gain(1 / (2 * math.pi * tau), tau, gain_inf) == pytest.approx(gain_inf / math.sqrt(2))


def test_highpass_time_constant_rejects_a_falling_response():
    with pytest.raises(ValueError):
        eq.highpass_tau(1e6, 0.8, 10e6, 0.5)


# DETECTOR LAW
def test_soft_max_limits():
    small = 1e-3
    assert eq.soft_max(small, LAW) == pytest.approx(LAW.follower_gain * small ** 2 / (8 * LAW.width), rel=1e-3)
    large = 2.0
    assert eq.soft_max(large, LAW) == pytest.approx(LAW.follower_gain * (large / 2 - LAW.width * math.log(2)), rel=1e-9)
    assert eq.soft_max(-large, LAW) == pytest.approx(eq.soft_max(large, LAW))
    assert eq.soft_max(0.0, LAW) == 0.0


def test_full_wave_mean_of_a_hard_maximum_is_two_over_pi():
    # the pair follows the larger of +x/2 and -x/2, whose mean over a tone of peak G a is G a / pi
    law = ideal()
    amplitude = 0.04
    assert eq.tone_envelope(amplitude, law)[0] == pytest.approx((2 / math.pi) * 7 * amplitude / 2, rel=1e-4)
    assert eq.reference_envelope(0.027, law) == pytest.approx(7 * 0.027 / 2, rel=1e-4)


def test_ideal_threshold_is_pi_over_two_of_v_t():
    v_t = 0.027
    assert eq.threshold_amplitude(ideal(), v_t, 0.0, 0.0) == pytest.approx(math.pi / 2 * v_t, rel=1e-4)


def test_soft_maximum_and_compression_move_the_threshold_apart():
    # the soft maximum lifts a tone near its zero crossings, which lowers the threshold, while the
    # preamp compresses the tone's peaks more than the replica's DC input, which raises it
    v_t = 0.027
    assert eq.threshold_amplitude(ideal(width=0.05), v_t, 0.0, 0.0) < 0.97 * math.pi / 2 * v_t
    compressed = eq.Law(limit=1.0, scale=1 / 7, tone_gain=1.0, width=1e-6, follower_gain=1.0)
    assert eq.threshold_amplitude(compressed, v_t, 0.0, 0.0) > 1.005 * math.pi / 2 * v_t


def test_threshold_referral_inverts():
    v_t, chain_offset, comparator_offset = 0.027, 0.9e-3, -0.4e-3
    amplitude = eq.threshold_amplitude(LAW, v_t, chain_offset, comparator_offset)
    assert eq.margin(amplitude, LAW, v_t, chain_offset)[0] == pytest.approx(comparator_offset, abs=1e-9)


def test_margin_with_no_light_is_below_the_threshold():
    assert eq.margin(0.0, LAW, 0.027, 0.0)[0] == pytest.approx(-eq.reference_envelope(0.027, LAW))
    assert eq.margin(0.0, LAW, 0.027, 0.0)[0] < 0


def test_comparator_offset_moves_the_threshold_up():
    without = eq.threshold_amplitude(LAW, 0.027, 0.0, 0.0)
    assert eq.threshold_amplitude(LAW, 0.027, 0.0, 2e-3) > without
    assert eq.threshold_amplitude(LAW, 0.027, 0.0, -2e-3) < without


def test_threshold_follows_v_t_through_the_law():
    # five units of eight at the nominal code move the threshold by about as much as V_T
    nominal = eq.threshold_amplitude(LAW, 0.027, 0.0, 0.0)
    shorted = eq.threshold_amplitude(LAW, 0.027 * 0.66, 0.0, 0.0)
    assert 0.6 < shorted / nominal < 0.72


def test_preamp_fit_recovers_its_law():
    amplitude = np.array([0.012, 0.024, 0.032, 0.04, 0.049, 0.065, 0.09])
    fundamental = eq.tone_fundamental(amplitude, LAW)
    x_ref = float(eq.preamp(0.027, LAW))
    limit, scale, tone_gain = fit_preamp(amplitude, fundamental, 0.027, x_ref)
    assert limit == pytest.approx(LAW.limit, rel=1e-3)
    assert scale == pytest.approx(LAW.scale, rel=1e-3)
    assert tone_gain == pytest.approx(LAW.tone_gain, rel=1e-3)


def test_soft_maximum_fit_recovers_its_law():
    amplitude = np.array([0.012, 0.024, 0.032, 0.04, 0.049, 0.065, 0.09])
    rise = eq.tone_envelope(amplitude, LAW)
    law, error = fit_soft_max(amplitude, rise, LAW.limit, LAW.scale, LAW.tone_gain)
    assert law.width == pytest.approx(LAW.width, rel=1e-3)
    assert law.follower_gain == pytest.approx(LAW.follower_gain, rel=1e-3)
    assert error < 1e-6


# SETTLING
def test_lowpass_of_a_step_is_an_exponential():
    time = np.linspace(0, 1e-6, 201)
    out = eq.lowpass(np.ones_like(time), time, 200e-9, 0.0)
    assert out[-1] == pytest.approx(1 - math.exp(-5), rel=1e-9)


def test_no_mean_step_leaves_env_settled():
    assert eq.mean_step_envelope(0.0, 0.02, 62e-9, 205e-9, LAW) == pytest.approx(0.0, abs=1e-12)
    assert eq.mean_step_envelope(0.02, 0.02, 62e-9, 205e-9, LAW) > 0


# NOISE
def test_comparator_noise_known_answer():
    # 1 mS a device for 0.5 ns: sigma^2 = 8 kT (2/3) / 1 pF-equivalent
    kt = eq.BOLTZMANN * 300.15
    assert eq.comparator_noise(2 * 1e-3 * 0.5e-9, 27.0) == pytest.approx(math.sqrt(8 * kt * 2 / 3 / 1e-12))


def test_rectified_noise_is_the_square_law_for_small_noise():
    sigma = 1e-3
    assert eq.rectified_noise(sigma, LAW) == pytest.approx(LAW.follower_gain * sigma ** 2 / (8 * LAW.width), rel=1e-3)


def test_noise_correlation_of_a_one_pole_spectrum():
    corner = 0.8e6
    frequency = np.linspace(0, 2e9, 2000001)
    density = 1 / (1 + (frequency / corner) ** 2)
    # R(lag) / R(0) = exp(-2 pi fc lag) for a one-pole spectrum
    assert eq.noise_correlation(frequency, density, 20e-9) == pytest.approx(math.exp(-2 * math.pi * corner * 20e-9), abs=2e-3)


def test_pair_probability_limits():
    single = eq.detection_probability(2.0, 1.0)
    assert single == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)))
    assert eq.pair_probability(2.0, 1.0, 1.0, 0.0) == pytest.approx(single, rel=1e-3)
    assert eq.pair_probability(2.0, 1.0, 0.0, 0.0) == pytest.approx(single ** 2, rel=1e-4)
    both = eq.pair_probability(2.0, 0.6, 0.0, 0.8)
    assert both == pytest.approx(single ** 2, rel=1e-4)


def test_detection_below_the_offset_is_unlikely():
    assert eq.detection_probability(3.0, 1.0) < 0.01
    assert eq.detection_probability(-3.0, 1.0) > 0.99


def test_pair_probability_rejects_a_correlation_above_one():
    with pytest.raises(ValueError):
        eq.pair_probability(2.0, 1.0, 1.2, 0.1)


# PARSERS
def test_prints_are_read():
    text = "vt_op = 2.7058059338e-02\nmargin_op = -5.36e-02\n"
    assert blocks.read_prints(text, ["vt_op", "margin_op"]) == {"vt_op": pytest.approx(0.027058059338), "margin_op": -0.0536}


def test_garbled_log_fails():
    text = (CASES / "model_frontend_garbled.log").read_text()
    with pytest.raises(blocks.BlockRunError, match="vt_op"):
        blocks.read_prints(text, ["vt_op"])
    with pytest.raises(blocks.BlockRunError, match="not a number"):
        blocks.read_prints(text, ["zt_10meg"])
    with pytest.raises(blocks.BlockRunError, match="not finite"):
        blocks.read_prints(text, ["env_noise"])


def test_missing_log_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.read_prints("", ["vt_op"])
    with pytest.raises(blocks.BlockRunError, match="missing"):
        blocks.read_table(CASES / "model_no_such_run.dat", ["v(env)"])


def test_short_and_garbled_tables_fail():
    with pytest.raises(blocks.BlockRunError, match="rows"):
        blocks.read_table(CASES / "model_law_short.dat", ["v(env)"], minimum_rows=100)
    with pytest.raises(blocks.BlockRunError, match="fields"):
        blocks.read_table(CASES / "model_law_garbled.dat", ["v(env)"])
    with pytest.raises(blocks.BlockRunError, match="no column"):
        blocks.read_table(CASES / "model_law_short.dat", ["v(env_ref)"])


def test_table_columns_are_read():
    columns = blocks.read_table(CASES / "model_law_short.dat", ["v(env)"])
    assert list(columns) == ["time", "v(env)"]
    assert columns["v(env)"][1] == pytest.approx(0.4651)


# MEASUREMENTS
def test_fundamental_of_a_sine():
    time = np.arange(0, 200e-9, 0.25e-9)
    values = 0.3 + 0.04 * np.sin(2 * math.pi * 10e6 * time + 0.3)
    assert blocks.fundamental(time, values, np.ones_like(time, dtype=bool)) == pytest.approx(0.04, rel=1e-9)


def test_decision_change_counts_zeros():
    inputs = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3, 3e-3]
    decisions = [False, False, True, False, True, True]
    strobes = [{"input": x, "decision": d} for x, d in zip(inputs, decisions)]
    offset, below, above = blocks.decision_change(strobes)
    assert (below, above) == (0.0, 1e-3)
    assert offset == pytest.approx(0.5e-3)


def test_decision_change_needs_both_decisions():
    strobes = [{"input": x * 1e-3, "decision": False} for x in range(5)]
    with pytest.raises(blocks.BlockRunError, match="every decision"):
        blocks.decision_change(strobes)

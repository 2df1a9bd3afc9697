#!/usr/bin/env python3
import math
import numbers
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import wake

ROOT = wake.ROOT
RECEIVER = wake.RECEIVER

# TIMING
# The burst starts 10 ns after the sequencer edge that drops settle, so it never meets the
# frozen-crest transient of a tone present while the coupling is bypassed.
BURST_NS = wake.SETTLE_FALL_NS + 10.0
BASELINE_NS = (wake.SETTLE_FALL_NS - 60.0, wake.SETTLE_FALL_NS - 10.0)
# Strobes rise 0.2 ns after the 20 ns clock grid, so the window's ends lie 10 ns from any edge.
JUDGE_NS = (BURST_NS + 900.0, BURST_NS + 1020.0)
STOP_NS = JUDGE_NS[1] + 20.0
STROBE_PERIOD_NS = 20.0
MIN_STROBES = 6          # every pairing of strobe phase with the 20 MHz ripple
SAMPLE_LEAD_NS = 0.3     # margin taken this long before the strobe's rise

# SEARCH
START_UA_PP = 1.0
MAX_RUNS = 4
RESOLUTION = 0.02        # bracket width over its midpoint
CLOSE = 0.99 * RESOLUTION  # aim inside the resolution against rounding
PLACE = 0.45 * RESOLUTION
STEP_LIMIT = 1.5

SAVED = [f"v({RECEIVER}.{node})" for node in ("env", "env_ref", "strobe_a", "settle_a", "det")]


class NoBracket(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    amplitude: float     # A p-p
    detected: bool
    margin: float        # V, best of the smaller env - env_ref of two successive strobes
    baseline: float      # V, env - env_ref before settle falls


@dataclass(frozen=True)
class Result:
    outcomes: tuple
    low: float
    high: float

    @property
    def threshold(self):
        return (self.low + self.high) / 2

    @property
    def width_pct(self):
        return 100 * width(self.low, self.high)


def width(low, high):
    return 2 * (high - low) / (high + low)


# ONE RUN
def judge(columns, amplitude, vddd):
    """Detection by the sequencer's rule on the strobes of the judging window, and the margins."""
    missing = [name for name in ["time", *SAVED] if name not in columns]
    if missing:
        raise ValueError(f"waveform lacks {', '.join(missing)}")
    times = columns["time"]
    if times[-1] < JUDGE_NS[1] * 1e-9:
        raise ValueError(f"waveform ends at {times[-1] * 1e9:.1f} ns, before the judging window closes")
    level = vddd / 2

    settle_fall = wake.first_fall(times, columns[f"v({RECEIVER}.settle_a)"], level)
    if settle_fall is None or settle_fall * 1e9 >= BURST_NS:
        raise ValueError("settle did not fall before the burst")

    # The comparator decides on the strobe's rise, and det holds until the fall, where the sequencer samples it.
    strobes = columns[f"v({RECEIVER}.strobe_a)"]
    det = columns[f"v({RECEIVER}.det)"]
    margin = [p - n for p, n in zip(columns[f"v({RECEIVER}.env)"], columns[f"v({RECEIVER}.env_ref)"])]
    decisions = []
    after = JUDGE_NS[0] * 1e-9
    while True:
        rise = wake.first_rise(times, strobes, level, after=after)
        if rise is None or rise > JUDGE_NS[1] * 1e-9:
            break
        fall = wake.first_fall(times, strobes, level, after=rise)
        if fall is None:
            raise ValueError(f"the strobe at {rise * 1e9:.1f} ns never falls")
        decisions.append((rise, sample(times, margin, rise - SAMPLE_LEAD_NS * 1e-9), sample(times, det, fall) > level))
        after = rise + 1e-9
    if len(decisions) < MIN_STROBES:
        raise ValueError(f"{len(decisions)} strobes in the judging window, expected at least {MIN_STROBES}")
    gaps = [later[0] - earlier[0] for earlier, later in zip(decisions, decisions[1:])]
    if max(gaps) > 1.5 * STROBE_PERIOD_NS * 1e-9:
        raise ValueError("a strobe is missing in the judging window")

    # Two successive high decisions, as the sequencer counts them for a wake
    pairs = list(zip(decisions, decisions[1:]))
    detected = any(first[2] and second[2] for first, second in pairs)
    pair_margin = max(min(first[1], second[1]) for first, second in pairs)
    baseline = wake.mean_between(times, margin, BASELINE_NS[0] * 1e-9, BASELINE_NS[1] * 1e-9)
    return Outcome(amplitude=amplitude, detected=detected, margin=pair_margin, baseline=baseline)


def sample(times, values, at):
    for k in range(1, len(times)):
        if times[k] >= at:
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise ValueError(f"no sample at {at * 1e9:.1f} ns")


def burst_run(amplitude, index, folder, header, netlist, vddd, run_deck=wake.run_deck):
    run = wake.Run(f"burst_{index}", amplitude, BURST_NS)
    data = folder / f"{run.name}.dat"
    text = wake.deck(run, header, netlist, wake.sequencer_binary(), data, stop_ns=STOP_NS, saved=SAVED)
    run_deck(run.name, text, folder)
    return judge(wake.read_data(data), amplitude, vddd)


# SEARCH
def bracket(outcomes):
    """Largest amplitude not detected and smallest detected, either None while missing."""
    quiet = [o.amplitude for o in outcomes if not o.detected]
    woken = [o.amplitude for o in outcomes if o.detected]
    low = max(quiet) if quiet else None
    high = min(woken) if woken else None
    if low is not None and high is not None and low >= high:
        raise ValueError(f"{low * 1e6:.4g} uA p-p was not detected but {high * 1e6:.4g} uA p-p was")
    return low, high


def decision_margin(outcomes):
    """Margin at which the comparator's decisions turn, as far as the runs tell, and zero where they allow."""
    quiet = [o.margin for o in outcomes if not o.detected]
    woken = [o.margin for o in outcomes if o.detected]
    low = max(quiet) if quiet else -math.inf
    high = min(woken) if woken else math.inf
    if low >= high:
        return (low + high) / 2
    return min(max(0.0, low), high)


def estimate(outcomes):
    """Amplitude at the decision margin, by a secant through the runs nearest it.

    The baseline before the burst stands for zero amplitude, so one run already gives a chord.
    """
    target = decision_margin(outcomes)
    baseline = sum(o.baseline for o in outcomes) / len(outcomes)
    points = sorted({(0.0, baseline - target), *((o.amplitude, o.margin - target) for o in outcomes)})
    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] >= 0]
    pair = [max(below), min(above)] if below and above else sorted(points, key=lambda p: abs(p[1]))[:2]
    if len(pair) < 2:
        return None
    (a1, m1), (a2, m2) = sorted(pair)
    if a2 == a1 or m2 <= m1:
        return None
    amplitude = a1 - m1 * (a2 - a1) / (m2 - m1)
    return amplitude if amplitude > 0 else None


def closing(low=None, high=None):
    """Amplitude that closes a bracket just inside the resolution with the one end given."""
    ratio = (1 + CLOSE / 2) / (1 - CLOSE / 2)
    return high / ratio if low is None else low * ratio


def next_amplitude(outcomes):
    low, high = bracket(outcomes)
    guess = estimate(outcomes)

    if low is None:
        guess = high / STEP_LIMIT if guess is None else guess * (1 - PLACE)
        return max(min(guess, closing(high=high)), high / STEP_LIMIT)
    if high is None:
        guess = low * STEP_LIMIT if guess is None else guess * (1 + PLACE)
        return min(max(guess, closing(low=low)), low * STEP_LIMIT)

    # Either outcome of a bisection closes a bracket up to twice the resolution.
    middle = (low + high) / 2
    if guess is None or width(low, high) <= 2 * CLOSE:
        return middle
    guess = min(max(guess, low), high)

    # An estimate near one end is tried from that end, so the likely outcome closes the bracket.
    if guess < closing(low=low):
        return closing(low=low)
    if guess > closing(high=high):
        return closing(high=high)
    return guess * (1 + PLACE) if math.log(guess / low) < math.log(high / guess) else guess * (1 - PLACE)


def search(probe, start=START_UA_PP * 1e-6, runs=MAX_RUNS):
    """Brackets the threshold to RESOLUTION with at most runs calls of probe(amplitude, index)."""
    outcomes = []
    amplitude = start
    for index in range(1, runs + 1):
        outcomes.append(probe(amplitude, index))
        low, high = bracket(outcomes)
        if low is not None and high is not None and width(low, high) <= RESOLUTION:
            return Result(tuple(outcomes), low, high)
        amplitude = next_amplitude(outcomes)
    tried = ", ".join(f"{o.amplitude * 1e6:.4g} ({'detected' if o.detected else 'quiet'})" for o in outcomes)
    raise NoBracket(f"no bracket within {RESOLUTION:.0%} after {runs} runs: {tried} uA p-p")


# MODEL AND ERROR
def load_model():
    sys.path.insert(0, str(ROOT))
    import model
    return model.run


def model_threshold(run_model, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_model(workdir)
    except Exception as error:
        raise RuntimeError(f"the model failed: {error!r}") from error
    value = figures.get("threshold_ua_pp") if isinstance(figures, dict) else None
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise RuntimeError(f"the model gave no positive threshold_ua_pp: {value!r}")
    return float(value)


def error_pct(model_ua_pp, transistor_ua_pp):
    if not transistor_ua_pp > 0:
        raise ValueError(f"transistor threshold {transistor_ua_pp!r} is not positive")
    return 100 * abs(model_ua_pp - transistor_ua_pp) / transistor_ua_pp


def main(run_model=None, run_deck=wake.run_deck):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    try:
        # Import the model first so that a missing one costs no transistor run.
        run_model = run_model or load_model()

        def probe(amplitude, index):
            return burst_run(amplitude, index, folder, header, netlist, vddd, run_deck)

        result = search(probe)
        transistor = result.threshold * 1e6
        print(f"threshold_transistor_ua_pp = {transistor:.6g}")
        print(f"transistor_runs = {len(result.outcomes)}")
        print(f"bracket_width_pct = {result.width_pct:.4g}")
        for outcome in result.outcomes:
            state = "detected" if outcome.detected else "quiet"
            print(f"agreement: {outcome.amplitude * 1e6:.5g} uA p-p {state}, margin {outcome.margin * 1e3:.3f} mV",
                  file=sys.stderr)
        sys.stdout.flush()

        modelled = model_threshold(run_model, folder / "model")
        print(f"threshold_model_ua_pp = {modelled:.6g}")
        print(f"threshold_error_pct = {error_pct(modelled, transistor):.4g}")
    except (ImportError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"agreement: {error}")


if __name__ == "__main__":
    main()

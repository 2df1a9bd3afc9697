#!/usr/bin/env python3
"""Whole-receiver tone-burst transients: wake time, false wakes and active current."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ngspice_run import run_deck

ROOT = Path(__file__).resolve().parent.parent
LEAF_BLOCKS = ["bias", "ota", "cmfb_ct", "cmfb_sc", "tia_core_open", "rectifier", "threshold", "comparator"]
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "slow": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}
AMPLITUDES = {"2u": 2e-6, "0u5": 0.5e-6}

# TIMING
# duty rises at 20 ns, so pd falls on the clock edge at 73.5 ns and settle 300 ns later.
DUTY_NS = 20.0
PD_RELEASE_NS = 73.5
SETTLE_FALL_NS = PD_RELEASE_NS + 300.0
FIRST_STROBE_NS = PD_RELEASE_NS + 460.0
LATE_BURST_NS = FIRST_STROBE_NS + 200.0
WATCH_NS = 2000.0
TONE_PERIOD_NS = 100.0
THRESHOLD = 0.5          # fraction of vddd taken as a logic edge

# FIRST COUNTED STROBE
# settle falls with the sequencer's entry into BLANK, and the eighth strobe after it is the first one counted.
BLANK_STROBES = 8
STROBE_PERIOD_NS = 20.0
SAMPLE_LEAD_NS = 0.3     # env - env_ref is read this long before the strobe rises
SETTLED_AFTER_NS = 1500.0

# TWO DUTY CYCLES
# A dark cycle, a sleep of 1.07 us, a cycle with a 2 uA burst from 20 ns before its duty rise, and a
# third duty rise that must clear wake. Rises stay on the 20 ns grid, so every release falls 53.5 ns after one.
CYCLE_DUTY_NS = (DUTY_NS, 2060.0, 3080.0, 3080.0 + WATCH_NS - DUTY_NS, 3080.0 + WATCH_NS + 80.0)
CYCLE_BURST_NS = CYCLE_DUTY_NS[2] - DUTY_NS
CYCLE_STOP_NS = CYCLE_DUTY_NS[4] + 100.0
MIN_SLEEP_NS = 1000.0


@dataclass(frozen=True)
class Run:
    name: str
    amp: float
    t0_ns: float
    ends_at_wake: bool = False     # only its wake time is used
    duty_ns: tuple = (DUTY_NS,)    # duty edges, rising first
    end_ns: float = None

    @property
    def stop_ns(self):
        if self.end_ns is not None:
            return self.end_ns
        return max(self.t0_ns, PD_RELEASE_NS) + WATCH_NS


def settle_crest_start():
    """Burst start that puts a tone crest (the tone starts at its trough) on the fall of settle."""
    offset = (SETTLE_FALL_NS - TONE_PERIOD_NS / 2) % TONE_PERIOD_NS
    return offset if offset < PD_RELEASE_NS else offset - TONE_PERIOD_NS


CYCLES = Run("cycles", 2e-6, CYCLE_BURST_NS, duty_ns=CYCLE_DUTY_NS, end_ns=CYCLE_STOP_NS)
# The long cycles run goes first, so the other four share the second worker with it.
RUNS = [
    CYCLES,
    Run("early_2u", 2e-6, 0.0),
    Run("late_2u", 2e-6, LATE_BURST_NS, ends_at_wake=True),
    Run("crest_0u5", 0.5e-6, settle_crest_start()),
    Run("late_0u5", 0.5e-6, LATE_BURST_NS),
]

RECEIVER = "xharness.xrx"
DUTY = "v(xharness.duty)"
SAVED = ["v(wake)", *(f"v({RECEIVER}.{node})" for node in ("outp", "outn", "env", "env_ref", "strobe_a", "pd_a", "settle_a")),
         "i(vsupply)"]
CYCLE_SAVED = ["v(wake)", DUTY, *(f"v({RECEIVER}.{node})" for node in ("env", "env_ref", "strobe_a", "pd_a", "settle_a"))]
DUTY_PARAMETERS = ("duty_on", "duty_off", "duty_on2", "duty_off2", "duty_on3")


# Every deck starts asleep: duty is low in the operating point, and the receiver then holds pd high there.
def deck(run, header, netlist, sequencer, data, stop_ns=None, saved=SAVED, stop_level=None):
    start = max(run.t0_ns, 0.0)
    stop_ns = run.stop_ns if stop_ns is None else stop_ns
    stop_on_wake = "" if stop_level is None else f"stop when v(wake) > {stop_level:g}\n"
    if len(run.duty_ns) > len(DUTY_PARAMETERS):
        raise ValueError(f"{run.name}: the harness takes at most {len(DUTY_PARAMETERS)} duty edges")
    duty = " ".join(f"{name}={edge:g}n" for name, edge in zip(DUTY_PARAMETERS, run.duty_ns))
    return f"""* cumulus-wake receiver, {run.name}
.include {header}
.include {netlist}
.include benches/receiver_harness.spice
.include benches/photodiode.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["{sequencer}"]
* A 1 Tohm shunt on every node: without it the two-cycle run at fast stopped on a time step at an inner
* node of the replica filter while settle was high. It draws about 1 nA from the whole receiver.
.options method=gear rshunt=1e12

* SUPPLY AND LIGHT
vsupply vdda 0 {{vdd}}
xlight inp inn 0 photodiode amp={run.amp:g} t0={start * 1e-9:g}

* RECEIVER ON ITS BENCH
xharness vdda inp inn wake receiver_harness {duty}

.control
set num_threads=1
save {" ".join(saved)}
{stop_on_wake}tran 0.1n {stop_ns:g}n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata {data} {" ".join(saved)}
.endc
.end
"""


def read_data(path):
    """Columns of an ngspice wrdata file with a header row, as a dict of lists."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header row")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return columns


def first_rise(times, values, level, after=0.0):
    """Time of the first upward crossing of level after a given time, interpolated, or None."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if values[k - 1] < level <= values[k]:
            return times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
    return None


def first_fall(times, values, level, after=0.0):
    negated = [-v for v in values]
    return first_rise(times, negated, -level, after)


def all_rises(times, values, level, after=0.0):
    """Every upward crossing of level later than a given time, interpolated."""
    found = []
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            at = times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
            if at > after:
                found.append(at)
    return found


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not start < stop or start < times[0] or stop > times[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} to {stop:g} lies outside the run")
    area = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
        v_left = values[k - 1] + slope * (left - times[k - 1])
        v_right = values[k - 1] + slope * (right - times[k - 1])
        area += (v_left + v_right) / 2 * (right - left)
    return area / (stop - start)


def value_at(times, values, at):
    """Value of a piecewise-linear waveform at a time inside the run."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"no sample at {at * 1e9:.1f} ns")
    for k in range(1, len(times)):
        if times[k] >= at:
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])


def first_counted_strobe(columns, release, level):
    """Rise of the first strobe that the sequencer counts after a pd release (s)."""
    times = columns["time"]
    settle_fall = first_fall(times, columns[f"v({RECEIVER}.settle_a)"], level, after=release)
    if settle_fall is None:
        raise ValueError(f"settle never falls after the release at {release * 1e9:.1f} ns")
    rises = all_rises(times, columns[f"v({RECEIVER}.strobe_a)"], level, after=settle_fall)[:BLANK_STROBES]
    for count, (earlier, rise) in enumerate(zip([settle_fall, *rises], rises + [None] * BLANK_STROBES), 1):
        if rise is None or rise - earlier > 1.5 * STROBE_PERIOD_NS * 1e-9:
            raise ValueError(f"strobe {count} after the fall of settle at {settle_fall * 1e9:.1f} ns is missing")
        if count == BLANK_STROBES:
            return rise


def margin_at(columns, at):
    """env - env_ref just before a strobe rise (mV)."""
    times = columns["time"]
    sample = at - SAMPLE_LEAD_NS * 1e-9
    env = value_at(times, columns[f"v({RECEIVER}.env)"], sample)
    env_ref = value_at(times, columns[f"v({RECEIVER}.env_ref)"], sample)
    return (env - env_ref) * 1e3


def measure(columns, run, vddd):
    """Wake time from burst start (ns, or None), the mean supply current while powered (mA), and
    env - env_ref at the first counted strobe (mV)."""
    times = columns["time"]
    level = THRESHOLD * vddd
    release = first_fall(times, columns[f"v({RECEIVER}.pd_a)"], level)
    if release is None:
        raise ValueError(f"{run.name}: pd never released")
    woke = first_rise(times, columns["v(wake)"], level, after=release)
    t_wake = None if woke is None else woke * 1e9 - run.t0_ns
    current = -mean_between(times, columns["i(vsupply)"], release, times[-1]) * 1e3
    first_margin = margin_at(columns, first_counted_strobe(columns, release, level))
    return {"t_wake_ns": t_wake, "i_active_ma": current, "pd_release_ns": release * 1e9, "margin_first_mv": first_margin}


def high_between(times, values, level, start, stop):
    """Whether a waveform reaches level anywhere in [start, stop]."""
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    inside += [value_at(times, values, start), value_at(times, values, stop)]
    return max(inside) >= level


def measure_cycles(columns, run, vddd):
    """The two-cycle run: the dark cycle's settling, the sleep, the second cycle's wake and its clearing."""
    times = columns["time"]
    level = THRESHOLD * vddd
    pd, wake_flag = columns[f"v({RECEIVER}.pd_a)"], columns["v(wake)"]

    release = first_fall(times, pd, level)
    if release is None:
        raise ValueError(f"{run.name}: pd never released")
    asleep = first_rise(times, pd, level, after=release)
    second = None if asleep is None else first_fall(times, pd, level, after=asleep)
    if second is None:
        raise ValueError(f"{run.name}: no second release of pd")

    # DARK CYCLE
    first = first_counted_strobe(columns, release, level)
    settled = first + SETTLED_AFTER_NS * 1e-9
    if settled > asleep:
        raise ValueError(f"{run.name}: the dark cycle ends before {SETTLED_AFTER_NS:g} ns after its first counted strobe")
    dark_first, dark_settled = margin_at(columns, first), margin_at(columns, settled)
    dark_woke = high_between(times, wake_flag, level, release, second)

    # SECOND CYCLE AND THE CLEARING RISE
    woke = first_rise(times, wake_flag, level, after=second)
    t_wake = None if woke is None else woke * 1e9 - run.t0_ns
    rises = all_rises(times, columns[DUTY], level)
    cleared = False
    if woke is not None and len(rises) >= 3 and rises[2] > woke:
        fall = first_fall(times, wake_flag, level, after=woke)
        cleared = (fall is not None and fall > rises[2] and wake_flag[-1] < level
                   and first_rise(times, wake_flag, level, after=fall) is None)
    second_ok = t_wake is not None and t_wake <= WATCH_NS
    sleep_ns = (second - asleep) * 1e9
    return {
        "settle_dark_mv": abs(dark_first - dark_settled),
        "margin_dark_first_mv": dark_first,
        "margin_dark_settled_mv": dark_settled,
        "sleep_ns": sleep_ns,
        "t_wake_second_ns": t_wake,
        "margin_second_mv": margin_at(columns, first_counted_strobe(columns, second, level)),
        "cycles_ok": int(not dark_woke and sleep_ns >= MIN_SLEEP_NS and second_ok and cleared),
    }


def combine(results):
    """Figures of the runs: the worse 2 uA wake time, any 0.5 uA wake, the current and first-strobe margin of
    the early 2 uA run, and the two-cycle run's figures."""
    missing = {run.name for run in RUNS} - set(results)
    if missing:
        raise ValueError(f"runs missing: {', '.join(sorted(missing))}")
    figures = {}
    wake_2u = [results[name]["t_wake_ns"] for name in ("early_2u", "late_2u")]
    if all(t is not None for t in wake_2u):
        figures["t_wake_2u_ns"] = max(wake_2u)
    figures["woke_2u"] = int(all(t is not None and t <= WATCH_NS for t in wake_2u))
    figures["woke_0u5"] = int(any(results[name]["t_wake_ns"] is not None and results[name]["t_wake_ns"] <= WATCH_NS
                                  for name in ("crest_0u5", "late_0u5")))
    figures["i_active_ma"] = results["early_2u"]["i_active_ma"]
    figures["margin_2u_mv"] = results["early_2u"]["margin_first_mv"]
    for name, result in results.items():
        if name != CYCLES.name and result["t_wake_ns"] is not None:
            figures[f"t_wake_{name}_ns"] = result["t_wake_ns"]
    cycles = results[CYCLES.name]
    for name in ("settle_dark_mv", "margin_dark_first_mv", "margin_dark_settled_mv", "sleep_ns", "margin_second_mv",
                 "cycles_ok"):
        figures[name] = cycles[name]
    if cycles["t_wake_second_ns"] is not None:
        figures["t_wake_second_ns"] = cycles["t_wake_second_ns"]
    return figures


# HEADER FOR RUNS OUTSIDE SIGNOFF
CORE_BLOCKS = ["ota", "cmfb_ct", "cmfb_sc", "tia_core_open"]
EXTRACTED_CORE = ROOT / "build/extracted/tia_core_open_reduced.spice"


def core_netlist():
    """The extracted core that make extract built, or None when there is none."""
    return EXTRACTED_CORE if EXTRACTED_CORE.exists() else None


def standalone_files(corner, folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    c = CORNERS[corner]
    process = c["process"]
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{c['res']}"),
                ("CAP", f"cap_{c['cap']}"), ("HBT", f"hbt_{c['hbt']}"), ("DIO", f"dio_{process}")]
    header = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    header += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {c['temp']}",
               f".param vdd={c['vdd']}", f".param vddd={c['vdd']}",
               f".include {models.parent.parent.parent}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    core = core_netlist()
    blocks = [block for block in LEAF_BLOCKS if core is None or block not in CORE_BLOCKS]
    cells = [(ROOT / "netlist/sizes.spice").read_text()] + [(ROOT / f"netlist/{block}.spice").read_text() for block in blocks]
    if core is not None:
        cells.append(core.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    osdi = models.parent / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return folder / "header.spice", folder / "cells.spice", c["vdd"]


def sequencer_binary():
    sequencer = ROOT / "build/sequencer"
    if not sequencer.exists():
        raise FileNotFoundError(f"{sequencer} is missing: run make sequencer")
    return sequencer


def simulate(run, folder, header, netlist, vddd):
    data = folder / f"{run.name}.dat"
    # The early 2 uA run keeps going past its wake, because it gives the supply current.
    stop_level = 0.8 * vddd if run.ends_at_wake else None
    saved = CYCLE_SAVED if run is CYCLES else SAVED
    run_deck(run.name, deck(run, header, netlist, sequencer_binary(), data, saved=saved, stop_level=stop_level), folder)
    columns = read_data(data)
    return (measure_cycles if run is CYCLES else measure)(columns, run, vddd), data


def plot(data, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_data(data)
    time = [t * 1e6 for t in columns["time"]]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(time, [p - n for p, n in zip(columns[f"v({RECEIVER}.outp)"], columns[f"v({RECEIVER}.outn)"])], linewidth=0.6)
    axes[0].set_ylabel("TIA out (V)")
    axes[1].plot(time, columns[f"v({RECEIVER}.env)"], label="env")
    axes[1].plot(time, columns[f"v({RECEIVER}.env_ref)"], label="env_ref")
    axes[1].set_ylabel("envelope (V)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(time, columns[f"v({RECEIVER}.strobe_a)"], linewidth=0.4)
    axes[2].set_ylabel("strobe (V)")
    axes[3].plot(time, columns["v(wake)"])
    axes[3].set_ylabel("wake (V)")
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(f"{run.name}, {run.amp * 1e6:g} uA p-p")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--amp", help="burst amplitude for a single run: 2u or 0u5")
    parser.add_argument("--corner", help="corner for a single run: tt, slow or fast")
    args = parser.parse_args()

    if args.amp is not None or args.corner is not None:
        if args.amp not in AMPLITUDES:
            sys.exit(f"wake: AMP={args.amp} is not accepted; use one of: {', '.join(AMPLITUDES)}")
        if args.corner not in CORNERS:
            sys.exit(f"wake: CORNER={args.corner} is not accepted; use one of: {', '.join(CORNERS)}")
        folder = ROOT / "build/wake" / f"{args.corner}_{args.amp}"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vddd = standalone_files(args.corner, folder)
        run = Run(f"early_{args.amp}", AMPLITUDES[args.amp], 0.0)
        result, data = simulate(run, folder, header, netlist, vddd)
        picture = ROOT / "build" / f"wake_{args.corner}_{args.amp}.png"
        plot(data, run, picture)
        woke = result["t_wake_ns"] is not None and result["t_wake_ns"] <= WATCH_NS
        core = core_netlist()
        print(f"corner {args.corner}, burst {args.amp} A p-p from power-up")
        print(f"core: {'extracted, ' + str(core.relative_to(ROOT)) if core else 'schematic, netlist/' + ', netlist/'.join(f'{b}.spice' for b in CORE_BLOCKS)}")
        print(f"woke = {int(woke)}")
        if result["t_wake_ns"] is not None:
            print(f"t_wake_ns = {result['t_wake_ns']:.1f}")
        print(f"i_active_ma = {result['i_active_ma']:.4f}")
        print(f"plot: {picture}")
        return

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    # Two runs at a time, one thread each, keep a corner within its share of the machine.
    with ThreadPoolExecutor(max_workers=int(os.environ.get("WAKE_JOBS", "2"))) as pool:
        futures = {run.name: pool.submit(simulate, run, folder, header, netlist, vddd) for run in RUNS}
        results = {name: future.result()[0] for name, future in futures.items()}
    for name, value in combine(results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from a signoff run, the schematic core runs and the model's logs."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402
from model import equations as eq  # noqa: E402
from model.fit import fit_preamp, fit_soft_max  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
EXTRACTED_MARK = "* tia_core_open, extracted by the project"
CORE_ROWS = ["cm_settle", "cm_loop_pm", "cm_mismatch", "ota_gain", "tia_pm", "input_noise"]
NUMBER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

BLOCK_DIAGRAM = """\
            vdda                                              vddd
             |                                                  |
 inp  --+--[ TIA core: folded-cascode OTA, Rf || Cf ]--outp--[ AC coupling ]--[ preamp ]--[ soft-max pair ]--[ RC ]-- env
 inn  --+--[ hybrid CMFB: SC hold at vref + CT gm  ]--outn         replica: vthp/vthn --[ preamp ]--[ pair ]--[ RC ]-- env_ref
             |                                                                                   |
        [ beta-multiplier bias ]--ib_ota ib_cm ib_rect ib_thr        [ threshold string ]-- thr0 thr1 thr2
                                                                                                 |
 clk, duty, rst_n --[ sequencer (RTL) ]-- pd cmrst settle strobe_en --> [ StrongARM comparator: env vs env_ref ]--det
                           |
                          wake
"""

CHANGES = """\
The technique is the folded-cascode amplifier with dual-mode (switched-capacitor plus continuous-time) common-mode feedback of "Overview of fully differential op-amp circuit design" (sections 2.1 and 2.2), carried to 1.2 V sg13_lv devices. These parts differ from it:

- Gain boosting (section 2.3) is dropped for headroom. At 1.08 V the booster amplifiers would need the range that the cascodes use, and plain cascodes on flat references already give the OTA gain row its margin on the extracted core (table above).
- The class-AB output stage (section 4.2) is dropped. The TIA drives only the rectifier's 0.5 pF coupling capacitors, and a class-A folded output settles within the 300 ns budget inside the current row.
- The MOS zero-nulling resistor (section 3.1) is dropped. There is no second stage to compensate, the TIA loop is set by Cf across Rf, and the common-mode loop by the CT path's 10 kohm kit resistor in series with 2 pF, both of which follow their corners.
- The hybrid loop is kept. At wake its continuous-time path restores the output common mode within the settling time, while its switched-capacitor path holds it to the 0.45 V bench reference to a few millivolts.
- The sinks are split 75 and 10 uA (close to 90/10) between the SC and CT paths instead of 70/30, which put the CT crossover near 170 MHz. The SC path samples on 15 fF with 25 fF hold capacitors, because a 500 fF capacitor refreshed at 50 MHz loads each output with 40 kohm.
- The output common mode is low, 0.45 V, which keeps the PMOS input pair and its tail saturated at 1.08 V and -40 C.
"""


def commit_of(folder):
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"datasheet: {folder} is not a git checkout, so the run cannot be named")
    return done.stdout.strip()


# ROWS AND VALUES
def rows():
    """Every row of the configuration, locked and the project's own, in file order."""
    found = []
    for path in ["signoff/receiver.limits.toml", "signoff/receiver.toml"]:
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def read_values(path):
    """values.csv as {row: {where: [values]}}, with the netlist label signoff gave."""
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make signoff first")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                number = float(line["value"])
            except (KeyError, ValueError):
                sys.exit(f"datasheet: {path}: unreadable line {line}")
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(number)
    return merge_samples(values)


def merge_samples(values):
    """Rows judged on every sample ("tt sample 3") become one band a corner ("tt, 8 samples")."""
    merged = {}
    for row, places in values.items():
        for where, numbers in places.items():
            match = re.match(r"^(\S+) sample \d+$", where)
            if not match:
                merged.setdefault(row, {})[where] = numbers
                continue
            key = match.group(1)
            merged.setdefault(row, {}).setdefault(key, []).extend(numbers)
    for row, places in merged.items():
        for where in list(places):
            counted = [w for w in values[row] if re.match(rf"^{re.escape(where)} sample \d+$", w)]
            if counted:
                numbers = places.pop(where)
                places[f"{where}, {len(counted)} sample{'s' * (len(counted) > 1)}"] = [min(numbers), max(numbers)]
    return merged


def corner_of(where):
    return where.split(",")[0].strip()


def bench_runs(run, bench, corner):
    return sorted((run / "spec" / bench).glob(f"{corner}*"))


def source(run, row):
    """model, extracted or schematic, from the netlists that the row's runs simulated."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in ("sequencer", "flow"):
        return {"sequencer": "RTL", "flow": "stock flow"}[bench]
    folders = [folder for corner in CORNERS for folder in bench_runs(run, bench, corner)]
    if not folders:
        return "not run"
    marked = [EXTRACTED_MARK in (folder / "cells.spice").read_text() for folder in folders
              if (folder / "cells.spice").is_file()]
    kind = "extracted" if marked and all(marked) else "schematic"
    return "model vs transistors, extracted core" if bench == "agreement" else kind


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}" if row["min"] != row["max"] else f"{row['min']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, numbers):
    """Distance to the nearer limit, negative when missed."""
    distances = []
    if "min" in row:
        distances.append(min(numbers) - row["min"])
    if "max" in row:
        distances.append(row["max"] - max(numbers))
    return min(distances)


def number_text(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def figure_text(numbers):
    def one(value):
        return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"

    if len(numbers) == 2 and min(numbers) != max(numbers):
        return f"{one(min(numbers))} to {one(max(numbers))}"
    return one(numbers[0])


def performance_table(run, values):
    lines = ["| Row | Figure | Limit | Corner | Value | Margin | From |", "|---|---|---|---|---|---|---|"]
    for row in rows():
        kind = source(run, row)
        label = f"{row['name']}{' (stretch)' if row.get('stretch') else ''}"
        measured = values.get(row["name"], {})
        if not measured:
            lines.append(f"| {label} | {row['about']} | {limit_text(row)} | | not measured | | {kind} |")
            continue
        for where, numbers in measured.items():
            lines.append(f"| {label} | {row['about']} | {limit_text(row)} | {where} | {figure_text(numbers)} "
                         f"| {number_text(margin(row, numbers))} | {kind} |")
    return "\n".join(lines)


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = NUMBER.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def schematic_values(folder, bench, figure):
    """Per corner (or band over samples) from a signoff sim run with --schematic."""
    found = {}
    for corner in CORNERS:
        numbers = []
        for run in bench_runs(folder, bench, corner):
            log = run / "run.log"
            if not log.is_file():
                sys.exit(f"datasheet: {log} is missing")
            figures = read_figures(log)
            if figure not in figures:
                sys.exit(f"datasheet: {log} printed no {figure}")
            numbers.append(figures[figure])
        if len(numbers) == 1:
            found[corner] = numbers
        elif len(numbers) > 1:
            mean = sum(numbers) / len(numbers)
            sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1))
            found[f"{corner}, 3sigma of {len(numbers)} samples"] = [mean - 3 * sigma, mean + 3 * sigma]
    return found


def core_table(run, values, schematic):
    lines = ["| Row | Limit | Corner | Schematic | Extracted |", "|---|---|---|---|---|"]
    for row in rows():
        if row["name"] not in CORE_ROWS:
            continue
        bench, figure = row["figure"].split(".")
        drawn = values.get(row["name"], {})
        drawn_kind = source(run, row)
        if drawn and drawn_kind != "extracted":
            sys.exit(f"datasheet: the runs of {row['name']} did not all simulate the extracted core")
        plain = {}
        for folder in schematic:
            plain.update(schematic_values(folder, bench, figure) if (folder / "spec" / bench).is_dir() else {})
        for where in drawn:
            key = where if where in plain else corner_of(where)
            sch = figure_text(plain[key]) if key in plain else "not run"
            lines.append(f"| {row['name']} | {limit_text(row)} | {where} | {sch} | {figure_text(drawn[where])} |")
    return "\n".join(lines)


# CURVES
def plot_wake(run, out, plt):
    data = run / "spec" / "wake" / "tt" / "early_2u.dat"
    columns = read_wrdata(data)
    time = [t * 1e9 for t in columns["time"]]
    rx = "xharness.xrx."
    figure, axes = plt.subplots(4, 1, figsize=(6.5, 5.2), sharex=True)
    axes[0].plot(time, columns[f"v({rx}outp)"], label="outp", linewidth=0.6)
    axes[0].plot(time, columns[f"v({rx}outn)"], label="outn", linewidth=0.6)
    axes[0].set_ylabel("TIA (V)")
    axes[1].plot(time, columns[f"v({rx}env)"], label="env", linewidth=0.8)
    axes[1].plot(time, columns[f"v({rx}env_ref)"], label="env_ref", linewidth=0.8)
    axes[1].set_ylabel("envelope (V)")
    axes[2].plot(time, columns[f"v({rx}strobe_a)"], linewidth=0.4)
    axes[2].set_ylabel("strobe (V)")
    axes[3].plot(time, columns["v(wake)"], linewidth=0.8)
    axes[3].set_ylabel("wake (V)")
    axes[3].set_xlabel("time (ns)")
    for axis in axes[:2]:
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title("2 uA p-p burst from power-up, tt, extracted core (wake bench, early_2u)", fontsize=8)
    save(figure, out / "datasheet_wake.png")


def read_wrdata(path):
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            sys.exit(f"datasheet: {path}: garbled line")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def read_pairs(path):
    """wrdata without a header: x, y pairs, one pair a vector."""
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing")
    rows_read = [[float(field) for field in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return [[row[2 * k + 1] for row in rows_read] for k in range(len(rows_read[0]) // 2)], [row[0] for row in rows_read]


def plot_settle(run, out, plt):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        (error,), time = read_pairs(run / "spec" / "cm_settle" / corner / "cm_settle_dark.txt")
        axis.plot([t * 1e9 for t in time], [e * 1e3 for e in error], label=corner, linewidth=0.8)
    axis.axvline(400, color="0.5", linestyle="--", linewidth=0.8)
    for limit in (-20, 20):
        axis.axhline(limit, color="0.6", linestyle=":", linewidth=0.8)
    finish(figure, axis, "time (ns), pd released at 100 ns", "output CM - 0.45 V (mV)",
           "Output common mode after release, dark input, extracted core (cm_settle)", out / "datasheet_cm_settle.png")


def plot_loops(run, out, plt):
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.6), sharex="col")
    for column, (bench, name, title) in enumerate([("cm_loop", "cm_loop_gain.txt", "common-mode loop (cm_loop)"),
                                                     ("tia_loop", "tia_loop_gain.txt", "TIA loop (tia_loop)")]):
        for corner in CORNERS:
            (magnitude, phase), frequency = read_pairs(run / "spec" / bench / corner / name)
            axes[0][column].semilogx(frequency, magnitude, label=corner, linewidth=0.8)
            axes[1][column].semilogx(frequency, phase, label=corner, linewidth=0.8)
        axes[0][column].axhline(0, color="0.5", linewidth=0.6)
        axes[0][column].set_title(f"{title}, extracted core", fontsize=8)
        axes[1][column].set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    axes[0][0].legend(fontsize=7)
    save(figure, out / "datasheet_loops.png")


def plot_codes(run, out, plt):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        figures = read_figures(run / "spec" / "threshold" / corner / "run.log")
        try:
            codes = [figures[f"vt_code{code}_mv"] for code in range(8)]
        except KeyError as missing:
            sys.exit(f"datasheet: the threshold run at {corner} printed no {missing}")
        axis.plot(range(8), codes, marker="o", label=corner, linewidth=0.8)
    finish(figure, axis, "code (thr2 thr1 thr0)", "V_T (mV)",
           "Threshold voltage against the 3-pin code (threshold bench)", out / "datasheet_threshold_code.png")


def plot_law(run, out, plt):
    folder = run / "spec" / "model" / "tt"
    figures = read_figures(folder / "command.log")
    names = ["v(outp)", "v(outn)", "v(xrect.cp)", "v(xrect.cn)", "v(xrect.sig_op)", "v(xrect.sig_on)",
             "v(xrect.ref_op)", "v(xrect.ref_on)", "v(xrect.sig_s)", "v(xrect.ref_s)", "v(env)", "v(vthp)", "v(vthn)"]
    points = blocks.law_points(blocks.read_table(folder / "law.dat", names, minimum_rows=100))
    limit, scale, tone_gain = fit_preamp(points["coupled"], points["preamp"], points["vt"], points["x_ref"])
    law, _ = fit_soft_max(points["coupled"], points["rise"], limit, scale, tone_gain)
    z_t, couple = figures["zt_10meg_kohm"] * 1e3, figures["couple_gain"]
    chain_offset = figures["chain_offset_mv"] * 1e-3

    measured = [eq.threshold_current(a, z_t, couple) * 1e6 for a in points["coupled"]]
    top = max(points["coupled"]) * 1.05
    amplitudes = [top * k / 200 for k in range(201)]
    reference = float(np.ravel(eq.reference_envelope(points["vt"], law))[0]) + chain_offset
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.plot([eq.threshold_current(a, z_t, couple) * 1e6 for a in amplitudes],
              [float(eq.tone_envelope(a, law)[0]) * 1e3 for a in amplitudes], label="model law", linewidth=1)
    axis.plot(measured, [r * 1e3 for r in points["rise"]], "o", label="transistors (law run)", markersize=4)
    axis.axhline(reference * 1e3, color="0.4", linestyle="--", linewidth=0.8, label="replica level at code 4")
    axis.axvline(figures["threshold_ua_pp"], color="0.6", linestyle=":", linewidth=0.8, label="model threshold")
    finish(figure, axis, "photocurrent tone (uA p-p), referred through |Z_T| and the coupling", "envelope rise (mV)",
           "Detector law at tt: model against the rectifier's transistor run", out / "datasheet_detector_law.png")
    return figures


def finish(figure, axis, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# DOCUMENT
def pins():
    text = (ROOT / "doc" / "receiver.md").read_text()
    match = re.search(r"## Ports\n\n(\|.*?)\n\n", text, re.S)
    if not match:
        sys.exit("datasheet: the receiver note has no Ports table")
    return match.group(1)


def model_table(run):
    names = ["threshold_ua_pp", "false_wakes_ppm", "zt_10meg_kohm", "couple_gain", "vt_mv", "preamp_dc_gain",
             "law_width_mv", "chain_offset_mv", "margin_mv", "cmp_offset_mv", "cmp_noise_mv", "env_noise_mv",
             "tia_noise_na", "tau_couple_ns", "tau_filter_ns", "margin_sigma"]
    per_corner = {}
    for corner in CORNERS:
        log = run / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"datasheet: {log} is missing")
        per_corner[corner] = read_figures(log)
    lines = ["| Model figure | tt | slow | fast |", "|---|---|---|---|"]
    for name in names:
        cells = [f"{per_corner[corner][name]:.4g}" if name in per_corner[corner] else "-" for corner in CORNERS]
        lines.append(f"| {name} | {' | '.join(cells)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "receiver",
                        help="signoff's folder of the receiver's last run")
    parser.add_argument("--schematic", type=Path, nargs="+", required=True,
                        help="--out folders of signoff sim --schematic runs of the core benches")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--commit", help="commit of the signoff run, when it was made in another checkout")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = read_values(args.run / "spec" / "values.csv")
    commit = args.commit or commit_of(ROOT)
    plot_wake(args.run, args.out, plt)
    plot_settle(args.run, args.out, plt)
    plot_loops(args.run, args.out, plt)
    plot_codes(args.run, args.out, plt)
    plot_law(args.run, args.out, plt)

    text = f"""# cumulus-wake datasheet

Generated by scripts/datasheet.py (`make datasheet`) from signoff's table (spec/values.csv), the bench logs and the model's logs of `make signoff`, run by `bash .ci/run` on a clean clone of commit {commit}, and from `signoff sim --schematic` runs of the core benches on the circuits of that commit. Edit the script, not this file.

cumulus-wake is an optical signal-detect wake-up receiver on IHP SG13G2 (sg13_lv, 1.2 V). While a link sleeps, a duty-cycle pulse powers it up, it settles within 300 ns, and it raises `wake` when a photodiode delivers a 10 MHz tone of 2 uA p-p riding on half that mean. A 0.5 uA p-p tone does not wake it. The front end is a resistive-feedback TIA on a fully differential folded-cascode OTA with hybrid (switched-capacitor plus continuous-time) common-mode feedback, followed by an AC-coupled full-wave envelope detector with a replica chain, a strobed StrongARM comparator against a threshold set by three pins, a beta-multiplier bias and a SystemVerilog sequencer.

## Pins

{pins()}

## Block diagram

```
{BLOCK_DIAGRAM}```

## Performance

Every row of the specification and of the project at every corner where it is judged. Corners: tt (27 C, 1.2 V), slow (ss, 1.08 V, -40 C, passives wcs), fast (ff, 1.32 V, 85 C, passives bcs). "From" says whether the figure comes from the model, from the sequencer's RTL or its stock flow, from schematics with estimated wire loads, or with the TIA core extracted from its layout (build/extracted/tia_core_open_reduced.spice, which signoff's own table calls schematic). The margin is the distance to the nearer limit in the row's unit. Every figure here is from `make signoff` on commit {commit}.

{performance_table(args.run, values)}

## The core on the schematic and extracted

The extracted column is from `make signoff` and the schematic column from `signoff sim signoff/receiver.toml BENCH --schematic`, both on commit {commit}.

{core_table(args.run, values, args.schematic)}

## Model

Parameters and figures of the model of errors and noise, from the model bench's nominal run at each corner in `make signoff` on commit {commit}. The model and its block runs are described in the model note.

{model_table(args.run)}

## Changes from the reference design

{CHANGES}
## Curves

Each plot is drawn from the runs of `make signoff` on commit {commit}.

![Wake transient](datasheet_wake.png)

![Detector law](datasheet_detector_law.png)

![Output common mode after release](datasheet_cm_settle.png)

![Loop gains](datasheet_loops.png)

![Threshold against code](datasheet_threshold_code.png)

![Drawn TIA core](core_layout.png)
"""
    (args.out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {args.out / 'datasheet.md'} from commit {commit}")


if __name__ == "__main__":
    main()

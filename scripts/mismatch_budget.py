#!/usr/bin/env python3
"""Spread of the detection threshold block by block: each block's mismatch alone, the others' switched off."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import samples  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = "detector_mismatch"
BODY = ROOT / "benches/detector_mismatch.spice"
FIGURE = "threshold_ua_pp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MISMATCHED = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}

# BLOCKS
# Each block is a set of (cell, instance pattern). A device that no block names belongs to "rest",
# with the bench's own devices and every kit cell, so the blocks add up to the whole circuit.
BLOCKS = {
    "comparator": [("comparator", r".*")],
    "preamps": [("rectifier", r"x(msa|msb|mst\d+|rsp\d+|rsn\d+|mra|mrb|mrt\d+|rrp\d+|rrn\d+)")],
    "detector_pairs": [("rectifier", r"x(msd\d+|mrd\d+|rsf\d+|rrf\d+|csf|crf|msb\d+|mrb\d+)")],
    "threshold_string": [("threshold", r".*"), ("rectifier", r"xrt[pn]\d+")],
    "bias": [("bias", r".*"), ("rectifier", r"x(mp[0126]|mn[013]|rvb)")],
    "rest": [],
}


def split_device(line):
    """(instance, head, tail) of a device line with a mismatch draw, head ending before any comment, or None."""
    code, comment = re.match(r"(.*?)(\s+(?:;|\$\s).*)?$", line.rstrip("\n")).groups()
    words = code.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2 or positional[-1].lower() not in MISMATCHED:
        return None
    return words[0].lower(), code, comment or ""


def block_of(cell, instance):
    for block, members in BLOCKS.items():
        if any(cell == member_cell and re.fullmatch(pattern, instance) for member_cell, pattern in members):
            return block
    return "rest"


def quieted(text, keeps):
    """The netlist with mm_ok=0 on every device with a mismatch draw for which keeps(instance) is false."""
    lines, kept, quiet = [], 0, 0
    for line in text.split("\n"):
        device = split_device(line)
        if device and not keeps(device[0]):
            line = f"{device[1]} mm_ok=0{device[2]}"
            quiet += 1
        elif device:
            kept += 1
        lines.append(line)
    return "\n".join(lines), kept, quiet


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(entry) for entry in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(entry)}" for key, entry in value.items()) + "}"
    return repr(value)


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def write_block(block, folder):
    """Copies of the cells, the bench and the kit cells with only this block's mismatch on, and their configuration."""
    configuration = tomllib.loads((ROOT / "signoff/receiver.toml").read_text())
    limits = tomllib.loads((ROOT / configuration["include"]).read_text())
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}

    cells = []
    for cell in configuration["cell"]:
        copies = []
        for source in cell["schematic"]:
            text, kept, quiet = quieted((ROOT / source).read_text(), lambda instance: block_of(cell["name"], instance) == block)
            counts[cell["name"]] = [a + b for a, b in zip(counts.get(cell["name"], [0, 0]), (kept, quiet))]
            copy = folder / "cells" / cell["name"] / Path(source).name
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(text)
            copies.append(str(copy.relative_to(ROOT)))
        copied = {"name": cell["name"], "schematic": copies}
        # A drawn cell is simulated from its extraction, which is quieted like a schematic. Its devices
        # belong to no block, so their mismatch stays on only in "rest".
        if "extracted" in cell:
            text, kept, quiet = quieted((ROOT / cell["extracted"]).read_text(), lambda instance: block == "rest")
            counts[cell["name"]] = [kept, quiet]
            copy = folder / "cells" / cell["name"] / Path(cell["extracted"]).name
            copy.write_text(text)
            copied |= {"layout": cell["layout"], "extracted": str(copy.relative_to(ROOT))}
        cells.append(copied)

    bench = next(entry for entry in configuration["bench"] if entry["name"] == BENCH)
    text, kept, quiet = quieted(BODY.read_text(), lambda instance: block == "rest")
    counts["bench"] = [kept, quiet]
    used = {word.lower() for word in re.findall(r"(?m)^x.*\s(\w+)\s*$", re.sub(r"\s\w+=\S+", "", text))}
    used |= set(bench["cell"])
    counts = {name: count for name, count in counts.items() if name in used or name == "bench"}
    deck = folder / BODY.name
    deck.write_text(text)
    for part in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if (ROOT / part).exists() and any(map(split_device, (ROOT / part).read_text().split("\n"))):
            raise ValueError(f"{part} holds devices with a mismatch draw, which this study does not copy")

    includes = []
    for path in configuration["spice"]["include"]:
        if path != STDCELLS or block == "rest":
            includes.append(path)
            continue
        real = Path(path.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
        text, _, _ = quieted(real.read_text(), lambda instance: False)
        (folder / real.name).write_text(text)
        includes.append(str((folder / real.name).relative_to(ROOT)))

    lines = [f"# Generated by scripts/mismatch_budget.py: the receiver's cells with only the {block} block's mismatch on", ""]
    lines += [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    lines += toml_table("[models]", limits["models"])
    lines += toml_table("[spice]", configuration["spice"] | {"include": includes})
    for corner in limits["corner"]:
        lines += toml_table("[[corner]]", corner)
    for cell in cells:
        lines += toml_table("[[cell]]", cell)
    lines += toml_table("[[bench]]", bench | {"command": f"{bench['command']} --body {deck.relative_to(ROOT)}"})
    path = folder / f"budget_{block}.toml"
    path.write_text("\n".join(lines))
    return path, counts


def run_block(block, folder, corner, count, jobs):
    config, counts = write_block(block, folder)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", corner, "--samples", str(count),
               "-j", str(jobs), "--out", str((folder / "runs").relative_to(ROOT))]
    print(" ".join(command), flush=True)
    with open(folder / "sim.txt", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    values, failures = samples.read_samples_and_failures(folder / "runs", BENCH, FIGURE)
    if len(values) + len(failures) != count:
        raise ValueError(f"{block}: {len(values) + len(failures)} samples found, {count} run")
    return values, failures, counts, " ".join(command)


def table(results, whole, whole_command):
    """The budget as Markdown: each block's sigma, their root-sum-square and the whole circuit's.
    results is {block: {summary, devices, command, failures}}, whole is {summary, failures} or None."""
    lines = ["| Block | Devices with mismatch on | Samples | Failed runs | Mean (uA p-p) | Sigma (uA p-p) | Share of the variance |",
             "|---|---|---|---|---|---|---|"]
    variance = sum(result["summary"].sigma ** 2 for result in results.values())
    for block, result in results.items():
        summary = result["summary"]
        lines.append(f"| {block} | {result['devices']} | {summary.count} | {len(result['failures'])} | {summary.mean:.4f} | "
                     f"{summary.sigma:.4f} | {100 * summary.sigma ** 2 / variance:.0f}% |")
    rss = samples.root_sum_square([result["summary"].sigma for result in results.values()])
    lines.append(f"| root-sum-square of the blocks | | | | | {rss:.4f} | |")
    if whole is not None:
        summary = whole["summary"]
        lines.append(f"| whole circuit | all | {summary.count} | {len(whole['failures'])} | {summary.mean:.4f} | {summary.sigma:.4f} | |")
        lines += ["", f"Root-sum-square against the whole circuit: {rss / summary.sigma:.3f}."]
    failed = [(block, sample, why) for block, result in (results | {"whole circuit": whole or {"failures": {}}}).items()
              for sample, why in result["failures"].items()]
    if failed:
        lines += ["", "Failed runs, left out of the statistics:", ""] + [f"- {block}, sample {sample}: {why}" for block, sample, why in failed]
    lines += ["", "Commands:", ""] + [f"    {result['command']}" for result in results.values()]
    if whole_command:
        lines.append(f"    {whole_command}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30, help="samples a block")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks to run, with commas between them")
    parser.add_argument("--whole", help="--out folder of the whole circuit's run of the same bench and corner")
    parser.add_argument("--whole-command", default="", help="the command that made --whole, for the table")
    parser.add_argument("--out", default="build/mismatch/budget")
    args = parser.parse_args()

    chosen = args.blocks.split(",")
    if unknown := [block for block in chosen if block not in BLOCKS]:
        sys.exit(f"mismatch_budget: no block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    out = (ROOT / args.out).resolve()
    results = {}
    for block in chosen:
        values, failures, counts, command = run_block(block, out / block, args.corner, args.samples, args.jobs)
        devices = sum(kept for kept, _ in counts.values())
        results[block] = {"summary": samples.summarize(values), "devices": devices, "command": command, "failures": failures}
        summary = results[block]["summary"]
        print(f"{block}: {devices} devices, {summary.count} samples, {len(failures)} failed, mean {summary.mean:.4f}, "
              f"sigma {summary.sigma:.4f} uA p-p", flush=True)
    whole = None
    if args.whole:
        values, failures = samples.read_samples_and_failures(ROOT / args.whole, BENCH, FIGURE)
        whole = {"summary": samples.summarize(values), "failures": failures}
    text = table(results, whole, args.whole_command)
    (out / "budget.md").write_text(text)
    print(text, end="")
    if any(result["failures"] for result in [*results.values(), whole or {"failures": {}}]):
        sys.exit("mismatch_budget: some runs failed; the table leaves them out and lists them")


if __name__ == "__main__":
    main()

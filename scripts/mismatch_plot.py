#!/usr/bin/env python3
"""Histogram of one figure over the samples of a signoff mismatch run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import samples  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="--out folder of the signoff sim run")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--label", required=True, help="axis label, with the unit")
    parser.add_argument("--title", required=True, help="what was run, for the plot's title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    values, failures = samples.read_samples_and_failures(args.run, args.bench, args.figure)
    summary = samples.summarize(values)
    failed = f", {len(failures)} failed run{'s' * (len(failures) > 1)} left out" if failures else ""

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.hist(list(values.values()), bins=max(5, min(30, len(values) // 4)), color="0.6", edgecolor="0.2")
    axes.axvline(summary.mean, color="black", linewidth=1)
    for edge in summary.band:
        axes.axvline(edge, color="black", linewidth=1, linestyle="--")
    axes.set_xlabel(args.label)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{args.title}\n{summary.count} samples, mean {summary.mean:.4g}, sigma {summary.sigma:.3g}\n"
                   f"3 sigma band dashed{failed}", fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=100)
    print(f"{args.out}: {summary.count} samples of {args.bench}.{args.figure}{failed}")


if __name__ == "__main__":
    main()

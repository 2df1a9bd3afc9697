"""Per-sample figures of a signoff mismatch run, and their statistics."""

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    lowest: tuple      # (sample, value)
    highest: tuple

    @property
    def band(self):
        return self.mean - 3 * self.sigma, self.mean + 3 * self.sigma

    @property
    def farthest(self):
        """The extreme sample farther from the mean; the lower one on a tie."""
        low, high = self.lowest, self.highest
        return high if high[1] - self.mean > self.mean - low[1] else low


def sample_number(folder_name):
    """signoff names a run folder after its point, for example slow_sample_17 or tt_temp_85_sample_3."""
    match = re.search(r"_sample_(\d+)$", folder_name)
    if not match:
        raise ValueError(f"{folder_name}: not the folder of a mismatch sample")
    return int(match[1])


def read_value(log, figure):
    """The one value printed as 'figure = number' in a run's log."""
    found = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(\S+)\s*$", Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: {figure} printed {len(found)} times, expected once")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise ValueError(f"{log}: {figure} = {found[0]} is not a finite number")
    return float(found[0])


def run_folders(out, bench):
    folders = sorted((Path(out) / "spec" / bench).glob("*_sample_*"), key=lambda folder: sample_number(folder.name))
    if not folders:
        raise ValueError(f"{out}: no sample of bench {bench}")
    for folder in folders:
        logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
        if not logs:
            raise ValueError(f"{folder}: no run log")
        yield sample_number(folder.name), logs[0]


def read_samples(out, bench, figure):
    """{sample: value} from the run folders that `signoff sim ... --out OUT --samples N` left for one bench."""
    return {sample: read_value(log, figure) for sample, log in run_folders(out, bench)}


def read_samples_and_failures(out, bench, figure):
    """As read_samples, but a run that stopped on an ngspice error is returned in a second dict,
    {sample: the error}, instead of failing the whole read. Such a run is void even where it printed
    a value, because the value then comes from a transient cut short (signoff voids it too)."""
    values, failures = {}, {}
    for sample, log in run_folders(out, bench):
        text = Path(log).read_text(errors="replace")
        error = re.search(r"(?m)^.*(Timestep too small|simulation\(s\) aborted|^Error\b).*$", text)
        if error:
            failures[sample] = error[0].strip()
        else:
            values[sample] = read_value(log, figure)
    return values, failures


def summarize(values):
    """Mean, sample standard deviation and both extremes of {sample: value}; two samples at least."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples: a spread needs two at least")
    numbers = list(values.values())
    lowest = min(values.items(), key=lambda item: (item[1], item[0]))
    highest = max(values.items(), key=lambda item: (item[1], -item[0]))
    return Summary(len(numbers), statistics.fmean(numbers), statistics.stdev(numbers), lowest, highest)


def root_sum_square(sigmas):
    if not sigmas or any(sigma < 0 or not math.isfinite(sigma) for sigma in sigmas):
        raise ValueError(f"root-sum-square of {sigmas}: needs finite sigmas, none negative")
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))

"""Spread of a bench's figures over the mismatch samples of `signoff sim --samples`.

Each sample runs in its own folder, spec/BENCH/GROUP_sample_N, and the bench's
post leaves its output there in post.log: one 'name = value' line a figure, or
the reason that it printed none. signoff's values.csv can't serve here, because
it drops every sample of a row as soon as one sample gives no figure.
"""
import math
import pathlib
import re
import sys

import numpy as np

from .data import MeasureError

SAMPLE_FOLDER = re.compile(r"^(?P<group>.+)_sample_(?P<number>[0-9]+)$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)\s*$")


def sample_figures(path, names):
    """The named figures of one sample's post.log, or None where it gave no figure."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            if any(line.strip().startswith(name) for name in names):
                raise MeasureError(f"{path}:{number}: unreadable figure line '{line.strip()}'")
            continue
        name = match["name"]
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value of {name}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        found[name] = value
    if not found:
        return None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: prints {', '.join(sorted(found))} but not {', '.join(missing)}")
    return found


def sample_folders(run, bench):
    """(group, sample number, folder) of every mismatch sample of a bench's run, at least one."""
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: missing")
    found = []
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(entry.name)
        if entry.is_dir() and match:
            found.append((match["group"], int(match["number"]), entry))
    if not found:
        raise MeasureError(f"{folder}: no mismatch sample")
    return found


def bench_samples(run, bench, names):
    """Per group (corner and conditions): the sample count and each sample's figures."""
    groups = {}
    for group, number, entry in sample_folders(run, bench):
        groups.setdefault(group, []).append((number, sample_figures(entry / "post.log", names)))
    return {group: [figures for _, figures in sorted(samples)] for group, samples in groups.items()}


def statistics(values):
    values = np.asarray(values, dtype=float)
    sigma = float(values.std(ddof=1)) if values.size > 1 else math.nan
    return float(values.mean()), sigma, float(values.min()), float(values.max())


def summary_rows(run, bench, names):
    """Rows of group, figure, samples, samples without a figure, mean, sigma, lowest, highest."""
    rows = []
    for group, samples in bench_samples(run, bench, names).items():
        valid = [figures for figures in samples if figures is not None]
        void = len(samples) - len(valid)
        for name in names:
            if valid:
                mean, sigma, low, high = statistics([figures[name] for figures in valid])
            else:
                mean = sigma = low = high = math.nan
            rows.append((group, name, len(samples), void, mean, sigma, low, high))
    return rows


def table(rows):
    lines = [
        "| Run | Figure | Samples | No figure | Mean | Sigma | Lowest | Highest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for group, name, count, void, *numbers in rows:
        cells = ["" if math.isnan(number) else f"{number:.6g}" for number in numbers]
        lines.append(f"| {group} | {name} | {count} | {void} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m measure.spread BENCH FIGURE[,FIGURE...] RUN_FOLDER...", file=sys.stderr)
        return 2
    bench, names, runs = argv[0], argv[1].split(","), argv[2:]
    rows = []
    try:
        for run in runs:
            rows.extend(summary_rows(run, bench, names))
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    voids = sorted({(group, count, void) for group, _, count, void, *_ in rows if void})
    for group, count, void in voids:
        print(f"{bench} {group}: {void} of {count} samples gave no figure", file=sys.stderr)
    return 1 if voids else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Spread of the quadrature spacings over the mismatch samples of one sign-off run."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from bench import measure
from bench.div2 import SPACINGS

LEAST_SEEDS = 10
ROW_FIGURE = "spec.quadrature"
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


def row_figure(report):
    """The quadrature row's worst figure in a signoff report.json."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {report}: {error}") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or ROW_FIGURE not in figures:
        raise ValueError(f"{report} holds no {ROW_FIGURE} figure")
    return measure._number(figures[ROW_FIGURE], ROW_FIGURE)


def sample_spacings(folder):
    """Each sample's four spacings in degrees, keyed by its corner and seed, from the div2 runs in folder.

    The report keeps only the row's worst figure, so the spacings are read from the logs of the bench's
    runs that signoff keeps beside it. Runs without mismatch are left out. Every corner's seeds must run
    from 1 without a gap.
    """
    runs = Path(folder) / "spec" / "div2"
    samples = sorted(path for path in runs.glob("*_sample_*") if path.is_dir()) if runs.is_dir() else []
    if not samples:
        raise ValueError(f"no mismatch samples of div2 in {runs}")
    found = {}
    for sample in samples:
        match = SAMPLE.match(sample.name)
        if not match:
            raise ValueError(f"cannot read the seed of {sample}")
        log = sample / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise ValueError(f"cannot read {log}: {error}") from None
        try:
            values = measure.read_values(text, [f"{name}_deg" for name in SPACINGS])
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
        found[match.group(1), int(match.group(2))] = [values[f"{name}_deg"] for name in SPACINGS]
    for corner in sorted({corner for corner, _ in found}):
        seeds = sorted(seed for name, seed in found if name == corner)
        if seeds != list(range(1, len(seeds) + 1)):
            raise ValueError(f"the seeds at {corner} are {seeds}, not 1 to {len(seeds)}")
        if len(seeds) < LEAST_SEEDS:
            raise ValueError(f"{len(seeds)} seeds at {corner}, need at least {LEAST_SEEDS}")
    return found


def spread(samples):
    """Worst spacing with its sample and name, and the mean and standard deviation (n - 1) of every spacing."""
    if not samples:
        raise ValueError("no samples")
    keys = sorted(samples)
    table = np.array([measure._vector(samples[key], f"sample {key}", length=4) for key in keys])
    row, column = np.unravel_index(np.argmax(np.abs(table)), table.shape)
    return dict(worst=float(table[row, column]), where=(keys[row], SPACINGS[column]),
                mean=float(np.mean(table)), sigma=float(np.std(table, ddof=1)), seeds=len(keys))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report", help="build/signoff/NAME/report.json of a run that held the quadrature row")
    args = parser.parse_args()
    try:
        figure = row_figure(args.report)
        found = spread(sample_spacings(Path(args.report).parent))
    except ValueError as error:
        print(f"quadrature spread: {error}", file=sys.stderr)
        return 1
    # the row's figure is the worst spacing as the bench printed it, so a difference means that the
    # logs come from another run
    if abs(abs(found["worst"]) - figure) > 1.5e-3:
        print(f"quadrature spread: the runs' worst spacing {found['worst']:.3f} deg does not match the "
              f"report's {figure:.3f} deg", file=sys.stderr)
        return 1
    (corner, seed), name = found["where"]
    print(f"quadrature spread of {args.report}")
    print(f"seeds = {found['seeds']}")
    print(f"worst_spacing_deg = {found['worst']:.3f}")
    print(f"worst spacing: {name} at {corner} sample {seed}")
    print(f"spacing_mean_deg = {found['mean']:.3f}")
    print(f"spacing_sigma_deg = {found['sigma']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's plots: lock transient and tuning curves."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def lock(folder, output):
    folder = Path(folder)
    table = measure.read_table(folder / "loop.txt")
    errors = np.loadtxt(folder / "phase_error.txt")
    t, vctrl = table[:, 0], table[:, 7]
    start = errors[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot((errors[:, 0] - start) * 1e9, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("phase error (ps)")
    keep = t >= start
    bottom.plot((t[keep] - start) * 1e9, vctrl[keep], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after pump enable (ns)")
    top.set_title("closed loop on transistors, tt, 350 ps reference step (schematic)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning(table_path, output):
    rows = np.loadtxt(table_path, ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 4))
    for band in sorted(set(rows[:, 0].astype(int))):
        chosen = rows[rows[:, 0] == band]
        axis.plot(chosen[:, 1], chosen[:, 2] / 1e9, "o-", markersize=3, label=f"band {band}")
    axis.axhspan(4.9, 5.1, color="0.9")
    axis.axvspan(0.3, 0.9, color="0.95")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("tuning curves, tt (schematic)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["lock", "tuning"])
    parser.add_argument("source")
    parser.add_argument("--output")
    args = parser.parse_args()
    output = args.output or ROOT / "doc" / f"{args.kind}_tt.png"
    (lock if args.kind == "lock" else tuning)(args.source, output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()

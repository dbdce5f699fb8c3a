"""Tuning curves of every band over vctrl, one process a band."""

import argparse
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import ngspice, oscillator

POINTS = [0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.0]
TT_CM_CODE = 16


def band_curve(corner_name, band, folder):
    folder = Path(folder) / f"band{band}"
    corner = ngspice.Corner(corner_name, ngspice.CORNERS[corner_name]["vdd"], folder)
    return [(band, vctrl, frequency) for vctrl, frequency in oscillator.tuning(corner, band, TT_CM_CODE, POINTS)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = ngspice.ROOT / "build" / "tuning"
    folder.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(args.jobs) as pool:
        curves = list(pool.map(band_curve, [args.corner] * 8, range(8), [folder] * 8))
    rows = np.array([row for curve in curves for row in curve])
    path = folder / f"tuning_{args.corner}.txt"
    label = ngspice.netlist_label(ngspice.cells_file())
    np.savetxt(path, rows, fmt="%d %.3f %.6e", header=f"band vctrl_v frequency_hz; lcvco: {label}")
    for band, vctrl, frequency in rows:
        print(f"band {int(band)} vctrl {vctrl:.2f} V {frequency / 1e9:.4f} GHz")


if __name__ == "__main__":
    main()

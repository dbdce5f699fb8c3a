#!/usr/bin/env python3
"""Sensed tank common mode at every cm_dac code, band 3, the oscillator running (buffers' fronts as load)."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import cmfb, ngspice, oscillator  # noqa: E402

CODES = 32


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "cm_sweep"))
    args = parser.parse_args()
    out = Path(args.out) / args.corner
    corner = ngspice.Corner(args.corner, ngspice.CORNERS[args.corner]["vdd"], out)

    vset, vtarget = cmfb.dac_levels(corner)
    sensed = np.array([oscillator.common_mode(corner, code)["vsense"] for code in range(CODES)])

    table = np.column_stack([np.arange(CODES), vset, vtarget, sensed])
    path = out / f"cm_sweep_{args.corner}.txt"
    np.savetxt(path, table, fmt=["%d", "%.5f", "%.5f", "%.5f"], header="code vset vtarget vsense")
    print(f"{'code':>4} {'vset':>8} {'vsense':>8}")
    for row in table:
        print(f"{int(row[0]):4d} {row[1]:8.4f} {row[3]:8.4f}")

    slope = np.polyfit(vset, sensed, 1)[0]
    monotonic = bool(np.all(np.diff(sensed) > 0))
    trim = int(np.argmin(np.abs(sensed - vtarget)))
    print(f"slope = {slope:.3f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"nearest_code = {trim}")
    print(f"table written to {path}")
    return 0 if monotonic and slope >= 0.5 else 1


if __name__ == "__main__":
    sys.exit(main())

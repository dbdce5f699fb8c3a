#!/usr/bin/env python3
"""Pump current sources: 11x mirror output current against drain voltage for candidate lengths.

Each candidate is a diode-connected reference carrying 15 uA and an 11x copy at the
same finger width, swept over the pump's compliance window. The spread inside
vcp 0.3 to 0.9 V shows which side needs a cascode.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice  # noqa: E402

REFERENCE = 15e-6
# (length um, reference width um) with the copy 11 times as wide
NMOS = ((0.5, 3), (1, 4), (2, 8), (3, 12))
PMOS = ((0.5, 10), (1, 20), (2, 40))
WINDOW = (0.3, 0.9)


def deck(header, vdd):
    lines = ["pump source sweep", f".include {header}", f"Vdd vdd 0 {vdd}", "Vn dn 0 0.6", "Vp dp 0 0.6"]
    for index, (length, width) in enumerate(NMOS):
        lines += [f"XND{index} gn{index} gn{index} 0 0 sg13_lv_nmos w={width}u l={length}u ng=2",
                  f"IN{index} 0 gn{index} {REFERENCE}",
                  f"XN{index} n{index} gn{index} 0 0 sg13_lv_nmos w={11 * width}u l={length}u ng=22",
                  f"VNm{index} dn n{index} 0"]
    for index, (length, width) in enumerate(PMOS):
        lines += [f"XPD{index} gp{index} gp{index} vdd vdd sg13_lv_pmos w={width}u l={length}u ng=2",
                  f"IP{index} gp{index} 0 {REFERENCE}",
                  f"XP{index} p{index} gp{index} vdd vdd sg13_lv_pmos w={11 * width}u l={length}u ng=22",
                  f"VPm{index} p{index} dp 0"]
    lines += [".control",
              "dc Vn 0.2 1.0 0.01", "wrdata nmos.dat " + " ".join(f"i(VNm{index})" for index in range(len(NMOS))),
              "dc Vp 0.2 1.0 0.01", "wrdata pmos.dat " + " ".join(f"i(VPm{index})" for index in range(len(PMOS))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "dev" / "pump" / f"sources_{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, arguments.corner)
    ngspice.run(deck(header, ngspice.CORNERS[arguments.corner]["vdd"]), folder, "sources")
    for name, candidates in (("nmos", NMOS), ("pmos", PMOS)):
        table = np.loadtxt(folder / f"{name}.dat")
        voltage = table[:, 0]
        inside = (voltage >= WINDOW[0] - 1e-6) & (voltage <= WINDOW[1] + 1e-6)
        for index, (length, width) in enumerate(candidates):
            current = np.abs(table[:, 2 * index + 1]) * 1e6
            middle = current[np.argmin(np.abs(voltage - 0.6))]
            spread = (current[inside].max() - current[inside].min()) / middle * 100
            print(f"{name} l={length}u w={11 * width}u: {middle:.1f} ua at 0.6 V, "
                  f"spread over vcp 0.3 to 0.9 V {spread:.1f} %")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from one ngspice DC sweep per device."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, ngspice  # noqa: E402

LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0)
TARGETS = (6, 10, 15, 20)
WIDTH = 1.0
VDS = 0.6
VGS_MAX = 1.2
VGS_STEP = 0.005

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
OUTPUT = Path(__file__).resolve().parent.parent / "build" / "sizing"


def instance(device, index):
    # the kit's subcircuit holds one PSP element named N<device> (ng=1)
    return f"n.xm{index}.n{device}"


def deck(device, polarity, header):
    lines = [f"gm/id sweep of {device}", f".include {header}", ".options method=trap", ""]
    for index, length in enumerate(LENGTHS):
        lines += [f"XM{index} d{index} g 0 0 {device} w={WIDTH}u l={length}u",
                  f"Vd{index} d{index} 0 {polarity * VDS}"]
    lines += ["Vg g 0 0", ""]

    vectors = [f"@{instance(device, index)}[{quantity}]"
               for index in range(len(LENGTHS)) for quantity in QUANTITIES]
    lines += [".control", "save " + " ".join(vectors),
              f"dc Vg 0 {polarity * VGS_MAX} {polarity * VGS_STEP}",
              "wrdata sweep.dat " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, corner):
    polarity = DEVICES[device]
    folder = OUTPUT / f"run_{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.dat").unlink(missing_ok=True)
    header = ngspice.header_file(folder, corner)
    ngspice.run(deck(device, polarity, header), folder, "sweep")

    # wrdata puts the sweep column before every vector
    table = measure.read_table(folder / "sweep.dat")
    width = 2 * len(QUANTITIES)
    if table.shape[1] != width * len(LENGTHS):
        raise ValueError(f"sweep.dat has {table.shape[1]} columns, expected {width * len(LENGTHS)}")

    rows = []
    for index, length in enumerate(LENGTHS):
        block = table[:, index * width:(index + 1) * width]
        vgs = np.abs(block[:, 0])
        ids, gm, gds, cgg, cgsol, cgdol = (np.abs(block[:, 2 * k + 1]) for k in range(len(QUANTITIES)))
        if np.any(ids <= 0):
            raise ValueError(f"{device} l={length}u: zero drain current in the sweep")
        # the op-point cgg is intrinsic only, so the overlap terms are added
        ft = gm / (2 * math.pi * (cgg + cgsol + cgdol))
        rows.append(np.column_stack([np.full_like(vgs, length), vgs, ids / WIDTH * 1e6, gm / ids,
                                     gds, gm / gds, ft / 1e9]))
    return np.vstack(rows)


def write(data, path):
    columns = "l_um,vgs_v,id_w_ua_um,gm_id_per_v,gds_s,gm_gds,ft_ghz"
    with open(path, "w") as stream:
        stream.write(columns + "\n")
        for row in data:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")


def at_gm_id(rows, target):
    """Id/W, Vgs and fT where gm/Id falls through target above its weak-inversion peak."""
    gm_id = rows[:, 3]
    peak = int(np.argmax(gm_id))
    below = np.nonzero(gm_id[peak:] <= target)[0]
    if gm_id[peak] < target or below.size == 0:
        return None
    j = peak + below[0]
    i = j - 1
    fraction = (gm_id[i] - target) / (gm_id[i] - gm_id[j])
    return [rows[i, k] + fraction * (rows[j, k] - rows[i, k]) for k in (2, 1, 6)]


def table(device, corner, data):
    lines = [f"{device} {corner}, |Vds| = {VDS:g} V, W = {WIDTH:g} um",
             "        " + "".join(f"{'gm/Id = ' + str(target):^24}" for target in TARGETS),
             "L (um)  " + "   Id/W    Vgs     fT   " * len(TARGETS),
             "        " + "  uA/um      V    GHz   " * len(TARGETS)]
    for length in LENGTHS:
        rows = data[data[:, 0] == length]
        cells = []
        for target in TARGETS:
            point = at_gm_id(rows, target)
            cells.append(f"{'-':^24}" if point is None else
                         f"{point[0]:7.3g}{point[1]:7.3f}{point[2]:7.2f}   ")
        lines.append(f"{length:<8g}" + "".join(cells))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    options = parser.parse_args()

    OUTPUT.mkdir(parents=True, exist_ok=True)
    for device in options.device or DEVICES:
        data = sweep(device, options.corner)
        write(data, OUTPUT / f"gmid_{device}_{options.corner}.csv")
        print(table(device, options.corner, data))
        print()


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Delay sweeps of sg13_lv inverters and of one TSPC toggle stage over size and corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import measure, ngspice  # noqa: E402

FOLDER = ROOT / "build" / "dev" / "div" / "delay"
NMOS_WIDTHS = (1, 2, 3, 4, 6, 8)
RATIOS = (1.5, 1.67, 2.0)
LOAD = 50e-15
EDGE = 30e-12
TSPC_SIZES = ((0.5, 1.0), (1.0, 2.0))
BISECTIONS = 7


def inverter_deck(header, width, ratio):
    rows = []
    for index, nmos in enumerate(NMOS_WIDTHS):
        pmos = round(nmos * ratio, 2)
        fingers = max(1, round(nmos / 2))
        rows.append(f"XN{index} o{index} in 0 0 sg13_lv_nmos w={nmos}u l=0.13u ng={fingers}\n"
                    f"XP{index} o{index} in vdd vdd sg13_lv_pmos w={pmos}u l=0.13u ng={max(1, round(pmos / 2))}\n"
                    f"C{index} o{index} 0 {LOAD}")
    period = 1e-9
    outputs = " ".join(f"v(o{index})" for index in range(len(NMOS_WIDTHS)))
    return f"""* inverter delays into {LOAD * 1e15:.0f} fF
.include {header}
Vdd vdd 0 {{vdd}}
Vin in 0 pulse(0 {{vdd}} 0.1n {EDGE} {EDGE} {period / 2 - EDGE} {period})
{chr(10).join(rows)}
.options method=trap
.tran 1p {2 * period} 0 1p
.control
run
wrdata inverter.txt v(in) {outputs}
.endc
.end
"""


def inverter_table(corner):
    header = ngspice.header_file(FOLDER, corner)
    vdd = ngspice.CORNERS[corner]["vdd"]
    rows = []
    for ratio in RATIOS:
        ngspice.run(inverter_deck(header, NMOS_WIDTHS, ratio), FOLDER, "inverter")
        data = np.loadtxt(FOLDER / "inverter.txt")
        t, columns = data[:, 0], data[:, 1::2].T
        rise_in = measure.crossings(t, columns[0], vdd / 2, 1)[0]
        fall_in = measure.crossings(t, columns[0], vdd / 2, -1)[0]
        for nmos, out in zip(NMOS_WIDTHS, columns[1:]):
            fall = measure.crossings(t, out, vdd / 2, -1)
            rise = measure.crossings(t, out, vdd / 2, 1)
            fall_delay = fall[fall > rise_in][0] - rise_in
            rise_delay = rise[rise > fall_in][0] - fall_in
            rows.append((corner, nmos, ratio, rise_delay * 1e12, fall_delay * 1e12))
    return rows


def tspc_deck(header, nmos, pmos, frequency):
    period = 1 / frequency
    return f"""* one tspc toggle stage at {frequency / 1e9:.2f} GHz
.include {header}
Vdd vdd 0 {{vdd}}
Vck ck0 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
XDN ck ck0 0 0 sg13_lv_nmos w=2u l=0.13u
XDP ck ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u
XP1 n1a q vdd vdd sg13_lv_pmos w={pmos}u l=0.13u
XP2 n1 ck n1a vdd sg13_lv_pmos w={pmos}u l=0.13u
XN1 n1 q 0 0 sg13_lv_nmos w={nmos}u l=0.13u
XP3 n2 ck vdd vdd sg13_lv_pmos w={pmos}u l=0.13u
XN2 n2 n1 n2a 0 sg13_lv_nmos w={nmos}u l=0.13u
XN3 n2a ck 0 0 sg13_lv_nmos w={nmos}u l=0.13u
XP4 q n2 vdd vdd sg13_lv_pmos w={pmos}u l=0.13u
XN4 q ck n3a 0 sg13_lv_nmos w={nmos}u l=0.13u
XN5 n3a n2 0 0 sg13_lv_nmos w={nmos}u l=0.13u
* next stage clock gates
XLN 0 q 0 0 sg13_lv_nmos w={2 * nmos}u l=0.13u
XLP vdd q vdd vdd sg13_lv_pmos w={2 * pmos}u l=0.13u
.options method=trap
.tran {period / 50} {40 * period} 0 {period / 50}
.control
run
wrdata tspc.txt v(ck) v(q)
.endc
.end
"""


def toggles(corner, nmos, pmos, frequency):
    header = ngspice.header_file(FOLDER, corner)
    vdd = ngspice.CORNERS[corner]["vdd"]
    ngspice.run(tspc_deck(header, nmos, pmos, frequency), FOLDER, "tspc")
    data = np.loadtxt(FOLDER / "tspc.txt")
    t, clock, output = data[:, 0], data[:, 1], data[:, 3]
    start = t[-1] / 2
    clock_edges = measure.crossings(t, clock, vdd / 2, 1)
    output_edges = measure.crossings(t, output, vdd / 2, 1)
    clock_edges, output_edges = clock_edges[clock_edges > start], output_edges[output_edges > start]
    if output_edges.size < 3 or np.ptp(output[t > start]) < 0.8 * vdd:
        return False
    return abs(clock_edges.size / output_edges.size - 2) < 0.15


def highest_toggle(corner, nmos, pmos, low=1e9, high=16e9):
    # bisection on a working low end and a failing high end
    if not toggles(corner, nmos, pmos, low):
        return 0.0
    for _ in range(BISECTIONS):
        middle = (low * high) ** 0.5
        if toggles(corner, nmos, pmos, middle):
            low = middle
        else:
            high = middle
    return low


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt ss ff")
    arguments = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    corners = arguments.corners.split()

    print(f"inverter into {LOAD * 1e15:.0f} fF, {EDGE * 1e12:.0f} ps input edges")
    print(f"{'corner':>6} {'wn um':>6} {'wp/wn':>6} {'rise ps':>8} {'fall ps':>8}")
    for corner in corners:
        for row in inverter_table(corner):
            print(f"{row[0]:>6} {row[1]:>6} {row[2]:>6} {row[3]:>8.1f} {row[4]:>8.1f}")

    print("\ntspc toggle stage, highest clock that still divides by 2")
    print(f"{'corner':>6} {'wn um':>6} {'wp um':>6} {'f GHz':>6}")
    for corner in corners:
        for nmos, pmos in TSPC_SIZES:
            print(f"{corner:>6} {nmos:>6} {pmos:>6} {highest_toggle(corner, nmos, pmos) / 1e9:>6.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Sizing sweep of the CML divide-by-2: clock pair width and load resistor at the corners."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import measure, ngspice  # noqa: E402

FOLDER = ROOT / "build" / "dev" / "div" / "latch"
CLOCK_WIDTHS = (8, 16, 24)
LOADS = ((2, "590"), (4, "1100"))
FREQUENCIES = (4.4e9, 5.6e9)
AMPLITUDE = {"tt": 0.3, "ss": 0.2, "ff": 0.3}
OUTPUT_LOAD = 15e-15


def divider(clock_width, load_length):
    fingers = clock_width // 2
    rows = [".subckt trial vdd vss clkp clkn ib ip in qp qn",
            "XMB ib ib vss vss sg13_lv_nmos w=1u l=0.13u"]
    for latch, (track, hold, data_p, data_n, out_p, out_n) in enumerate(
            (("clkp", "clkn", "qn", "qp", "in", "ip"), ("clkn", "clkp", "ip", "in", "qn", "qp")), start=1):
        rows += [
            f"XMT{latch} t{latch} ib vss vss sg13_lv_nmos w=100u l=0.13u ng=50",
            f"XMC{latch} a{latch} {track} t{latch} vss sg13_lv_nmos w={clock_width}u l=0.13u ng={fingers}",
            f"XMH{latch} b{latch} {hold} t{latch} vss sg13_lv_nmos w={clock_width}u l=0.13u ng={fingers}",
            f"XMDA{latch} {out_p} {data_p} a{latch} vss sg13_lv_nmos w=4u l=0.13u ng=2",
            f"XMDB{latch} {out_n} {data_n} a{latch} vss sg13_lv_nmos w=4u l=0.13u ng=2",
            f"XMLA{latch} {out_p} {out_n} b{latch} vss sg13_lv_nmos w=4u l=0.13u ng=2",
            f"XMLB{latch} {out_n} {out_p} b{latch} vss sg13_lv_nmos w=4u l=0.13u ng=2",
            f"XRA{latch} vdd {out_p} vss rppd w=1u l={load_length}u",
            f"XRB{latch} vdd {out_n} vss rppd w=1u l={load_length}u",
        ]
    return "\n".join(rows + [".ends"])


def deck(header, cell, frequency, amplitude):
    period = 1 / frequency
    loads = "\n".join(f"C{node} {node} 0 {OUTPUT_LOAD}" for node in ("ip", "in", "qp", "qn"))
    return f"""* divide-by-2 sizing trial
.include {header}
{cell}
Vdd vdd 0 {{vdd}}
Iib vdd ib 10u
Vp sp 0 sin({{vdd/2}} {amplitude} {frequency} 0 0 0)
Vn sn 0 sin({{vdd/2}} {amplitude} {frequency} 0 0 180)
Rp sp clkp 50
Rn sn clkn 50
X1 vdd 0 clkp clkn ib ip in qp qn trial
{loads}
.options method=trap
.tran {period / 50} {40 * period} 0 {period / 50}
.control
run
wrdata latch.txt v(ip) v(in) v(clkp) v(clkn) i(Vp) i(Vn) i(Vdd)
.endc
.end
"""


def trial(corner, clock_width, load_length, frequency):
    header = ngspice.header_file(FOLDER, corner)
    ngspice.run(deck(header, divider(clock_width, load_length), frequency, AMPLITUDE[corner]), FOLDER, "latch")
    data = np.loadtxt(FOLDER / "latch.txt")
    t, (ip, inn, clkp, clkn, isp, isn, idd) = data[:, 0], data[:, 1::2].T
    start = t[-1] / 2
    keep = t > start
    edges = measure.crossings(t, ip - inn, 0.0, 1)
    divides = abs(np.sum(edges > start) - (t[-1] - start) * frequency / 2) <= 1
    grid = np.linspace(start, t[-1], 4096, endpoint=False)
    cycles = np.exp(-2j * np.pi * frequency * grid)
    admittance = (-np.mean(np.interp(grid, t, isp - isn) * cycles) / 2
                  / np.mean(np.interp(grid, t, clkp - clkn) * cycles))
    return dict(divides=divides, swing=float(np.ptp(ip[keep])) if divides else 0.0,
                current=float(-np.mean(idd[keep])), cin=admittance.imag / (2 * np.pi * frequency))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss tt")
    arguments = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    print(f"{'corner':>6} {'wck um':>7} {'r ohm':>6} {'f GHz':>6} {'divides':>8} {'swing v':>8} "
          f"{'i ma':>6} {'cin fF':>7}")
    for corner in arguments.corners.split():
        for clock_width in CLOCK_WIDTHS:
            for load_length, ohms in LOADS:
                for frequency in FREQUENCIES:
                    result = trial(corner, clock_width, load_length, frequency)
                    print(f"{corner:>6} {clock_width:>7} {ohms:>6} {frequency / 1e9:>6.1f} "
                          f"{'yes' if result['divides'] else 'no':>8} {result['swing']:>8.3f} "
                          f"{result['current'] * 1e3:>6.2f} {result['cin'] * 1e15:>7.1f}")


if __name__ == "__main__":
    main()

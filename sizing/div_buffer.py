#!/usr/bin/env python3
"""Sizing sweep of cml2cmos: mirror width and converter tail against duty, delay and supply pushing."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
import div_bench  # noqa: E402
from bench import ngspice  # noqa: E402

FOLDER = ROOT / "build" / "dev" / "div" / "buffer"
MIRROR_WIDTHS = (4, 6, 8)
TAIL_WIDTHS = (30, 45)


def variant(mirror, tail):
    text = (ROOT / "analog" / "cml2cmos.spice").read_text()
    text = re.sub(r"^(XM[56] \S+ m vdd vdd sg13_lv_pmos) w=\S+ l=0.13u ng=\d+",
                  rf"\1 w={mirror}u l=0.13u ng={mirror // 2}", text, flags=re.M)
    text = re.sub(r"^(XMT2 t2 ib vss vss sg13_lv_nmos) w=\S+ l=0.13u ng=\d+",
                  rf"\1 w={tail}u l=0.13u ng=15", text, flags=re.M)
    (FOLDER / "cml2cmos.spice").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt ss ff")
    arguments = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    div_bench.CELLS, div_bench.FOLDER = FOLDER, FOLDER
    print(f"{'corner':>6} {'mirror um':>9} {'tail um':>7} {'delay ps':>8} {'duty %':>6} {'i ma':>6} {'ps/v':>6}")
    for mirror in MIRROR_WIDTHS:
        for tail in TAIL_WIDTHS:
            variant(mirror, tail)
            for corner in arguments.corners.split():
                vdd = ngspice.CORNERS[corner]["vdd"]
                point = div_bench.cml2cmos_point(corner)
                pushing = (div_bench.cml2cmos_point(corner, vdd=vdd + 0.02)["delay"]
                           - div_bench.cml2cmos_point(corner, vdd=vdd - 0.02)["delay"]) / 0.04
                print(f"{corner:>6} {mirror:>9} {tail:>7} {point['delay'] * 1e12:>8.1f} {point['duty'] * 100:>6.1f} "
                      f"{point['current'] * 1e3:>6.3f} {pushing * 1e12:>6.1f}", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Pump current against vcp for codes 0, 5 and 15, up/down mismatch and disabled leakage at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice  # noqa: E402

CODES = (0, 5, 15)
WINDOW = (0.3, 0.9)
STEP = 0.01


def deck(header, cell):
    lines = ["pump current sweep", f".include {header}", f".include {cell}", "",
             "Vdd vdd 0 {vdd}", "Iib vdd ib 10u",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Ven en 0 {vdd}",
             "V0 icp0 0 0", "V1 icp1 0 0", "V2 icp2 0 0", "V3 icp3 0 0", "Vcp vcp 0 0.6",
             "X0 vdd 0 up upb dn dnb ib en icp0 icp1 icp2 icp3 vcp cp", "", ".control"]
    for code in CODES:
        for bit in range(4):
            lines.append(f"alter V{bit} dc = {'vdd_value' if code >> bit & 1 else 0}")
        for mode in ("up", "dn"):
            other = "dn" if mode == "up" else "up"
            lines += [f"alter V{mode} dc = vdd_value", f"alter V{mode}b dc = 0",
                      f"alter V{other} dc = 0", f"alter V{other}b dc = vdd_value",
                      f"dc Vcp 0.2 1.0 {STEP}", f"wrdata {mode}_{code}.dat i(Vcp)"]
    lines += ["alter Ven dc = 0", "alter Vup dc = vdd_value", "alter Vupb dc = 0",
              "alter Vdn dc = vdd_value", "alter Vdnb dc = 0",
              f"dc Vcp 0.2 1.0 {STEP}", "wrdata off.dat i(Vcp)",
              "alter Ven dc = vdd_value", "alter Vup dc = 0", "alter Vupb dc = vdd_value",
              "alter Vdn dc = 0", "alter Vdnb dc = vdd_value", "op",
              "let idd_ua = -i(Vdd) * 1e6", "echo \"idle_supply_ua = $&idd_ua\"", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(ROOT / "analog" / "cp.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "dev" / "pump"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder) / f"cp_{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, arguments.corner)
    vdd = ngspice.CORNERS[arguments.corner]["vdd"]
    text = ngspice.run(deck(header, arguments.cell).replace("vdd_value", str(vdd)), folder, "cp")

    def current(name):
        table = np.loadtxt(folder / name)
        return table[:, 0], table[:, 1]

    for code in CODES:
        vcp, up = current(f"up_{code}.dat")
        _, dn = current(f"dn_{code}.dat")
        # current out of the source's + node is negative
        sink, source = -up * 1e6, dn * 1e6
        inside = (vcp >= WINDOW[0] - 1e-6) & (vcp <= WINDOW[1] + 1e-6)
        mismatch = np.abs(sink - source) / (0.5 * (sink + source)) * 100
        for point in (0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.0):
            index = np.argmin(np.abs(vcp - point))
            print(f"code {code:2d} vcp {point:.2f}  up_sink_ua = {sink[index]:7.2f}  dn_source_ua = {source[index]:7.2f}"
                  f"  mismatch_pct = {mismatch[index]:5.2f}")
        print(f"code_{code}_up_ua = {sink[np.argmin(np.abs(vcp - 0.6))]:.2f}")
        print(f"code_{code}_dn_ua = {source[np.argmin(np.abs(vcp - 0.6))]:.2f}")
        print(f"code_{code}_mismatch_pct = {mismatch[inside].max():.2f}")
    vcp, off = current("off.dat")
    print(f"off_leak_na = {np.abs(off).max() * 1e9:.3f}")
    found = ngspice.values(text)
    print(f"idle_supply_ua = {found['idle_supply_ua']:.2f}")


if __name__ == "__main__":
    main()

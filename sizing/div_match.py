#!/usr/bin/env python3
"""Delay sensitivities of one cml2cmos: per-device threshold shift, tail currents and supply.

A threshold shift is applied as a small source in series with the gate, one device at a time, and
the change of the rising output edge against the input crossing is divided by the kit's sigma for
that device's area, so the table lists each device's share of the delay's random spread.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import measure, ngspice  # noqa: E402

FOLDER = ROOT / "build" / "dev" / "div" / "match"
SHIFT = 0.005
SIGMA_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
FREQUENCY = 2.5e9
PERIODS = 24


def cell(path, shifted=None, shift=SHIFT):
    """The cml2cmos subcircuit, with one device's gate behind a threshold-shift source."""
    text = Path(path).read_text()
    lines, devices = [], []
    for line in text.splitlines():
        match = re.match(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*?)(\s*\$.*)?$", line)
        if match:
            name, drain, gate, source, bulk, model, sizes = match.groups()[:7]
            devices.append((name, model, sizes))
            if name == shifted:
                sign = 1 if model.endswith("nmos") else -1
                lines.append(f"vshift_{name} {gate}_{name} {gate} {sign * shift}")
                line = f"{name} {drain} {gate}_{name} {source} {bulk} {model} {sizes}"
        lines.append(line)
    return "\n".join(lines), devices


def area(sizes):
    width = float(re.search(r"\bw=([\d.]+)u", sizes).group(1))
    length = float(re.search(r"\bl=([\d.]+)u", sizes).group(1))
    return width * length


def deck(header, body, vdd, ib=10e-6, swing=0.45, cm_drop=0.3):
    period = 1 / FREQUENCY
    edge = 30e-12
    low, high = vdd - cm_drop - swing / 2, vdd - cm_drop + swing / 2
    pulse = f"{edge} {edge} {period / 2 - edge} {period}"
    return f"""* cml2cmos delay sensitivity
.include {header}
{body}
Vdd vdd 0 {vdd}
Iib vdd ib {ib}
Vp sp 0 pulse({low} {high} 0 {pulse})
Vn sn 0 pulse({high} {low} 0 {pulse})
Rp sp inp 1100
Rn sn inn 1100
Cp inp 0 20f
Cn inn 0 20f
Xbuf vdd 0 ib inp inn out cml2cmos
XLN 0 out 0 0 sg13_lv_nmos w=1u l=0.13u
XLP vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u
Cl out 0 45f
.options method=trap reltol=1e-4
.tran {period / 200} {PERIODS * period} 0 {period / 200}
.control
run
wrdata match.txt v(inp) v(inn) v(out) i(Vdd)
.endc
.end
"""


def delay(header, body, vdd, **options):
    ngspice.run(deck(header, body, vdd, **options), FOLDER, "match")
    t, (inp, inn, out, supply) = measure.wrdata(FOLDER / "match.txt", 4)
    start = t[-1] / 2
    zero = measure.crossings(t, inp - inn, 0.0, 1)
    rise = measure.crossings(t, out, vdd / 2, 1)
    zero, rise = zero[zero > start - 1 / FREQUENCY], rise[rise > start]
    delays = [edge - zero[zero < edge].max() for edge in rise]
    return float(np.mean(delays)), float(-np.mean(supply[t > start]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", type=Path, default=ROOT / "analog" / "cml2cmos.spice")
    arguments = parser.parse_args()
    global FOLDER
    FOLDER = FOLDER / arguments.cell.stem
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(FOLDER, arguments.corner)
    vdd = ngspice.CORNERS[arguments.corner]["vdd"]

    body, devices = cell(arguments.cell)
    nominal, current = delay(header, body, vdd)
    print(f"delay {nominal * 1e12:.2f} ps, supply current {current * 1e3:.3f} mA")
    # these differences are of a picosecond or two, about the time-step noise of one run, so they rank
    # variants only roughly; the path pushing bench gives the supply figure
    up, _ = delay(header, body, vdd, ib=10.1e-6)
    print(f"delay per 1 % of ib {(up - nominal) * 1e12:+.3f} ps")
    high, _ = delay(header, body, vdd + 0.02)
    low, _ = delay(header, body, vdd - 0.02)
    print(f"static supply pushing {(high - low) / 0.04 * 1e12:+.1f} ps/V")
    common, _ = delay(header, body, vdd, cm_drop=0.32)
    print(f"delay per 10 mV lower input common mode {(common - nominal) / 2 * 1e12:+.3f} ps")

    total = 0.0
    print(f"{'device':>8} {'area um2':>8} {'sigma mV':>8} {'ps/mV':>8} {'sigma ps':>8}")
    for name, model, sizes in devices:
        # both signs on the same netlist, since a changed netlist alone moves the time steps
        later, _ = delay(header, cell(arguments.cell, name, SHIFT)[0], vdd)
        earlier, _ = delay(header, cell(arguments.cell, name, -SHIFT)[0], vdd)
        slope = (later - earlier) / (2 * SHIFT * 1e3)
        sigma = SIGMA_VT["nmos" if model.endswith("nmos") else "pmos"] / math.sqrt(area(sizes))
        spread = slope * sigma * 1e3
        total += spread ** 2
        print(f"{name:>8} {area(sizes):>8.2f} {sigma * 1e3:>8.2f} {slope * 1e12:>8.3f} {spread * 1e12:>8.3f}")
    print(f"delay sigma from thresholds {math.sqrt(total) * 1e12:.3f} ps, "
          f"{math.sqrt(2 * total) * FREQUENCY * 360:.2f} deg between two buffers")


if __name__ == "__main__":
    main()

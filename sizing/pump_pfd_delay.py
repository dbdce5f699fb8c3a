#!/usr/bin/env python3
"""Shortest PFD output pulse against the reset-delay resistor, at tt, ss and ff.

The resistor length in analog/pfd.spice is replaced by each swept value and the
PFD is run with ref and fb exactly aligned. Prints one line per length and corner.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice  # noqa: E402

PERIOD = 6.4e-9
EDGE = 25e-12
START = 1e-9
CORNERS = ("tt", "ss", "ff")
RESISTOR = re.compile(r"^(XRDL rsta rstc vss rppd w=\S+ l=)(\S+)", re.M)


def deck(header, cell):
    return "\n".join([
        "pfd reset delay", f".include {header}", f".include {cell}", ".options method=trap",
        "Vdd vdd 0 {vdd}",
        f"Vr rs 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "Rr rs ref 100",
        f"Vf fs 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "Rf fs fb 100",
        "X0 vdd 0 ref fb up upb dn dnb late pfd",
        ".nodeset v(x0.upn)={vdd} v(x0.dnn)={vdd}",
        "Cu up 0 20f", "Cub upb 0 20f", "Cd dn 0 40f", "Cdb dnb 0 40f", "Cl late 0 3f",
        f".tran 4p {START + 2 * PERIOD}",
        ".control", "run",
        "let up_ps = -1", "let dn_ps = -1",
        f"meas tran ur when v(up)=0.5*vdd rise=1 from={START + PERIOD - 0.5e-9}",
        f"meas tran uf when v(up)=0.5*vdd fall=1 from={START + PERIOD - 0.5e-9}",
        f"meas tran dr when v(dnb)=0.5*vdd fall=1 from={START + PERIOD - 0.5e-9}",
        f"meas tran df when v(dnb)=0.5*vdd rise=1 from={START + PERIOD - 0.5e-9}",
        "if ur > 0", "  let up_ps = (uf - ur) * 1e12", "end",
        "if dr > 0", "  let dn_ps = (df - dr) * 1e12", "end",
        "echo \"up_ps = $&up_ps\"", "echo \"dn_ps = $&dn_ps\"",
        ".endc", ".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lengths", nargs="+", type=float, help="resistor lengths in um")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args()
    cell = (ROOT / "analog" / "pfd.spice").read_text()
    for length in arguments.lengths:
        for corner in arguments.corners:
            folder = ROOT / "build" / "dev" / "pump" / f"delay_{length:g}_{corner}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "pfd.spice").write_text(RESISTOR.sub(rf"\g<1>{length:g}u", cell))
            header = ngspice.header_file(folder, corner)
            found = ngspice.values(ngspice.run(deck(header, folder / "pfd.spice"), folder, "delay"))
            print(f"l = {length:g} um  {corner}  up {found['up_ps']:.1f} ps  dn {found['dn_ps']:.1f} ps", flush=True)


if __name__ == "__main__":
    main()

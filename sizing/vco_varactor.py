#!/usr/bin/env python3
"""Varactor C-V: an sg13_lv_pmos in inversion (source and drain on vctrl, bulk on vdd), small-signal and
with the tank's gate swing, for the gate bias and finger size of analog/varactor.spice."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

FOLDER = Path(__file__).resolve().parent.parent / "build" / "dev" / "vco" / "sizing"
FREQUENCY = 5e9


def large_signal(corner, width, length, fingers, gate_bias, amplitude, controls):
    """Fundamental capacitance (F) seen by a sine of the given amplitude on the gate, per vctrl."""
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, corner)
    period = 1 / FREQUENCY
    lines = []
    for vctrl in controls:
        lines.append(f"alter vc {vctrl}\ntran {period / 200} {6 * period} {2 * period}\n"
                     f"fourier {FREQUENCY} i(vg)\n")
    deck = f"""varactor
.include {header}
vg g 0 sin({gate_bias} {amplitude} {FREQUENCY} 0 0 90)
vc c 0 0.6
vb b 0 {{vdd}}
XMV c g c b sg13_lv_pmos w={width}u l={length}u ng={fingers}
.options method=trap
.control
set fourgridsize=400
{''.join(lines)}
.endc
.end
"""
    text = ngspice.run(deck, folder, "varactor_ls")
    # fourier prints the magnitude and phase of each harmonic; the gate is a cosine, so its charging current is the sine term
    found = []
    for block in text.split("Fourier analysis for i(vg)")[1:]:
        for line in block.splitlines():
            parts = line.split()
            if len(parts) >= 5 and parts[0] == "1":
                magnitude, phase = float(parts[2]), float(parts[3])
                found.append(magnitude * abs(np.cos(np.radians(phase))) / (2 * np.pi * FREQUENCY * amplitude))
                break
    return found


def main():
    corners = sys.argv[1:] or ["tt", "ss", "ff"]
    controls = [0.3, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9]
    coupling = 730e-15
    for corner in corners:
        # one side: two 22 um halves, gates at 0 and 0.35 v, each behind its own coupling cap
        effective = np.zeros(len(controls))
        for gate_bias in (0.0, 0.35):
            half = np.array(large_signal(corner, 22, 0.5, 4, gate_bias, 0.27, controls))
            effective += half * coupling / (half + coupling)
        slope = np.gradient(effective, controls)
        mean = (effective[-1] - effective[0]) / (controls[-1] - controls[0])
        table = " ".join(f"{value * 1e15:6.1f}" for value in effective)
        print(f"{corner}: c_eff (ff) at vctrl {controls}: {table}")
        print(f"{corner}: range {(effective[-1] - effective[0]) * 1e15:.1f} ff, "
              f"slope at 0.6 v / mean slope {slope[controls.index(0.6)] / mean:.2f}")


if __name__ == "__main__":
    main()

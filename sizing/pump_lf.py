#!/usr/bin/env python3
"""Loop filter: rppd values and impedance poles and zeros from an AC run, against hand values."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice  # noqa: E402

R1, C1, C2, R3, C3 = 9e3, 28e-12, 0.6e-12, 20e3, 0.2e-12
CELL = ROOT / "analog" / "lf.spice"
RESISTOR = re.compile(r"^(XR[13]) \S+ \S+ \S+ rppd (w=\S+ l=\S+)", re.M)


def hand_impedance(s):
    return 1 / (s * C2 + 1 / (R1 + 1 / (s * C1)) + 1 / (R3 + 1 / (s * C3)))


def hand_roots():
    # impedance into vcp: numerator and denominator as polynomials in s
    numerator = np.polymul([R1 * C1, 1], [R3 * C3, 1])
    branch = np.polymul([R1 * C1, 1], [R3 * C3, 1])
    denominator = np.polyadd(np.polyadd(np.polymul([C2, 0], branch), np.polymul([C1, 0], [R3 * C3, 1])),
                             np.polymul([C3, 0], [R1 * C1, 1]))
    return np.roots(numerator), np.roots(denominator)


def fitted_roots(frequency, impedance):
    # N2(s) / (s + d2 s^2 + d3 s^3) by Sanathanan-Koerner iteration, in units that keep
    # every coefficient near 1
    scale = 2 * np.pi * 1e7
    s = 2j * np.pi * frequency / scale
    z = impedance * scale * (C1 + C2 + C3)
    weight = np.ones(len(s))
    for _ in range(10):
        columns = np.column_stack([np.ones_like(s), s, s ** 2, -z * s ** 2, -z * s ** 3]) * weight[:, None]
        target = z * s * weight
        matrix = np.vstack([columns.real, columns.imag])
        n0, n1, n2, d2, d3 = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)[0]
        weight = 1 / np.abs(s + d2 * s ** 2 + d3 * s ** 3)
    return np.roots([n2, n1, n0]) * scale, np.roots([d3, d2, 1]) * scale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "dev" / "pump" / f"lf_{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, arguments.corner)
    deck = "\n".join([
        "filter resistors at 0.6 v", f".include {header}",
        *(f"{name} {name[1:].lower()} 0 0 rppd {size}\nV{name[1:]} p{name[2:]} {name[1:].lower()} dc 0\n"
          f"Vs{name[2:]} p{name[2:]} 0 dc 0.6" for name, size in RESISTOR.findall(CELL.read_text())),
        ".control", "op",
        "let r1_ohm = 0.6 / i(VR1)", "let r3_ohm = 0.6 / i(VR3)",
        "echo \"r1_ohm = $&r1_ohm\"", "echo \"r3_ohm = $&r3_ohm\"",
        ".endc", ".end", ""])
    values = ngspice.values(ngspice.run(deck, folder, "lf_dc"))

    # impedance: a 1 A ac current into vcp, the 0.6 V bias through a large resistor
    deck = "\n".join([
        "loop filter impedance", f".include {header}", f".include {CELL}",
        "Vb b 0 dc 0.6", "Rbig b vcp 1e12", "Iin 0 vcp dc 0 ac 1",
        "X0 vcp vctrl 0 lf",
        ".control", "ac dec 40 1k 10g", "wrdata z.dat v(vcp)", ".endc", ".end", ""])
    ngspice.run(deck, folder, "lf_ac")
    table = np.loadtxt(folder / "z.dat")
    frequency = table[:, 0]
    impedance = table[:, 1] + 1j * table[:, 2]
    keep = (frequency >= 1e4) & (frequency <= 1e9)
    zeros, poles = fitted_roots(frequency[keep], impedance[keep])
    hand_zeros, hand_poles = hand_roots()

    print(f"r1_ohm = {values['r1_ohm']:.1f}")
    print(f"r3_ohm = {values['r3_ohm']:.1f}")
    for name, found, hand in (("zero", zeros, hand_zeros), ("pole", poles, hand_poles)):
        found = sorted(np.abs(found) / (2 * np.pi))
        hand = sorted(np.abs(hand[np.abs(hand) > 0]) / (2 * np.pi))
        for index, (simulated, expected) in enumerate(zip(found, hand)):
            print(f"{name}{index}_hz = {simulated:.4g}  hand {expected:.4g}")
    for point in (1e5, 1e6, 1e7, 1e8):
        index = np.argmin(np.abs(frequency - point))
        print(f"z_at_{point:.0e}_hz: sim {abs(impedance[index]):.4g} ohm, hand {abs(hand_impedance(2j * np.pi * frequency[index])):.4g} ohm")


if __name__ == "__main__":
    main()

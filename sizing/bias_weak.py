"""Weak-inversion sweeps of sg13_lv devices for the bias cell."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

FOLDER = Path(__file__).resolve().parent.parent / "build" / "dev" / "bias" / "weak"


def sweep(kind, w, l, corner, temp=None):
    """Drain current and gm/id against |vgs| at |vds| = 0.6 V."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(FOLDER, corner, temp=temp)
    if kind == "n":
        device = f"XM1 d g 0 0 sg13_lv_nmos w={w} l={l}"
        drain = "Vd d 0 0.6"
    else:
        device = f"XM1 d g 0 0 sg13_lv_pmos w={w} l={l}"
        drain = "Vd d 0 -0.6"
    sign = 1 if kind == "n" else -1
    deck = f"""* weak inversion sweep
.include {header}
{device}
Vg g 0 0
{drain}
.options method=trap
.control
dc Vg 0 {sign * 0.9} {sign * 0.005}
wrdata {FOLDER}/sweep.txt abs(i(Vd))
.endc
.end
"""
    ngspice.run(deck, FOLDER, "sweep")
    data = np.loadtxt(FOLDER / "sweep.txt")
    vgs, current = np.abs(data[:, 0]), data[:, 1]
    gmid = np.gradient(np.log(current), vgs)
    return vgs, current, gmid


def main():
    for kind in ("n", "p"):
        for corner, temp in (("tt", None), ("ss", None), ("ff", None), ("tt", -40), ("tt", 105)):
            vgs, current, gmid = sweep(kind, "10u", "2u", corner, temp)
            density = current / 5.0
            row = [f"{kind} {corner} {temp}"]
            for target in (0.02e-6, 0.1e-6, 0.5e-6, 2e-6):
                index = np.argmin(abs(density - target))
                row.append(f"id/sq {target * 1e6:.2f}u: vgs {vgs[index]:.3f} gm/id {gmid[index]:.1f}")
            print(" | ".join(row))
            print(f"   max gm/id {gmid.max():.1f} at {vgs[np.argmax(gmid)]:.3f}")


if __name__ == "__main__":
    main()

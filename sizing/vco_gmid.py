#!/usr/bin/env python3
"""gm/ID, gate voltage and capacitance per width of sg13_lv devices for the VCO core, foot, top source and OTA."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

FOLDER = Path(__file__).resolve().parent.parent / "build" / "dev" / "vco" / "sizing"


def sweep(corner, kind, length, vds, vsb=0.0):
    """Id, gm, Cgg and Cdd of a 10 um device against |Vgs| at fixed |Vds|."""
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, corner)
    device = f"n.xm1.n{kind}"
    if kind == "sg13_lv_nmos":
        body = (f"vd d 0 {vds}\nvg g 0 0.5\nvs s 0 {vsb}\n"
                f"XM1 d g s 0 {kind} w=10u l={length}u ng=10\n")
    else:
        body = (f"vd d 0 {{vdd-{vds}}}\nvg g 0 0.5\nvs s 0 {{vdd-{vsb}}}\nvb b 0 {{vdd}}\n"
                f"XM1 d g s b {kind} w=10u l={length}u ng=10\n")
    deck = f"""sweep
.include {header}
{body}
.control
save v(g) v(s) @{device}[ids] @{device}[gm] @{device}[cgg] @{device}[cdd]
dc vg 0 1.2 0.005
wrdata {kind}_{length}.txt v(g) v(s) @{device}[ids] @{device}[gm] @{device}[cgg] @{device}[cdd]
.endc
.end
"""
    ngspice.run(deck, folder, f"{kind}_{length}")
    data = np.loadtxt(folder / f"{kind}_{length}.txt")
    vgs = np.abs(data[:, 1] - data[:, 3])
    ids, gm, cgg, cdd = np.abs(data[:, 5]), np.abs(data[:, 7]), data[:, 9], data[:, 11]
    order = np.argsort(vgs)
    return vgs[order], ids[order], gm[order], cgg[order], cdd[order]


def at_current(curve, current_per_um):
    """Vgs, gm/ID, Cgg and Cdd per um where the 10 um device carries current_per_um per um."""
    vgs, ids, gm, cgg, cdd = curve
    target = current_per_um * 10
    index = np.searchsorted(ids, target)
    index = min(max(index, 1), len(ids) - 1)
    weight = (target - ids[index - 1]) / (ids[index] - ids[index - 1])
    pick = lambda values: values[index - 1] + weight * (values[index] - values[index - 1])
    return pick(vgs), pick(gm) / target, pick(cgg) / 10, pick(cdd) / 10


def main():
    corners = sys.argv[1:] or ["tt", "ss", "ff"]
    cases = [
        ("core nmos pair", "sg13_lv_nmos", 0.18, 0.45, 0.15, [2e-6, 4.2e-6, 8e-6]),
        ("core nmos pair", "sg13_lv_nmos", 0.13, 0.45, 0.15, [2e-6, 4.2e-6, 8e-6]),
        ("core pmos pair", "sg13_lv_pmos", 0.13, 0.45, 0.0, [1e-6, 1.9e-6, 4e-6]),
        ("top pmos source", "sg13_lv_pmos", 0.5, 0.15, 0.0, [1e-6, 1.9e-6, 4e-6]),
        ("nmos foot", "sg13_lv_nmos", 0.13, 0.15, 0.0, [25e-6, 50e-6, 75e-6]),
        ("cmfb pair", "sg13_lv_nmos", 0.5, 0.4, 0.25, [0.6e-6, 1.25e-6, 2.5e-6]),
    ]
    for corner in corners:
        print(f"corner {corner}")
        for name, kind, length, vds, vsb, densities in cases:
            curve = sweep(corner, kind, length, vds, vsb)
            for density in densities:
                vgs, gmid, cgg, cdd = at_current(curve, density)
                print(f"  {name:16s} l={length}u vds={vds} id/w={density * 1e6:5.1f} ua/um: "
                      f"vgs={vgs:.3f} v gm/id={gmid:5.1f} /v cgg={cgg * 1e15:5.2f} ff/um cdd={cdd * 1e15:5.2f} ff/um")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Stack budget of the VCO core at DC: foot, NMOS pair, PMOS pair and top source against vdd."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "dev" / "vco" / "sizing"
TARGET = {"tt": 0.557, "ss": 0.567, "ff": 0.545}

DECK = """headroom
.include {header}
.include {analog}/vco_core.spice
.include {analog}/replica.spice
.include {analog}/cmfb.spice
vdd vdd 0 {{vdd}}
iv vdd ib 10u
ia vdd iba 10u
vset vset 0 {vset}
xcore vdd 0 tank tank vctl ib vbp vbr vcas 0 vco_core
xrep vdd 0 vbr vcas vctl vrep replica
xamp vdd 0 iba vrep vset vctl 0 cmfb

* foot copy at the amplifier's highest output, 1.2 ma forced
vgf gf 0 {{vdd-0.15}}
ifoot vdd df 1.28m
XMF df gf 0 0 sg13_lv_nmos w=48u l=0.13u ng=32
.control
save all @n.xcore.xmt.nsg13_lv_pmos[vdss]
op
echo "vcm = $&v(tank)"
echo "vfoot = $&v(xcore.foot)"
echo "vtop = $&v(xcore.top)"
echo "vctl = $&v(vctl)"
echo "foot_min = $&v(df)"
echo "top_sat = $&@n.xcore.xmt.nsg13_lv_pmos[vdss]"
.endc
.end
"""


def main():
    corners = sys.argv[1:] or ["tt", "ss", "ff"]
    for corner in corners:
        folder = FOLDER / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = ngspice.header_file(folder, corner)
        vdd = ngspice.CORNERS[corner]["vdd"]
        deck = DECK.format(header=header, analog=ROOT / "analog", vset=TARGET[corner], vdd=vdd)
        found = ngspice.values(ngspice.run(deck, folder, "headroom"))
        vgs_n = found["vcm"] - found["vfoot"]
        vsg_p = found["vtop"] - found["vcm"]
        stack = found["foot_min"] + vgs_n + vsg_p + found["top_sat"]
        print(f"{corner}: vdd {vdd} cm {found['vcm']:.3f} foot {found['vfoot']:.3f} top {found['vtop']:.3f} "
              f"vctl {found['vctl']:.3f} | foot min {found['foot_min']:.3f} vgs_n {vgs_n:.3f} vsg_p {vsg_p:.3f} "
              f"top sat {found['top_sat']:.3f} stack {stack:.3f} spare {vdd - stack:.3f} v")


if __name__ == "__main__":
    main()

"""Loop with the pump path on transistors and the oscillator and dividers behavioural.

This is the step between the all-behavioural loop and the all-transistor loop bench,
and the settling run of the split run. The oscillator is fitted by its free-running
frequency f0 at v0 and its gain kvco at the corner.
"""

import argparse
from pathlib import Path

from bench import loop, ngspice

FREF = 156.25e6
HERE = Path(__file__).resolve().parent


def deck(header, cells, vdd, f0, kvco, v0, step, icp, stop, edge):
    period = 1 / FREF
    phase0 = 16.5
    first = (1 - phase0 / 32) * period
    codes = [(icp >> bit) & 1 for bit in range(4)]
    return f"""pump path on transistors, oscillator behavioural
.include {header}
{cells}
.include {HERE / 'blocks.spice'}
vsupply vdd 0 {vdd}
vpd pd 0 0
ven cp_en 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {first - step} 20p 20p {period / 2 - 20e-12} {period})
rref refsrc ref 100
{chr(10).join(f'vicp{bit} icp{bit} 0 {vdd * level}' for bit, level in enumerate(codes))}
xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias
xpfd vdd 0 ref fb up upb dn dnb late pfd
xcp vdd 0 up upb dn dnb ib_cp cp_en icp0 icp1 icp2 icp3 vcp cp
xlf vcp vctrl 0 lf
xosc vctrl fb 0 bvco_div vhigh={vdd} f0={f0} kvco={kvco} v0={v0} phase0={phase0} edge={edge}
.ic v(vctrl)={v0} v(vcp)={v0} v(xlf.n1)={v0}
* the pfd's reset loop has a metastable operating point
.nodeset v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}
.options method=trap
.control
save v(ref) v(fb) v(vctrl)
tran 4p {stop} 0 4p
wrdata swap.txt v(ref) v(fb) v(vctrl)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--f0", type=float, default=5e9)
    parser.add_argument("--kvco", type=float, default=-330e6)
    parser.add_argument("--v0", type=float, default=0.6)
    parser.add_argument("--icp", type=int, default=5)
    parser.add_argument("--step", type=float, default=350e-12)
    parser.add_argument("--stop", type=float, default=1.2e-6)
    parser.add_argument("--edge", type=float, default=20, help="sharpness of the divided clock's edges")
    args = parser.parse_args()
    folder = ngspice.ROOT / "build" / "behavioural" / f"swap_{args.corner}_edge{args.edge:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, args.corner)
    vdd = ngspice.CORNERS[args.corner]["vdd"]
    cells = "\n".join(f".include {ngspice.ROOT / 'analog' / name}.spice" for name in ("bias", "pfd", "cp", "lf"))
    text = deck(header, cells, vdd, args.f0, args.kvco, args.v0, args.step, args.icp, args.stop, args.edge)
    ngspice.run(text, folder, "swap")
    errors, _ = loop.phase_error_table(folder / "swap.txt", vdd)
    loop.report_settling(errors)


if __name__ == "__main__":
    main()

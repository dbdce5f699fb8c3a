#!/usr/bin/env python3
"""PFD, pump and filter at vcp 0.6 V: charge per reference cycle against the phase error, and supply power."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice  # noqa: E402

PERIOD = 6.4e-9
EDGE = 25e-12
START = 1e-9
CYCLES = 4
LEADS_PS = (0, 30, -30, 100, -100)
CODE = 5


def deck(header, analog, leads):
    lines = ["pfd, pump and filter in lock", f".include {header}",
             f".include {analog / 'pfd.spice'}", f".include {analog / 'cp.spice'}", f".include {analog / 'lf.spice'}",
             ".options method=trap", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             *(f"Vb{bit} icp{bit} 0 {{{'vdd' if CODE >> bit & 1 else 0}}}" for bit in range(4)), ""]
    for index, lead in enumerate(leads):
        ref_delay = START + max(-lead, 0) * 1e-12
        fb_delay = START + max(lead, 0) * 1e-12
        lines += [f"* ref leads by {lead} ps",
                  f"Vr{index} rs{index} 0 pulse(0 {{vdd}} {ref_delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"Rr{index} rs{index} ref{index} 100",
                  f"Vf{index} fs{index} 0 pulse(0 {{vdd}} {fb_delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"Rf{index} fs{index} fb{index} 100",
                  f"Vpfd{index} vp{index} vdd 0", f"Vcp{index} vc{index} vdd 0",
                  f"XP{index} vp{index} 0 ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} late{index} pfd",
                  f".nodeset v(xp{index}.upn)={{vdd}} v(xp{index}.dnn)={{vdd}}",
                  f"Iib{index} vdd ib{index} 10u",
                  f"XC{index} vc{index} 0 up{index} upb{index} dn{index} dnb{index} ib{index} en icp0 icp1 icp2 icp3 pump{index} cp",
                  f"Vq{index} pump{index} vcp{index} 0",
                  f"XF{index} vcp{index} vctrl{index} 0 lf",
                  f".ic v(vcp{index})=0.6 v(xf{index}.n1)=0.6 v(vctrl{index})=0.6", ""]
    stop = START + CYCLES * PERIOD
    # the last cycle, from half a period before its reference edge
    begin = START + (CYCLES - 1.5) * PERIOD
    lines += [".options method=trap", f".tran 4p {stop}", ".control", "run"]
    for index, lead in enumerate(leads):
        lines += [f"meas tran q{index} integ i(Vq{index}) from={begin} to={begin + PERIOD}",
                  f"meas tran ip{index} avg i(Vpfd{index}) from={begin} to={begin + PERIOD}",
                  f"meas tran ic{index} avg i(Vcp{index}) from={begin} to={begin + PERIOD}",
                  f"echo \"case{index}_q_fc = $&q{index}\"",
                  f"echo \"case{index}_pfd_ua = $&ip{index}\"", f"echo \"case{index}_cp_ua = $&ic{index}\""]
    lines += ["wrdata lock.dat " + " ".join(f"v(vcp{index}) v(vctrl{index})" for index in range(len(leads))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--analog", default=str(ROOT / "analog"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "dev" / "pump"))
    parser.add_argument("--leads", nargs="+", type=float, default=LEADS_PS)
    arguments = parser.parse_args()
    folder = Path(arguments.folder) / f"lock_{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, arguments.corner)
    vdd = ngspice.CORNERS[arguments.corner]["vdd"]
    found = ngspice.values(ngspice.run(deck(header, Path(arguments.analog), arguments.leads), folder, "lock"))

    # current into the filter flows out of the pump, so the charge sign is that of dn minus up
    for index, lead in enumerate(arguments.leads):
        charge = found[f"case{index}_q_fc"] * 1e15
        print(f"lead {lead:+6.0f} ps: charge_fc = {charge:8.3f}")
    zero = list(arguments.leads).index(0) if 0 in arguments.leads else None
    if zero is not None:
        print(f"lock_charge_fc = {found[f'case{zero}_q_fc'] * 1e15:.3f}")
        print(f"pfd_uw = {-found[f'case{zero}_pfd_ua'] * vdd * 1e6:.1f}")
        print(f"cp_uw = {-found[f'case{zero}_cp_ua'] * vdd * 1e6:.1f}")
    table = np.loadtxt(folder / "lock.dat")
    for index, lead in enumerate(arguments.leads):
        vctrl = table[:, 4 * index + 3]
        print(f"lead {lead:+6.0f} ps: vctrl start {vctrl[0]:.4f} end {vctrl[-1]:.4f}")


if __name__ == "__main__":
    main()

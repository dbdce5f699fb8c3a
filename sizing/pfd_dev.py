#!/usr/bin/env python3
"""PFD pulse widths at one corner: aligned inputs and 100 ps and 1 ns leads either way."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice  # noqa: E402

PERIOD = 6.4e-9
EDGE = 25e-12
CASES = {"aligned": 0.0, "ref_lead_30p": 30e-12, "ref_lead_100p": 100e-12, "ref_lead_1n": 1e-9,
         "fb_lead_30p": -30e-12, "fb_lead_100p": -100e-12, "fb_lead_1n": -1e-9}
START = 1e-9
MEASURED_CYCLE = 3


def deck(header, cell):
    lines = ["pfd pulse widths", f".include {header}", f".include {cell}",
             ".options method=trap", "Vdd vdd 0 {vdd}", ""]
    for index, (case, lead) in enumerate(CASES.items()):
        ref_delay = START + max(-lead, 0.0)
        fb_delay = START + max(lead, 0.0)
        lines += [f"* {case}",
                  f"Vr{index} rs{index} 0 pulse(0 {{vdd}} {ref_delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"Rr{index} rs{index} ref{index} 100",
                  f"Vf{index} fs{index} 0 pulse(0 {{vdd}} {fb_delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"Rf{index} fs{index} fb{index} 100",
                  f"X{index} vdd 0 ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} late{index} pfd",
                  f".nodeset v(x{index}.upn)={{vdd}} v(x{index}.dnn)={{vdd}}",
                  f"Cu{index} up{index} 0 20f $ pump switch gate estimate",
                  f"Cub{index} upb{index} 0 20f $ pump switch gate estimate",
                  f"Cd{index} dn{index} 0 40f $ pump switch gate estimate",
                  f"Cdb{index} dnb{index} 0 40f $ pump switch gate estimate",
                  f"Cl{index} late{index} 0 3f $ logic input flip-flop estimate", ""]
    lines += [f".tran 4p {START + (MEASURED_CYCLE + 1) * PERIOD + 1e-9}", ".control", "run"]

    # widths at half supply of the phases that steer current into vcp: up high and dnb low
    window = START + MEASURED_CYCLE * PERIOD - 1.5e-9
    for index, case in enumerate(CASES):
        for name, node, start, stop in (("up", f"up{index}", "rise", "fall"), ("dn", f"dnb{index}", "fall", "rise")):
            lines += [f"let {case}_{name}_ps = -1",
                      f"meas tran on_{name}{index} when v({node})=0.5*vdd {start}=1 from={window}",
                      f"meas tran off_{name}{index} when v({node})=0.5*vdd {stop}=1 from={window}",
                      f"if on_{name}{index} > 0",
                      f"  let {case}_{name}_ps = (off_{name}{index} - on_{name}{index}) * 1e12",
                      "end",
                      f"echo \"{case}_{name}_ps = $&{case}_{name}_ps\""]
    # make-before-break margins, aligned case: upb falls after up rises, dn rises after dnb falls
    lines += [f"meas tran upb_fall when v(upb0)=0.5*vdd fall=1 from={window}",
              f"meas tran dn_rise when v(dn0)=0.5*vdd rise=1 from={window}",
              "let up_overlap_ps = (upb_fall - on_up0) * 1e12",
              "let dn_overlap_ps = (dn_rise - on_dn0) * 1e12",
              "echo \"up_overlap_ps = $&up_overlap_ps\"", "echo \"dn_overlap_ps = $&dn_overlap_ps\"",
              "meas tran ivdd avg i(Vdd) from={} to={}".format(START + PERIOD, START + 3 * PERIOD),
              "let pfd_uw = -ivdd * vdd * 1e6 / {}".format(len(CASES)),
              "echo \"pfd_uw = $&pfd_uw\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(ROOT / "analog" / "pfd.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "dev" / "pump"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder) / f"pfd_{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, arguments.corner)
    text = ngspice.run(deck(header, arguments.cell), folder, "pfd")
    found = ngspice.values(text)
    for name, value in found.items():
        if name.endswith(("_ps", "_uw")):
            print(f"{name} = {value:.4g}")
    for case, lead in CASES.items():
        net = found[f"{case}_up_ps"] - found[f"{case}_dn_ps"]
        print(f"{case}_net_ps = {net:.4g}")


if __name__ == "__main__":
    main()

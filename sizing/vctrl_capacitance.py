"""Small-signal capacitance that the varactors put on vctrl, with the tank held at its common mode."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import measure, ngspice  # noqa: E402

LEVELS = (0.3, 0.45, 0.6, 0.75, 0.9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = ROOT / "build" / "vctrl_capacitance" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    vdd = ngspice.CORNERS[args.corner]["vdd"]
    lines = ["vctrl capacitance", f".include {ngspice.header_file(folder, args.corner)}",
             f".include {ROOT / 'analog' / 'varactor.spice'}",
             f"vsupply vdd 0 {vdd}", "xvar vdd 0 tank_p tank_n vctrl varactor",
             "rtp tank_p tcm 1k", "rtn tank_n tcm 1k", f"vtcm tcm 0 {vdd / 2}",
             "vtune vctrl 0 dc 0.6 ac 1", ".control"]
    for index, level in enumerate(LEVELS):
        lines += [f"alter vtune dc = {level}", "ac lin 1 1meg 1meg",
                  f"let c{index} = abs(imag(i(vtune))) / (2 * pi * 1e6)", f"echo c{index} = $&c{index}"]
    lines += [".endc", ".end"]
    values = measure.read_values(ngspice.run("\n".join(lines) + "\n", folder, "vctrl"), [f"c{index}" for index in range(len(LEVELS))])
    for index, level in enumerate(LEVELS):
        print(f"vctrl {level:.2f} V: {values[f'c{index}'] * 1e15:.0f} fF")


if __name__ == "__main__":
    main()

"""Share widths of the temperature-flat bias outputs.

The ptat rail (beta multiplier) and the ctat rail (gate-source voltage across rppd) each drive one
probe pmos of the present share width. The script then scales the two widths so that the sum is
10 ua at 27 c and its product with an rppd is equal at -40 c and 105 c.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "dev" / "bias" / "flat"
PTAT_WIDTH = 11e-6
CTAT_WIDTH = 9.4e-6
TARGET = 10e-6
TEMPERATURES = (-40, 27, 105)


def deck(header):
    loads = "\n".join(f"V{name} {name} 0 0.45" for name in
                      ("cp", "pre", "amp", "dac", "vco", "div", "b0", "b1", "b2", "b3", "b4", "b5"))
    return f"""* ptat and ctat shares
.include {header}
.include {ROOT}/analog/bias.spice
Vdd vdd 0 {{vdd}}
Xbias vdd 0 0 cp pre amp dac vco div b0 b1 b2 b3 b4 b5 settle precharge ib_pc bias
{loads}
XPP pp xbias.pgate vdd vdd sg13_lv_pmos w={PTAT_WIDTH} l=2u
Vpp pp 0 0.45
XPC pc xbias.xctat vdd vdd sg13_lv_pmos w={CTAT_WIDTH} l=2u
Vpc pc 0 0.45
Vr rtop 0 0.1
XRref rtop 0 0 rppd w=1u l=34.7u
.control
foreach t {' '.join(str(t) for t in TEMPERATURES)}
  option temp=$t
  op
  let ptat = i(Vpp)
  let ctat = i(Vpc)
  let resistance = 0.1 / (-i(Vr))
  echo "ptat = $&ptat"
  echo "ctat = $&ctat"
  echo "resistance = $&resistance"
end
.endc
.end
"""


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(FOLDER, corner)
    log = ngspice.run(deck(header), FOLDER, "flat")
    ptat, ctat, resistance = (np.array([float(x) for x in re.findall(rf"^{name} = (\S+)", log, re.M)])
                              for name in ("ptat", "ctat", "resistance"))
    cold, room, hot = 0, 1, 2
    system = np.array([[ptat[room], ctat[room]],
                       [ptat[cold] * resistance[cold] - ptat[hot] * resistance[hot],
                        ctat[cold] * resistance[cold] - ctat[hot] * resistance[hot]]])
    scale = np.linalg.solve(system, [TARGET, 0.0])
    total = scale[0] * ptat + scale[1] * ctat
    print(f"ptat_width_um = {scale[0] * PTAT_WIDTH * 1e6:.3f}")
    print(f"ctat_width_um = {scale[1] * CTAT_WIDTH * 1e6:.3f}")
    for temperature, current, ohms in zip(TEMPERATURES, total, resistance):
        print(f"ir_mv at {temperature} c = {current * ohms * 1e3:.3f}")


if __name__ == "__main__":
    main()

"""Steps of cm_dac at its carries over mismatch samples (dc operating points)."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "dev" / "bias" / "dac_mismatch"
SAMPLES = 30
CODES = (3, 4, 7, 8, 15, 16, 23, 24)


def deck(header, seed):
    steps = []
    for code in CODES:
        for bit in range(5):
            steps.append(f"alter V{bit} dc = {'$&supply' if code >> bit & 1 else 0}")
        steps.append("op")
        steps.append("let offset = v(vset) - v(vtarget)")
        steps.append(f'echo "code {code} = $&offset"')
    body = "\n".join(steps)
    return f"""* cm_dac carries, seed {seed}
.include {header}
.include {ROOT}/analog/cm_dac.spice
.options seed={seed}
Vdd vdd 0 {{vdd}}
Iib vdd ib 10u
V0 c0 0 0
V1 c1 0 0
V2 c2 0 0
V3 c3 0 0
V4 c4 0 0
Xdac vdd 0 ib c0 c1 c2 c3 c4 vset vtarget 0 0 0 cm_dac
.control
op
let supply = v(vdd)
set supply = $&supply
{body.replace('$&supply', '$supply')}
.endc
.end
"""


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = FOLDER / "header.spice"
    process = ngspice.CORNERS[corner]["process"]
    header.write_text(ngspice.corner_header(corner).replace(f"mos_{process}\n", f"mos_{process}_mismatch\n", 1))
    worst = []
    for seed in range(1, SAMPLES + 1):
        log = ngspice.run(deck(header, seed), FOLDER, "carry")
        value = {int(code): float(number) for code, number in re.findall(r"^code (\d+) = (\S+)", log, re.M)}
        steps = [value[code + 1] - value[code] for code in CODES[::2]]
        lsb = (value[24] - value[3]) / 21
        worst.append(min(steps) / lsb)
        print(f"seed {seed}: carry steps " + " ".join(f"{step * 1e3:.2f}" for step in steps) + " mv", flush=True)
    worst = np.array(worst)
    print(f"smallest_step_lsb = {worst.min():.3f}")
    print(f"step_mean_lsb = {worst.mean():.3f}")
    print(f"step_sigma_lsb = {worst.std(ddof=1):.3f}")


if __name__ == "__main__":
    main()

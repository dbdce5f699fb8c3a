"""Input offset of cm_cmp over mismatch samples: a slow input ramp, then the first high decision."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "dev" / "bias" / "offset"
SAMPLES = 30


def deck(header, seed):
    return f"""* cm_cmp offset, seed {seed}
.include {header}
.include {ROOT}/analog/cm_cmp.spice
.options method=trap seed={seed}
Vdd vdd 0 {{vdd}}
Vclk clks 0 pulse(0 {{vdd}} 1.01n 30p 30p 3.17n 6.4n)
Rclk clks clk 100
Vt vt 0 {{vdd/2}}
Vs vs vt pwl(0 -30m 641n 30m)
X1 vdd 0 clk vs vt hi cm_cmp
Cl hi 0 5f
.control
tran 2p 645n 0 10p
let middle = v(vdd)[0] / 2
meas tran t_flip when v(hi)=$&middle rise=1
let offset_mv = (-30m + 60m * (t_flip - 0n) / 641n) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
"""


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = FOLDER / "header.spice"
    text = ngspice.corner_header(corner).replace(f"mos_{ngspice.CORNERS[corner]['process']}\n",
                                                 f"mos_{ngspice.CORNERS[corner]['process']}_mismatch\n", 1)
    header.write_text(text)
    offsets = []
    for seed in range(1, SAMPLES + 1):
        log = ngspice.run(deck(header, seed), FOLDER, "offset")
        offsets.append(ngspice.values(log)["offset_mv"])
        print(f"seed {seed}: {offsets[-1]:.2f} mv", flush=True)
    offsets = np.array(offsets)
    print(f"offset_mean_mv = {offsets.mean():.2f}")
    print(f"offset_sigma_mv = {offsets.std(ddof=1):.2f}")
    print(f"offset_3sigma_mv = {3 * offsets.std(ddof=1):.2f}")


if __name__ == "__main__":
    main()

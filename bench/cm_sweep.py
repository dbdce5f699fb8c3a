#!/usr/bin/env python3
"""Tank common mode against the cm_dac code at band 3, vctrl at mid-rail, with the real loads."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice

CODES = 32
BAND = 3
WINDOW = (8e-9, 12e-9)

DECK = """cm sweep
.include {header}
.include {cells}

.param code=0

vdd vdd 0 {{vdd}}
vss vss 0 0
vpd pd 0 0
xbias vdd vss pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias
rcp ib_cp 0 10k
rpre ib_pre 0 10k

xvco vdd vss tank_p tank_n vctrl b0 b1 b2 ib_vco vctl vrep vsense ib_div ip in qp qn lcvco
xcoil tank_p tank_n vss coil
xcmfb vdd vss ib_amp vrep vset vctl cmfb
xdac vdd vss ib_dac c0 c1 c2 c3 c4 vset vtarget cm_dac
vc0 c0 0 {{vdd*(code-2*floor(code/2))}}
vc1 c1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vc2 c2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vc3 c3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
vc4 c4 0 {{vdd*floor(code/16)}}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vctrl vctrl 0 {{vdd/2}}

xbuf0 vdd vss ib_buf0 ip in ck0 cml2cmos
xbuf1 vdd vss ib_buf1 qp qn ck90 cml2cmos
xbuf2 vdd vss ib_buf2 in ip ck180 cml2cmos
xbuf3 vdd vss ib_buf3 qn qp ck270 cml2cmos
xbuf4 vdd vss ib_buf4 ip in div_in cml2cmos
xbuf5 vdd vss ib_buf5 qp qn dummy_out cml2cmos
xdiv vdd vss div_in fb_clk tspc16
cl0 ck0 0 50f
cl1 ck90 0 50f
cl2 ck180 0 50f
cl3 ck270 0 50f
cldummy dummy_out 0 3f

ikick tank_p tank_n pulse(0 300u 100p 20p 20p 100p 1)

.options method=trap
.control
{runs}
.endc
.end
"""

RUN = """alterparam code = {code}
reset
tran 4p {stop} 0 4p
meas tran vset_{code} avg v(vset) from={start} to={stop}
meas tran vtarget_{code} avg v(vtarget) from={start} to={stop}
meas tran vrep_{code} avg v(vrep) from={start} to={stop}
meas tran vsense_{code} avg v(vsense) from={start} to={stop}
meas tran vctl_{code} avg v(vctl) from={start} to={stop}
"""


def simulate(codes, folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header_file(folder, corner)
    bits = {f"b{i}": f"{{vdd*{(BAND >> i) & 1}}}" for i in range(3)}
    runs = "".join(RUN.format(code=code, start=WINDOW[0], stop=WINDOW[1]) for code in codes)
    deck = DECK.format(header=header, cells=ngspice.cells_file(), runs=runs, **bits)
    return ngspice.values(ngspice.run(deck, folder, "sweep"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "cm_sweep"))
    args = parser.parse_args()
    out = Path(args.out)

    # two one-thread runs, each on half of the codes
    halves = [list(range(0, CODES, 2)), list(range(1, CODES, 2))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, half, out / f"{args.corner}_{index}", args.corner)
                for index, half in enumerate(halves)]
        found = {}
        for job in jobs:
            found.update(job.result())

    names = ("vset", "vtarget", "vrep", "vsense", "vctl")
    table = np.array([[code] + [found[f"{name}_{code}"] for name in names] for code in range(CODES)])
    path = out / f"cm_sweep_{args.corner}.txt"
    header = "code " + " ".join(names)
    np.savetxt(path, table, fmt=["%d"] + ["%.5f"] * len(names), header=header)

    codes, vset, vtarget, vsense = table[:, 0], table[:, 1], table[:, 2], table[:, 4]
    print(f"{'code':>4} {'vset':>8} {'vrep':>8} {'vsense':>8}")
    for row in table:
        print(f"{int(row[0]):4d} {row[1]:8.4f} {row[3]:8.4f} {row[4]:8.4f}")

    # least-squares slopes, vsense against code and against the vset step
    vset_step = np.polyfit(codes, vset, 1)[0]
    sense_step = np.polyfit(codes, vsense, 1)[0]
    monotonic = bool(np.all(np.diff(vsense) > 0))
    trim = int(codes[np.argmin(np.abs(vsense - vtarget))])
    print(f"vset_step_mv = {vset_step * 1e3:.3f}")
    print(f"vsense_step_mv = {sense_step * 1e3:.3f}")
    print(f"slope = {sense_step / vset_step:.3f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"trim_code = {trim}")
    print(f"cm_error_mv = {(vsense[trim] - vtarget[trim]) * 1e3:.2f}")
    print(f"table written to {path}")
    return 0 if monotonic and sense_step / vset_step >= 0.5 else 1


if __name__ == "__main__":
    sys.exit(main())

"""Product of the pump and preset bias currents with rppd over the temperature range."""

import os
import sys
import time
from pathlib import Path

from bench import measure, ngspice

TEMPERATURES = (-40, 32.5, 105)
LABELS = ("cold", "mid", "hot")
OUTPUTS = ("ib_cp", "ib_pre")


def deck(header, cells, vdd):
    lines = ["bias currents into rppd over temperature", f".include {header}", f".include {cells}",
             f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             # the loop filter's r1, so the voltage is icp x r1 up to the mirror ratio
             "xrcp ib_cp 0 0 rppd w=1u l=34.76u",
             "xrpre ib_pre 0 0 rppd w=1u l=34.76u"]
    for index, name in enumerate(("ib_amp", "ib_dac", "ib_vco", "ib_div", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3",
                                  "ib_buf4", "ib_buf5")):
        lines.append(f"xload{index} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u")
    step = (TEMPERATURES[-1] - TEMPERATURES[0]) / (len(TEMPERATURES) - 1)
    lines += [".control", f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {step}"]
    for index, temperature in enumerate(TEMPERATURES):
        for output in OUTPUTS:
            lines += [f"let {output}_{index} = v({output})[{index}]", f"echo {output}_{index} = $&{output}_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    started = time.monotonic()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ngspice.ROOT / "build" / "bias_temperature" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.CORNERS[corner]["vdd"])
    text = ngspice.run(deck(ngspice.header_file(folder, corner), ngspice.cells_file(), vdd), folder, "bias")
    names = [f"{output}_{index}" for output in OUTPUTS for index in range(len(TEMPERATURES))]
    values = measure.read_values(text, names)
    worst = 0.0
    for output in OUTPUTS:
        levels = [values[f"{output}_{index}"] for index in range(len(TEMPERATURES))]
        mean = sum(levels) / len(levels)
        if mean <= 0:
            raise SystemExit(f"{output} delivers no current")
        worst = max(worst, (max(levels) - min(levels)) / mean * 100)
        for label, level in zip(LABELS, levels):
            print(f"{output}_ir_mv_{label} = {level * 1e3:.3f}")
    print(f"ir_drift_pct = {worst:.3f}")
    ngspice.print_usage(started)


if __name__ == "__main__":
    sys.exit(main())

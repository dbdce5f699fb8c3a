"""Loop-gain bench: the logic's trims at the corner, the measured pump, KVCO and vctrl capacitance, then the loop's bandwidth and margin.

The figures are from the model, fed by transistor runs of the blocks at this corner.
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# one thread a bench, as for ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from bench import model, ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    corner = ngspice.corner_from_environment("loop_gain", args.corner)
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    began = time.monotonic()

    cm, points = model.trimmed_points(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        capacitances, pumps = model.submit_loop_parts(pool, corner, cm, points)
        found = model.loops(corner, points, capacitances.result(), pumps.result())
    model.print_loops(points, found)

    ngspice.print_usage(began)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)

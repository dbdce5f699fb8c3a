"""Codes trimmed at one temperature and held at another, through the loop model.

The logic trims the common-mode code, the band and the pump code once, at start-up. This
run trims them at --trim-temp and then measures the blocks at --hold-temp with the codes
held: the band must still reach each target inside the pump's window, and the loop's
bandwidth and margin follow from the held pump code.
"""

import argparse
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from bench import calibration, model, ngspice, oscillator  # noqa: E402

# the pump holds vctrl inside this window
WINDOW = (0.3, 0.9)


def corner_at(name, temp, folder):
    corner = ngspice.Corner(name, ngspice.CORNERS[name]["vdd"], folder)
    corner.header = ngspice.header_file(corner.folder, name, temp=temp)
    return corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--trim-temp", type=float, required=True)
    parser.add_argument("--hold-temp", type=float, required=True)
    args = parser.parse_args()

    base = ngspice.ROOT / "build" / "model_drift" / f"{args.corner}_{args.trim_temp:g}_to_{args.hold_temp:g}"
    trim = corner_at(args.corner, args.trim_temp, base / "trim")
    trimmed = calibration.calibrate(trim, model.TARGETS)
    print(f"trim_temp_c = {args.trim_temp:g}")
    print(f"cm_code = {trimmed['cm']}")
    for target, point in trimmed["points"].items():
        label = f"{target / 1e9:.2f}ghz"
        print(f"trim_band_{label} = {point['band']}")
        print(f"trim_icp_code_{label} = {point['code']}")
        print(f"trim_vlock_{label}_v = {point['vlock']:.4f}")

    hold = corner_at(args.corner, args.hold_temp, base / "hold")
    print(f"hold_temp_c = {args.hold_temp:g}")
    held = dict(cm=trimmed["cm"], bands={target: point["band"] for target, point in trimmed["points"].items()},
                codes={target: point["code"] for target, point in trimmed["points"].items()})
    points = calibration.calibrate(hold, model.TARGETS, held=held)["points"]
    lost = 0
    for target in model.TARGETS:
        label = f"{target / 1e9:.2f}ghz"
        # the band kept from the trim must still reach this target inside the pump's window
        inside = WINDOW[0] <= points[target]["vlock"] <= WINDOW[1]
        print(f"band_lost_{label} = {0 if inside else 1}")
        if not inside:
            lost += 1
            del points[target]
    found = model.loops(hold, points, oscillator.vctrl_capacitances(hold, held["cm"], model.lock_places(points)),
                        model.pump_characterisations(hold, points), args.hold_temp)
    model.print_loops(points, found)
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())

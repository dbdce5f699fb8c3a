"""Phase error of a behavioural or split loop run, from its wrdata file of ref, fb and vctrl."""

import argparse

from bench import measure

VDD = 1.2


def report(path, vdd):
    table = measure.read_table(path)
    t, ref, fb = table[:, 0], table[:, 1], table[:, 3]
    errors = measure.phase_errors(measure.crossings(t, ref, vdd / 2), measure.crossings(t, fb, vdd / 2))
    print(f"step_ps = {errors[0, 1] * 1e12:.3f}")
    print(f"phase_error_ps = {measure.largest_error(errors, 16) * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, default=VDD)
    args = parser.parse_args()
    report(args.table, args.vdd)


if __name__ == "__main__":
    main()

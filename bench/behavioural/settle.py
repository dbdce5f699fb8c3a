"""Phase error of a behavioural or split loop run, from its wrdata file of ref, fb and vctrl."""

import argparse

from bench import loop

VDD = 1.2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, default=VDD)
    args = parser.parse_args()
    errors, _ = loop.phase_error_table(args.table, args.vdd)
    loop.report_settling(errors)


if __name__ == "__main__":
    main()

"""Prints each bench's wall and CPU time at each corner from a sign-off run's folders, as a Markdown table."""

import argparse
import json
import re
import sys
from pathlib import Path

ORDER = ("tt", "ss", "ff")
USAGE = re.compile(r"^(wall_s|cpu_s) = (.*)$", re.MULTILINE)


def usage(text):
    """wall_s and cpu_s as a bench printed them last in its log."""
    found = {}
    for name, value in USAGE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"unreadable {name} = {value!r}") from None
        if not found[name] >= 0:
            raise ValueError(f"{name} = {value} is not a time")
    if set(found) != {"wall_s", "cpu_s"}:
        raise ValueError(f"the log gives {sorted(found) or 'neither'} of wall_s and cpu_s")
    return found["wall_s"], found["cpu_s"]


def deck_wall(folder):
    """Wall time of a deck bench's run, from its command file to its log, since ngspice prints no CPU time."""
    try:
        return (folder / "run.log").stat().st_mtime - (folder / "run.log.cmd").stat().st_mtime
    except OSError as error:
        raise ValueError(f"no deck run in {folder}: {error}") from None


def runs(signoff_folder):
    """(bench, run, wall_s, cpu_s or None) for every run of the spec check in a sign-off folder."""
    spec = Path(signoff_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"no spec runs in {signoff_folder}")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if log.is_file():
                found.append((bench.name, run.name, *usage(log.read_text(errors="replace"))))
            else:
                found.append((bench.name, run.name, deck_wall(run), None))
    if not found:
        raise ValueError(f"no bench runs under {spec}")
    return found


def check_seconds(report):
    """Each check's time in seconds from report.json."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the checks' times from {report}: {error}") from None


def sort_key(row):
    bench, run = row[0], row[1]
    corner, _, sample = run.partition("_sample_")
    return bench, ORDER.index(corner) if corner in ORDER else len(ORDER), int(sample) if sample.isdigit() else 0


def table(rows):
    lines = ["| Bench | Run | Wall | CPU |", "|---|---|---|---|"]
    for bench, run, wall, cpu in sorted(rows, key=sort_key):
        shown = f"{cpu:.0f} s" if cpu is not None else "not printed (one ngspice thread)"
        lines.append(f"| {bench} | {run.replace('_', ' ')} | {wall:.0f} s | {shown} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off folders, such as build/signoff/mobiq")
    args = parser.parse_args()
    try:
        for folder in args.folders:
            print(f"{folder}\n")
            rows = runs(folder)
            print(table(rows))
            total = sum(cpu for _, _, _, cpu in rows if cpu is not None)
            print(f"\nCPU printed by the spec check's benches: {total:.0f} s")
            seconds = check_seconds(Path(folder) / "report.json")
            print("checks: " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()) + "\n")
    except ValueError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

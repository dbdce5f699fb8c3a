"""Flow bench: mobiq_ctrl through the stock OpenROAD flow for ihp-sg13g2, timed at the slow and fast Liberty."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bench.ngspice import print_usage

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
SOURCES = [ROOT / "rtl" / "mobiq_ctrl.sv", FLOW / "config.mk", FLOW / "constraints.sdc",
           FLOW / "make_tracks.tcl", FLOW / "fastroute.tcl", FLOW / "slack.tcl"]
CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "mobiq_ctrl" / "base"

# one thread, since CI runs the flow beside the simulations
THREADS = 1

STEPS = {
    "synth": ("1_1_yosys_canonicalize", "1_2_yosys", "1_synth"),
    "floorplan": ("2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn"),
    "place": ("3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp"),
    "cts": ("4_1_cts",),
    "global_route": ("5_1_grt",),
    "detail_route": ("5_2_route",),
    "finish": ("5_3_fillcell", "6_1_fill", "6_1_merge", "6_report"),
}


class FlowError(RuntimeError):
    pass


def read_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        try:
            slacks[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    setup = min(slacks[corner][0] for corner in corners)
    hold = min(slacks[corner][1] for corner in corners)
    return setup, hold


def read_route(text):
    """Violations after the last iteration, iterations in all, violations after the first, and router runs."""
    # an antenna repair reruns the router in the same log, with its iterations counted from 0 again
    runs = re.findall(r"^\[INFO DRT-0194\] Start detail routing\.$", text, re.MULTILINE)
    ends = re.findall(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.MULTILINE)
    # the last iteration can be a "guides tiles" or "stubborn tiles" one rather than an "optimization" one
    starts = re.findall(r"^\[INFO DRT-0195\] Start \d+(?:st|nd|rd|th) [a-z ]+ iteration\.$", text, re.MULTILINE)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if not runs or len(runs) != len(ends):
        raise FlowError(f"the detailed route log has {len(runs)} router starts and {len(ends)} ends")
    if len(counts) != len(starts):
        raise FlowError(f"the detailed route log has {len(starts)} iterations and {len(counts)} counts")
    if not all(count.isdigit() for count in counts):
        raise FlowError(f"unreadable violation count in {counts}")
    return int(counts[-1]), len(starts), int(counts[0]), len(runs)


def read_area(text):
    try:
        metrics = json.loads(text)
        return {"die": float(metrics["finish__design__die__area"]),
                "core": float(metrics["finish__design__core__area"]),
                "utilization": float(metrics["finish__design__instance__utilization__stdcell"]),
                "cells": int(metrics["finish__design__instance__count__stdcell"])}
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics: {error}") from None


def read_cpu(text):
    """CPU seconds, user and system, from the time line that the flow puts at the end of a step's log."""
    lines = re.findall(r"^Elapsed time: \S+ CPU time: user (\S+) sys (\S+) .*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise FlowError(f"the log has {len(lines)} CPU time lines, not one")
    try:
        return float(lines[0][0]) + float(lines[0][1])
    except ValueError:
        raise FlowError(f"unreadable CPU time in {lines[0]}") from None


def read_step_cpu(logs):
    """CPU seconds of each step in STEPS, summed over its logs."""
    found = {path.stem for path in logs.glob("*.log")}
    listed = {name for names in STEPS.values() for name in names}
    if found - listed:
        raise FlowError(f"logs of no listed step: {', '.join(sorted(found - listed))}")
    if listed - found:
        raise FlowError(f"no log of step {', '.join(sorted(listed - found))}")
    return {step: sum(read_cpu((logs / f"{name}.log").read_text()) for name in names)
            for step, names in STEPS.items()}


def run_flow(flow_home):
    # a fresh run every time, so that no stage is left from another
    for folder in ("src", "results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    source = WORK / "src"
    source.mkdir(parents=True)
    for path in SOURCES:
        shutil.copy2(path, source / path.name)

    log = WORK / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={source / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    with log.open("w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=WORK)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def read_run():
    reports = WORK / "reports" / DESIGN
    logs = WORK / "logs" / DESIGN
    try:
        slacks = read_slacks((reports / "6_corner_slack.rpt").read_text())
        route = read_route((logs / "5_2_route.log").read_text())
        area = read_area((logs / "6_report.json").read_text())
        cpu = read_step_cpu(logs)
    except OSError as error:
        raise FlowError(f"missing flow report: {error}") from None
    return slacks, route, area, cpu


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow bench error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(flow_home)
        slacks, route, area, cpu = read_run()
        setup, hold = worst_slacks(slacks)
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    violations, iterations, first, runs = route
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"route_iterations = {iterations}")
    print(f"route_first_violations = {first}")
    print(f"route_runs = {runs}")
    print(f"die_area_um2 = {area['die']:.1f}")
    print(f"core_area_um2 = {area['core']:.1f}")
    print(f"utilization_pct = {100 * area['utilization']:.1f}")
    print(f"cells = {area['cells']}")
    for step, seconds in cpu.items():
        print(f"cpu_{step}_s = {seconds:.1f}")
    print(f"cpu_flow_s = {sum(cpu.values()):.1f}")
    print(f"threads = {THREADS}")
    print_usage(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())

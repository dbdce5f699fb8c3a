"""Flow bench: mobiq_ctrl through the stock OpenROAD flow for ihp-sg13g2, timed at the slow and fast Liberty."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
SOURCES = [ROOT / "rtl" / "mobiq_ctrl.sv", FLOW / "config.mk", FLOW / "constraints.sdc",
           FLOW / "make_tracks.tcl", FLOW / "fastroute.tcl", FLOW / "slack.tcl"]
CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "mobiq_ctrl" / "base"
STAMP = WORK / "src" / "stamp"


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


def read_violations(text):
    # the detailed router's last count is the one left after its final iteration
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def read_area(text):
    try:
        metrics = json.loads(text)
        return float(metrics["finish__design__core__area"]), int(metrics["finish__design__instance__count__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics: {error}") from None


def fingerprint(flow_home):
    digest = hashlib.sha256(str(flow_home).encode())
    for path in SOURCES:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def run_flow(flow_home):
    source = WORK / "src"
    stamp = fingerprint(flow_home)
    if STAMP.exists() and STAMP.read_text().strip() == stamp:
        print("reusing the flow run of these sources")
        return

    # a fresh run every time the sources change, so that no stage is left from older ones
    for folder in ("src", "results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    source.mkdir(parents=True)
    for path in SOURCES:
        shutil.copy2(path, source / path.name)

    log = WORK / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={source / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=1"]
    with log.open("w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=WORK)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))
    STAMP.write_text(stamp + "\n")


def read_run():
    reports = WORK / "reports" / DESIGN
    logs = WORK / "logs" / DESIGN
    try:
        slacks = read_slacks((reports / "6_corner_slack.rpt").read_text())
        violations = read_violations((logs / "5_2_route.log").read_text())
        area, cells = read_area((logs / "6_report.json").read_text())
    except OSError as error:
        raise FlowError(f"missing flow report: {error}") from None
    return slacks, violations, area, cells


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow bench error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(flow_home)
        slacks, violations, area, cells = read_run()
        setup, hold = worst_slacks(slacks)
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Logic bench: the cocotb cases of mobiq_ctrl on Verilator around the plant, and the Icarus reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from bench import ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mobiq_ctrl.sv"
TB = ROOT / "tb"
MISSES = TB / "listed_misses.toml"


class BenchError(RuntimeError):
    pass


def cocotb_cases(folder, only=None):
    from cocotb_tools.runner import get_results, get_runner

    summary = folder / "summary.json"
    summary.unlink(missing_ok=True)
    runner = get_runner("verilator")
    runner.build(sources=[RTL, TB / "tb_top.sv"], hdl_toplevel="tb_top", build_dir=folder / "verilator",
                 build_args=["--timing", "-Wno-fatal"], timescale=("1ps", "1ps"), always=True)
    path = os.pathsep.join([str(ROOT), str(TB), os.environ.get("PYTHONPATH", "")])
    results = runner.test(hdl_toplevel="tb_top", test_module="test_mobiq_ctrl", test_dir=TB,
                          testcase=[*only, "summary"] if only else None,
                          build_dir=folder / "verilator", results_xml=str(folder / "results.xml"),
                          extra_env={"LOGIC_SUMMARY": str(summary), "PYTHONPATH": path})
    tests, crashed = get_results(results)
    if not summary.exists():
        raise BenchError("the cocotb run wrote no summary")
    found = json.loads(summary.read_text())
    # the summary test itself is not a case
    return found, tests - 1, crashed


def lint():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"verilator lint failed: {done.stderr.strip()[:800]}")


def reset_test(folder):
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TB / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed: {run.stderr[-400:]}")
    return unknown_outputs(run.stdout)


def unknown_outputs(text):
    """The reset test's one count of unknown output bits; anything else is an error."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1 or "$finish" not in text:
        raise BenchError(f"the reset test did not finish: {text[-400:]}")
    return int(found[0])


def listed_misses(path=MISSES):
    """(case, check) pairs of the listed misses, each with its reason."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("miss", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"listed misses unreadable: {error}") from error
    misses = []
    for entry in entries:
        if set(entry) != {"case", "check", "reason"} or not all(isinstance(value, str) and value.strip()
                                                                 for value in entry.values()):
            raise BenchError(f"a listed miss needs case, check and reason, and nothing else: {entry}")
        misses.append((entry["case"], entry["check"], entry["reason"]))
    return misses


def split_failures(failures, misses):
    """Failures not on the list, failures on it, and listed misses that failed nowhere.

    A failure reads "case: check detail", and a listed check covers every window position of its case.
    """
    fresh, listed = [], []
    matched = set()
    for failure in failures:
        hits = [index for index, (case, check, _) in enumerate(misses) if failure.startswith(f"{case}: {check}")]
        if hits:
            listed.append(failure)
            matched.update(hits)
        else:
            fresh.append(failure)
    stale = [misses[index] for index in range(len(misses)) if index not in matched]
    return fresh, listed, stale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="run these cocotb tests alone, while working on them")
    args = parser.parse_args()
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lint()
        unknown = reset_test(folder)
        misses = listed_misses()
        found, tests, crashed = cocotb_cases(folder, args.only)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    cases = found["cases"]
    fresh, listed, stale = split_failures(found["failures"], misses)
    # a listed miss counts only while its case runs, so that --only runs stay clean
    stale = [miss for miss in stale if miss[0] in cases]
    for failure in fresh:
        print(f"failed: {failure}")
    for failure in listed:
        print(f"listed miss: {failure}")
    for case, check, reason in stale:
        print(f"failed: listed miss {case}: {check} no longer fails; remove it from {MISSES.name}")
    # a case that raised before its last check counts as a failure and not as a case
    failures = len(fresh) + len(stale) + crashed
    cold_start = found["figures"].get("cold_start_tt_us", float("nan"))
    for name, value in sorted(found["figures"].items()):
        print(f"{name} = {value:.2f}")
    print(f"checks = {found['checks']}")
    print(f"cocotb_tests = {tests}")
    print(f"crashed_tests = {crashed}")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(listed)}")
    print(f"cases = {len(cases)}")
    print(f"cold_start_us = {cold_start:.2f}")
    print(f"unknown_outputs = {unknown}")
    ngspice.print_usage(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())

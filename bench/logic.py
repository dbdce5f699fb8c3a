"""Logic bench: the cocotb cases of mobiq_ctrl on Verilator around the plant, and the Icarus reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mobiq_ctrl.sv"
TB = ROOT / "tb"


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="run these cocotb tests alone, while working on them")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lint()
        unknown = reset_test(folder)
        found, tests, crashed = cocotb_cases(folder, args.only)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for failure in found["failures"]:
        print(f"failed: {failure}")
    cases = found["cases"]
    # a case that raised before its last check counts as a failure and not as a case
    failures = len(found["failures"]) + crashed
    cold_start = found["figures"].get("cold_start_tt_us", float("nan"))
    for name, value in sorted(found["figures"].items()):
        print(f"{name} = {value:.2f}")
    print(f"checks = {found['checks']}")
    print(f"cocotb_tests = {tests}")
    print(f"crashed_tests = {crashed}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cold_start_us = {cold_start:.2f}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

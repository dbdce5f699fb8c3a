import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("bench_times", ROOT / "doc" / "bench_times.py")
bench_times = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_times)


def test_usage_takes_the_last_lines():
    text = "netlist: x\nwall_s = 12\ncpu_s = 30\nmore = 1\nwall_s = 614\ncpu_s = 688\n"
    assert bench_times.usage(text) == (614.0, 688.0)
    # the two lines in either order
    assert bench_times.usage("cpu_s = 5\nwall_s = 9\n") == (9.0, 5.0)


@pytest.mark.parametrize("text", ["", "wall_s = 10\n", "cpu_s = 10\n", "wall_s = ten\ncpu_s = 1\n",
                                  "wall_s = 10\ncpu_s = nan\n", "wall_s = -1\ncpu_s = 1\n"])
def test_missing_or_garbled_usage_fails(text):
    with pytest.raises(ValueError):
        bench_times.usage(text)


def make_run(folder, bench, run, text=None, deck_seconds=None):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    if text is not None:
        (path / "command.log").write_text(text)
    if deck_seconds is not None:
        (path / "run.log.cmd").write_text("ngspice\n")
        (path / "run.log").write_text("done\n")
        start = 1_000_000.0
        os.utime(path / "run.log.cmd", (start, start))
        os.utime(path / "run.log", (start + deck_seconds, start + deck_seconds))
    return path


def test_runs_and_table(tmp_path):
    make_run(tmp_path, "loop", "ss", "wall_s = 700\ncpu_s = 800\n")
    make_run(tmp_path, "loop", "tt", "wall_s = 614\ncpu_s = 688\n")
    make_run(tmp_path, "vco", "tt", deck_seconds=147)
    make_run(tmp_path, "div2", "tt_sample_10", "wall_s = 90\ncpu_s = 85\n")
    make_run(tmp_path, "div2", "tt_sample_2", "wall_s = 95\ncpu_s = 91\n")
    found = bench_times.runs(tmp_path)
    assert ("vco", "tt", 147.0, None) in found
    lines = bench_times.table(found).splitlines()
    assert lines[2:] == ["| div2 | tt sample 2 | 95 s | 91 s |", "| div2 | tt sample 10 | 90 s | 85 s |",
                         "| loop | tt | 614 s | 688 s |", "| loop | ss | 700 s | 800 s |",
                         "| vco | tt | 147 s | not printed (one ngspice thread) |"]


def test_a_run_without_times_fails(tmp_path):
    make_run(tmp_path, "loop", "tt", "wall_s = 614\ncpu_s = 688\n")
    make_run(tmp_path, "model", "tt", "bench failed\n")
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path)
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path / "none")
    make_run(tmp_path / "other", "vco", "tt")
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path / "other")


def test_check_seconds(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1350.2}, "faults": {"seconds": 775.0}}}))
    assert bench_times.check_seconds(report) == {"spec": 1350.2, "faults": 775.0}
    report.write_text(json.dumps({"checks": {"spec": {}}}))
    with pytest.raises(ValueError):
        bench_times.check_seconds(report)
    with pytest.raises(ValueError):
        bench_times.check_seconds(tmp_path / "missing.json")

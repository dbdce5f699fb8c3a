import json

import pytest

from flow import bench

SLACKS = "corner slow setup 0.3655 hold 0.0977\ncorner fast setup 1.6977 hold -0.0524\n"

ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 805 violations.
    elapsed time = 00:02:26, memory = 631.31 (MB).
[INFO DRT-0199]   Number of violations = 1202.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 456.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 509.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 28.
[INFO DRT-0195] Start 4th guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

ANTENNA_RERUN = """[INFO GRT-0012] Found 1 antenna violations.
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

TIME_LINE = "Elapsed time: 8:32.30[h:]min:sec. CPU time: user 510.63 sys 1.59 (99%). Peak memory: 649796KB.\n"

METRICS = {"finish__design__die__area": 129586, "finish__design__core__area": 104255,
           "finish__design__instance__utilization__stdcell": 0.427637,
           "finish__design__instance__count__stdcell": 3282}


def test_slacks_are_read_by_corner():
    slacks = bench.read_slacks(SLACKS)
    assert slacks == {"slow": (0.3655, 0.0977), "fast": (1.6977, -0.0524)}


def test_worst_is_taken_over_both_corners_in_either_order():
    forward = {"slow": (0.37, 0.10), "fast": (1.70, -0.05)}
    backward = {"fast": (-0.20, 0.30), "slow": (0.50, 0.08)}
    assert bench.worst_slacks(forward) == (0.37, -0.05)
    assert bench.worst_slacks(backward) == (-0.20, 0.08)
    reordered = "\n".join(reversed(SLACKS.splitlines()))
    assert bench.worst_slacks(bench.read_slacks(reordered)) == (0.3655, -0.0524)


@pytest.mark.parametrize("text", ["corner slow setup 0.1 hold x\n", "slow 0.1 0.2\n",
                                  "corner slow setup 0.1\n"])
def test_garbled_slack_report_fails(text):
    with pytest.raises(bench.FlowError):
        bench.read_slacks(text)


@pytest.mark.parametrize("text", ["", "corner slow setup 0.3 hold 0.1\n"])
def test_missing_corner_fails(text):
    with pytest.raises(bench.FlowError):
        bench.worst_slacks(bench.read_slacks(text))


def test_route_gives_last_count_iterations_first_count_and_runs():
    assert bench.read_route(ROUTE_LOG) == (0, 5, 1202, 1)
    assert bench.read_route(ROUTE_LOG + ANTENNA_RERUN) == (0, 7, 1202, 2)


@pytest.mark.parametrize("text", ["", "Completing 100% with 0 violations.\n",
                                  ROUTE_LOG.replace("violations = 0.", "violations = many.")])
def test_route_log_without_count_fails(text):
    with pytest.raises(bench.FlowError):
        bench.read_route(text)


@pytest.mark.parametrize("text", [
    ROUTE_LOG + "[INFO DRT-0195] Start 5th optimization iteration.\n",
    ROUTE_LOG.replace("[INFO DRT-0195] Start 4th guides tiles iteration.\n", ""),
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE_LOG + ANTENNA_RERUN.replace("[INFO DRT-0194] Start detail routing.\n", ""),
])
def test_route_log_with_unpaired_iterations_fails(text):
    with pytest.raises(bench.FlowError):
        bench.read_route(text)


def test_area_and_cells_are_read():
    assert bench.read_area(json.dumps(METRICS)) == {"die": 129586.0, "core": 104255.0,
                                                    "utilization": 0.427637, "cells": 3282}


@pytest.mark.parametrize("text", ["", "{", json.dumps({"finish__design__core__area": 1.0}),
                                  json.dumps(dict(METRICS, finish__design__die__area="wide"))])
def test_garbled_metrics_fail(text):
    with pytest.raises(bench.FlowError):
        bench.read_area(text)


def test_cpu_is_user_and_system():
    assert bench.read_cpu("write_db 5_2_route.odb\n" + TIME_LINE) == pytest.approx(512.22)


@pytest.mark.parametrize("text", ["", "Took 507 seconds: detailed_route\n", TIME_LINE + TIME_LINE,
                                  TIME_LINE.replace("510.63", "510,63")])
def test_garbled_cpu_line_fails(text):
    with pytest.raises(bench.FlowError):
        bench.read_cpu(text)


def write_logs(folder, names):
    for name in names:
        (folder / f"{name}.log").write_text(TIME_LINE.replace("510.63", "1.00").replace("1.59", "0.50"))


def test_cpu_is_summed_by_step(tmp_path):
    write_logs(tmp_path, [name for names in bench.STEPS.values() for name in names])
    cpu = bench.read_step_cpu(tmp_path)
    assert list(cpu) == list(bench.STEPS)
    assert cpu["place"] == pytest.approx(1.5 * len(bench.STEPS["place"]))
    assert cpu["detail_route"] == pytest.approx(1.5)


def test_missing_or_unlisted_step_log_fails(tmp_path):
    names = [name for names in bench.STEPS.values() for name in names]
    write_logs(tmp_path, names[1:])
    with pytest.raises(bench.FlowError):
        bench.read_step_cpu(tmp_path)
    write_logs(tmp_path, names[:1] + ["3_6_place_repair_timing"])
    with pytest.raises(bench.FlowError):
        bench.read_step_cpu(tmp_path)


def test_missing_reports_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "WORK", tmp_path)
    with pytest.raises(bench.FlowError):
        bench.read_run()

import json

import pytest

from flow import bench

SLACKS = "corner slow setup 0.3655 hold 0.0977\ncorner fast setup 1.6977 hold -0.0524\n"

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 759 violations.
[INFO DRT-0199]   Number of violations = 1012.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""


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


def test_violations_are_the_last_count():
    assert bench.read_violations(ROUTE_LOG) == 3
    assert bench.read_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("text", ["", "Completing 100% with 0 violations.\n",
                                  "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_log_without_count_fails(text):
    with pytest.raises(bench.FlowError):
        bench.read_violations(text)


def test_area_and_cells_are_read():
    text = json.dumps({"finish__design__core__area": 94940.3, "finish__design__instance__count__stdcell": 3062})
    assert bench.read_area(text) == (94940.3, 3062)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"finish__design__core__area": 1.0})])
def test_garbled_metrics_fail(text):
    with pytest.raises(bench.FlowError):
        bench.read_area(text)


def test_missing_reports_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "WORK", tmp_path)
    with pytest.raises(bench.FlowError):
        bench.read_run()

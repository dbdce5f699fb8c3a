import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import shared  # noqa: E402


class Corner:
    def __init__(self, folder, netlist, name="tt", vdd=1.2):
        self.name, self.vdd, self.folder = name, vdd, folder
        self.header = folder / "header.spice"
        self.header.write_text(".temp 27\n")
        self.netlist = netlist

    def text(self):
        return self.netlist


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "FOLDER", tmp_path / "shared")
    return tmp_path


def test_second_ask_reads_the_first_result(store):
    corner = Corner(store, ".subckt lf a b\nr1 a b 9k\n.ends\n")
    made = []

    def make():
        made.append(1)
        return dict(band=4, vlock=0.6561, points=[(0.45, 5.1e9), (0.81, 4.9e9)])

    first = shared.once(corner, "calibration", make)
    second = shared.once(corner, "calibration", make)
    assert made == [1]
    assert first == second
    assert second["band"] == 4 and second["vlock"] == 0.6561
    assert second["points"] == [[0.45, 5.1e9], [0.81, 4.9e9]]


def test_another_netlist_corner_or_argument_runs_again(store):
    base = Corner(store, ".subckt lf a b\nr1 a b 9k\n.ends\n")
    changed = Corner(store, ".subckt lf a b\nr1 a b 0.9k\n.ends\n")
    slow = Corner(store, base.netlist, name="ss", vdd=1.14)
    keys = {shared.key(base, "pump", [5]), shared.key(changed, "pump", [5]), shared.key(slow, "pump", [5]),
            shared.key(base, "pump", [8]), shared.key(base, "calibration", [5])}
    assert len(keys) == 5


def test_comment_lines_do_not_change_the_key(store):
    one = Corner(store, "* the cells of bench loop\n.subckt lf a b\nr1 a b 9k\n.ends\n")
    other = Corner(store, "* the cells of bench model\n.subckt lf a b\nr1 a b 9k\n.ends\n")
    assert shared.key(one, "calibration") == shared.key(other, "calibration")


def test_failed_make_leaves_nothing_to_read(store):
    corner = Corner(store, ".subckt lf a b\n.ends\n")

    def fail():
        raise ValueError("simulation failed")

    with pytest.raises(ValueError):
        shared.once(corner, "calibration", fail)
    assert shared.once(corner, "calibration", lambda: [1, 2]) == [1, 2]


def test_garbled_result_fails(store):
    corner = Corner(store, ".subckt lf a b\n.ends\n")
    shared.once(corner, "calibration", lambda: 1)
    stored = next((store / "shared").glob("*.json"))
    stored.write_text("{\"folder\": \"x\", \"res")
    with pytest.raises(json.JSONDecodeError):
        shared.once(corner, "calibration", lambda: 1)


def test_a_result_that_is_not_plain_data_fails(store):
    corner = Corner(store, ".subckt lf a b\n.ends\n")
    with pytest.raises(TypeError):
        shared.once(corner, "calibration", lambda: dict(run=object()))

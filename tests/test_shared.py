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


CELLS = """.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv
.subckt chain a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
.ends
.subckt spare a y
r1 a y 1k
.ends spare
"""


def test_used_takes_the_deck_and_what_it_instantiates():
    deck = "chain test\n.include /somewhere/cells.spice\nxc in out vdd 0 chain\n.end\n"
    text = shared.used(CELLS, deck)
    assert ".include" not in text and "spare" not in text and "pull-down" not in text
    assert text.count(".subckt") == 2 and "x2 m y vdd vss inv" in text


def test_used_ignores_order_comments_and_unused_cells():
    deck = "chain test\nxc in out vdd 0 chain\n.end\n"
    blocks = CELLS.split(".subckt")[1:]
    reordered = "* another bench\n" + "".join(".subckt" + block for block in reversed(blocks))
    reordered = reordered.replace(".ends inv", ".ends").replace("spare a y\nr1 a y 1k", "spare a y\nr1 a y 2k")
    assert shared.used(reordered, deck) == shared.used(CELLS, deck)


def test_used_sees_a_changed_cell_that_the_deck_reaches(store):
    deck = "chain test\nxc in out vdd 0 chain\n.end\n"
    base = Corner(store, CELLS)
    wider = Corner(store, CELLS.replace("w=2u", "w=3u"))
    spare = Corner(store, CELLS.replace("1k", "2k"))
    assert shared.key(base, "div2", (), deck) != shared.key(wider, "div2", (), deck)
    assert shared.key(base, "div2", (), deck) == shared.key(spare, "div2", (), deck)
    assert shared.key(base, "div2", (), deck) != shared.key(base, "div2", (), deck.replace("out", "q"))

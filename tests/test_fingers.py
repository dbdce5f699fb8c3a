import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import fingers  # noqa: E402

NETLIST = """* lcvco, extracted by Magic
.subckt top a b g vss well
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 a g a well sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X6 a g a well sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=5u l=0.5u pre_layout=0
X7 vss vss vss rppd l=4u w=1u
X8 a b vss rppd l=4u w=1u
X9 a b cap_cmim l=10u w=10u
C0 a b 1.5f
C1 g vss 0.25f
Rfloat0 net_1 0 1e15
.ends
"""


def instances(text):
    found = []
    for line in text.splitlines():
        if line.startswith("XF"):
            fields = line.split()
            found.append((tuple(fields[1:6]), dict(field.split("=") for field in fields[6:])))
    return found


def test_identical_fingers_in_either_direction_fold_into_one_instance():
    text, (read, written, dropped) = fingers.merge(NETLIST)
    assert (read, written, dropped) == (7, 4, 2)
    folded = instances(text)
    # X0 and X1: a has 0.38p on both, b has 0.68p on both
    same = [values for nodes, values in folded if nodes == ("a", "g", "b", "vss", "sg13_lv_nmos")
            and values["l"] == "0.13u" and values["ad"] == "0.38p"]
    assert len(same) == 1
    assert same[0]["m"] == "2" and same[0]["as"] == "0.68p" and same[0]["w"] == "2u"
    assert same[0]["pd"] == "2.38u" and same[0]["ps"] == "4.68u"


def test_a_finger_with_its_areas_on_the_other_nets_stays_apart():
    folded = instances(fingers.merge(NETLIST)[0])
    # X2 carries 0.68p on a, unlike X0 and X1
    other = [values for nodes, values in folded if nodes[0] == "a" and nodes[2] == "b" and values["l"] == "0.13u"
             and values["ad"] == "0.68p"]
    assert len(other) == 1 and other[0]["m"] == "1" and other[0]["as"] == "0.38p"


def test_another_length_is_another_instance():
    folded = instances(fingers.merge(NETLIST)[0])
    assert sorted(values["l"] for nodes, values in folded if nodes[4] == "sg13_lv_nmos") == ["0.13u", "0.13u", "0.5u"]


def test_varactor_fingers_fold_whatever_their_direction():
    folded = instances(fingers.merge(NETLIST)[0])
    varactor = [values for nodes, values in folded if nodes[4] == "sg13_lv_pmos"]
    assert len(varactor) == 1
    assert varactor[0]["m"] == "2"
    assert {varactor[0]["ad"], varactor[0]["as"]} == {"1p", "3p"}


def test_shorted_dummies_go_and_everything_else_stays():
    text = fingers.merge(NETLIST)[0]
    assert "X7 " not in text and "vss vss vss vss" not in text
    for kept in ("X8 a b vss rppd", "X9 a b cap_cmim", "C0 a b 1.5f", "C1 g vss 0.25f", "Rfloat0 net_1 0 1e15"):
        assert kept in text
    assert re.search(r"^\.subckt top a b g vss well$", text, re.M)
    assert text.rstrip().endswith(".ends")


def test_numbers_and_their_scale():
    assert fingers.number("0.38p") == pytest.approx(0.38e-12)
    assert fingers.number("2u") == pytest.approx(2e-6)
    assert fingers.number("1e15") == pytest.approx(1e15)
    with pytest.raises(ValueError):
        fingers.number("0.38pF")
    with pytest.raises(ValueError):
        fingers.number("")


@pytest.mark.parametrize("broken", [
    NETLIST.replace(" w=2u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1"),
    NETLIST.replace("X0 a g b vss sg13_lv_nmos", "X0 a g b sg13_lv_nmos"),
    NETLIST.replace("X0 a g b vss sg13_lv_nmos ad=0.38p", "X0 a g b vss sg13_lv_nmos ad=0.38x"),
    NETLIST.replace("l=0.5u pre_layout=0\nX4", "l=0.5u pre_layout=0 m=2\nX4"),
    NETLIST.replace("C1 g vss 0.25f", "C1 g vss"),
    NETLIST.replace("X9 a b cap_cmim", "M9 a b cap_cmim"),
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace("X1 b g a", "+ X1 b g a"),
    "",
])
def test_garbled_netlists_raise(broken):
    with pytest.raises(ValueError):
        fingers.merge(broken)

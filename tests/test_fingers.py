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
    text, (read, written, dropped, floating) = fingers.merge(NETLIST)
    assert (read, written, dropped, floating) == (7, 4, 2, 1)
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
    for kept in ("X8 a b vss rppd", "X9 a b cap_cmim", "Cw0 a b 1.5e-15", "Cw1 g vss 2.5e-16"):
        assert kept in text
    # net_1 has nothing on it but Magic's tie to ground
    assert "net_1" not in text
    assert re.search(r"^\.subckt top a b g vss well$", text, re.M)
    assert text.rstrip().endswith(".ends")


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Cw"):
            fields = line.split()
            found[tuple(fields[1:3])] = fingers.number(fields[3])
    return found


def test_a_floating_net_becomes_the_capacitors_between_its_neighbours():
    # a floating strip with 2 fF to a, 3 fF to b and 5 fF to vss, beside 1 fF drawn from a to b twice
    netlist = NETLIST.replace("C0 a b 1.5f\n", "C0 a b 0.5f\nC2 a b 0.5f\nC3 a net_2 2f\nC4 net_2 b 3f\n"
                              "C5 vss net_2 5f\nRfloat1 net_2 0 1e15\n")
    text, counts = fingers.merge(netlist)
    assert counts[3] == 2
    found = capacitors(text)
    assert found[("a", "b")] == pytest.approx(1e-15 + 2e-15 * 3e-15 / 10e-15)
    assert found[("a", "vss")] == pytest.approx(2e-15 * 5e-15 / 10e-15)
    assert found[("b", "vss")] == pytest.approx(3e-15 * 5e-15 / 10e-15)
    assert found[("g", "vss")] == pytest.approx(0.25e-15)
    assert "net_2" not in text


def test_two_floating_nets_in_series_reduce_to_one_capacitor():
    # a - 4 fF - net_2 - 2 fF - net_3 - 4 fF - b is 1 fF from a to b, eliminated in either order
    netlist = NETLIST.replace("C0 a b 1.5f\n", "C3 a net_2 4f\nC4 net_3 net_2 2f\nC5 net_3 b 4f\n"
                              "Rfloat1 net_3 0 1e15\nRfloat2 net_2 0 1e15\n")
    found = capacitors(fingers.merge(netlist)[0])
    assert found == pytest.approx({("a", "b"): 1e-15, ("g", "vss"): 0.25e-15})


def test_a_grounded_net_that_feeds_a_device_stays():
    netlist = NETLIST.replace("Rfloat0 net_1 0 1e15", "Rfloat0 g 0 1e15")
    text, counts = fingers.merge(netlist)
    assert counts[3] == 0
    assert "Rfloat0 g 0 1e15" in text
    assert capacitors(text)[("g", "vss")] == pytest.approx(0.25e-15)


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
    NETLIST.replace("C1 g vss 0.25f", "C1 g vss 0.25fF"),
    NETLIST.replace("X9 a b cap_cmim", "M9 a b cap_cmim"),
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace("X1 b g a", "+ X1 b g a"),
    "",
])
def test_garbled_netlists_raise(broken):
    with pytest.raises(ValueError):
        fingers.merge(broken)

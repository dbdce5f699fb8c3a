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
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 a g a well sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X5 a g a well sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X6 vss vss vss rppd l=4u w=1u
X7 a b vss rppd l=4u w=1u
X8 a b cap_cmim l=10u w=10u
C0 a b 1.5f
C1 g vss 0.25f
Rfloat0 net_1 0 1e15
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:6]) + (values["l"],)] = values
    return found


def test_parallel_fingers_in_either_direction_become_one_device():
    text, (read, written, dropped) = fingers.merge(NETLIST)
    merged = devices(text)
    assert (read, written, dropped) == (6, 3, 2)
    short = merged[("a", "g", "b", "vss", "sg13_lv_nmos", "0.13u")]
    assert short["w"] == "4u" and short["l"] == "0.13u" and short["ng"] == "2"
    # the drain areas on a: 0.38p from X0's drain and 0.38p from X1's source
    assert short["ad"] == "0.76p" and short["as"] == "1.36p"
    assert short["pd"] == "4.76u" and short["ps"] == "9.36u"
    assert short["pre_layout"] == "0"


def test_another_length_is_another_device():
    merged = devices(fingers.merge(NETLIST)[0])
    long = merged[("a", "g", "b", "vss", "sg13_lv_nmos", "0.5u")]
    assert long["w"] == "2u" and long["ng"] == "1"
    lengths = sorted(values["l"] for values in merged.values())
    assert lengths == ["0.13u", "0.5u", "0.5u"]


def test_varactor_diffusions_share_their_area():
    merged = devices(fingers.merge(NETLIST)[0])
    varactor = merged[("a", "g", "a", "well", "sg13_lv_pmos", "0.5u")]
    # 1 + 3 + 1 + 1 pF on one net, half to each side
    assert varactor["w"] == "10u" and varactor["ng"] == "2"
    assert varactor["ad"] == "3p" and varactor["as"] == "3p"


def test_shorted_dummies_go_and_everything_else_stays():
    text = fingers.merge(NETLIST)[0]
    assert "X6 " not in text
    for kept in ("X7 a b vss rppd", "X8 a b cap_cmim", "C0 a b 1.5f", "C1 g vss 0.25f", "Rfloat0 net_1 0 1e15"):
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
    NETLIST.replace("C1 g vss 0.25f", "C1 g vss"),
    NETLIST.replace("X8 a b cap_cmim", "M8 a b cap_cmim"),
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace("X1 b g a", "+ X1 b g a"),
    "",
])
def test_garbled_netlists_raise(broken):
    with pytest.raises(ValueError):
        fingers.merge(broken)

"""The loop filter's component values, read from the lf subcircuit of a netlist."""

import os
import re
from pathlib import Path

from model.corners import CORNERS
from model.loop import Filter

# kit values for rppd (r3_cmc card) and cap_cmim, with the corner's sheet and area scaling
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_WIDTH_BIAS = 0.012e-6
RPPD_CONTACT = 35e-6
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
CMIM_AREA = 1.5e-3
CMIM_PERIMETER = 40e-12
CMIM_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
TNOM = 27.0

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())

    found = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            if found is not None:
                # ngspice keeps the first definition
                break
            found = index
    if found is None:
        raise ValueError(f"no subcircuit {name}")
    body = []
    for line in lines[found + 1:]:
        if line.startswith(".ends"):
            return lines[found].split()[2:], body
        if line.startswith(".subckt"):
            raise ValueError(f"subcircuit {name} has no .ends")
        body.append(line)
    raise ValueError(f"subcircuit {name} has no .ends")


def expanded(path, depth=0):
    """Netlist text with its .include files read in place."""
    path = Path(path)
    if depth > 8:
        raise ValueError(f"includes nested too deep at {path}")
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include" and len(tokens) > 1:
            lines.append(expanded(path.parent / tokens[1].strip("'\""), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def _instance(line):
    tokens = line.split()
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    plain = [token for token in tokens if "=" not in token]
    return plain[0], plain[1:-1], plain[-1], {key: spice_number(value) for key, value in parameters.items()}


def rppd_ohm(w, l, res="typ", temp=TNOM):
    delta = temp - TNOM
    sheet = RPPD_SHEET[res] * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    return sheet * l / (w + RPPD_WIDTH_BIAS) + 2 * RPPD_CONTACT / w


def cmim_farad(w, l, cap="typ"):
    # area in um^2 and perimeter in um, as the kit's card takes them
    w_um, l_um = w * 1e6, l * 1e6
    return CMIM_SCALE[cap] * (CMIM_AREA * 1e-12 * w_um * l_um + CMIM_PERIMETER * 1e-6 * 2 * (w_um + l_um))


def filter_from_netlist(path, corner=None, c_vctrl=0.0, temp=None):
    """Filter of the lf subcircuit as drawn in the netlist at path.

    The sheet resistance and capacitance are the named corner's, by default the corner
    that signoff runs, else typical; temp in C overrides the corner's temperature.
    """
    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    settings = CORNERS[corner]
    # the includes are read only when the file itself does not hold lf, since a flattened
    # netlist may keep include lines whose files are not beside it
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not re.search(r"^\s*\.subckt\s+lf\s", text, re.M | re.I):
        text = expanded(path)
    ports, body = subcircuit(text, "lf")
    if len(ports) != 3:
        raise ValueError(f"lf has ports {ports}, expected vcp vctrl vss")
    pump, vctrl, ground = ports

    resistors, capacitors = [], []
    for line in body:
        if line.startswith("."):
            raise ValueError(f"unexpected control line in lf: {line}")
        name, nodes, model, parameters = _instance(line)
        if model not in ("rppd", "cap_cmim") or not name.startswith("x"):
            raise ValueError(f"lf holds an element the model cannot read: {line}")
        if "m" in parameters or parameters.get("b", 0) != 0:
            raise ValueError(f"lf element with m= or bends: {line}")
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"lf element without w and l: {line}")
        w, l = parameters["w"], parameters["l"]
        if model == "rppd":
            resistors.append((set(nodes[:2]), rppd_ohm(w, l, settings["res"], settings["temp"] if temp is None else temp)))
        else:
            capacitors.append((set(nodes[:2]), cmim_farad(w, l, settings["cap"])))

    def capacitance(node):
        return sum(value for nodes, value in capacitors if nodes == {node, ground})

    if any(ground not in nodes or len(nodes) != 2 for nodes, _ in capacitors):
        raise ValueError("an lf capacitor is not to vss")
    to_vctrl = [value for nodes, value in resistors if nodes == {pump, vctrl}]
    others = [(nodes, value) for nodes, value in resistors if nodes != {pump, vctrl}]
    if len(to_vctrl) != 1 or len(others) != 1 or pump not in others[0][0]:
        raise ValueError("lf is not one resistor from vcp to the zero's node and one from vcp to vctrl")
    (middle,) = others[0][0] - {pump}
    if middle in (vctrl, ground):
        raise ValueError("lf's zero resistor does not end on an internal node")
    return Filter(others[0][1], capacitance(middle), capacitance(pump), to_vctrl[0], capacitance(vctrl), c_vctrl)

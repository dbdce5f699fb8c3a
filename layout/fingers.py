"""Fold the extracted lcvco's identical transistor fingers into one instance each, with m.

Magic extracts every finger as its own device, which makes a bench on the extracted block several times
slower than on the schematic. Fingers that are the same device (same model, width, length, gate, bulk,
and the same diffusion net, area and perimeter on each side, in either direction) become one instance
with m set to their count, which the kit's model multiplies exactly. Fingers are never summed into one
wider device with ng, since the model's ng changes its drain capacitance. Devices whose every terminal
is on one net (the shorted dummies) are dropped, and so are rppd dummies.

Every wiring capacitor is kept, parallel ones summed. A floating net (one that Magic ties to ground
only through its 1e15 ohm Rfloat, with nothing but capacitors on it) is eliminated exactly: a node
joined only by capacitors C_i is the same as capacitors C_i C_j / sum(C) between its neighbours (the
star-mesh transform).

    python3 layout/fingers.py build/extracted/lcvco.spice build/layout/lcvco_extracted.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale letter (meg is not used by the extraction)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields, line):
    found = {}
    for field in fields:
        if "=" not in field:
            raise ValueError(f"expected name=value, got {field!r} in: {line}")
        name, value = field.split("=", 1)
        found[name.lower()] = value
    return found


def eliminate(capacitors, floating):
    """Capacitors by node pair once each floating node is replaced by the capacitors between its neighbours."""
    capacitors = dict(capacitors)
    for node in sorted(floating):
        neighbours = {}
        for pair in [pair for pair in capacitors if node in pair]:
            other = pair[1] if pair[0] == node else pair[0]
            neighbours[other] = neighbours.get(other, 0.0) + capacitors.pop(pair)
        total = sum(neighbours.values())
        items = sorted(neighbours.items())
        for index, (first, c_first) in enumerate(items):
            for second, c_second in items[index + 1:]:
                pair = (first, second)
                capacitors[pair] = capacitors.get(pair, 0.0) + c_first * c_second / total
    return capacitors


def merge(text):
    """The folded netlist text, and the counts (fingers read, instances written, dummies dropped)."""
    header, body, footer = [], [], []
    groups = {}
    capacitors, grounded, used = {}, {}, set()
    read = dropped = 0
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            header.append(line)
            continue
        if lowered.startswith(".ends"):
            inside = False
            footer.append(line)
            continue
        if not inside:
            (footer if body or groups else header).append(line)
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            raise ValueError(f"continuation lines are not expected: {line}")
        fields = stripped.split()
        kind = fields[0][0].upper()
        if kind in "CR":
            if len(fields) < 4:
                raise ValueError(f"short element line: {line}")
            if kind == "C":
                pair = tuple(sorted(fields[1:3]))
                if pair[0] != pair[1]:
                    capacitors[pair] = capacitors.get(pair, 0.0) + number(fields[3])
            elif fields[0].lower().startswith("rfloat") and fields[2] == "0":
                grounded[fields[1]] = line
            else:
                used.update(fields[1:3])
                body.append(line)
            continue
        if kind != "X":
            raise ValueError(f"unexpected element: {line}")
        model_index = next((index for index, field in enumerate(fields[1:], 1) if "=" in field), len(fields)) - 1
        model = fields[model_index]
        nodes = fields[1:model_index]
        values = parameters(fields[model_index + 1:], line)
        used.update(nodes)
        if MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"a transistor needs four nodes: {line}")
            read += 1
            if len(set(nodes)) == 1:
                dropped += 1
                continue
            for name in ("w", "l", "ad", "as", "pd", "ps"):
                if name not in values:
                    raise ValueError(f"transistor without {name}: {line}")
            if values.get("m", "1") != "1":
                raise ValueError(f"transistor already multiplied: {line}")
            drain, gate, source, bulk = nodes
            # the model is symmetric, so a finger facing the other way is the same device
            sides = sorted([(drain, number(values["ad"]), number(values["pd"])),
                            (source, number(values["as"]), number(values["ps"]))])
            rest = tuple(sorted((name, value) for name, value in values.items()
                                if name not in ("ad", "as", "pd", "ps", "m")))
            key = (model, gate, bulk, tuple(sides), rest)
            groups[key] = groups.get(key, 0) + 1
        elif model == "rppd":
            if len(nodes) != 3:
                raise ValueError(f"an rppd needs three nodes: {line}")
            if len(set(nodes)) == 1:
                dropped += 1
                continue
            body.append(line)
        else:
            body.append(line)
    if inside or not header:
        raise ValueError("no complete .subckt in the netlist")
    devices = []
    for index, ((model, gate, bulk, sides, rest), count) in enumerate(groups.items()):
        (drain, ad, pd), (source, as_, ps) = sides
        named = " ".join(f"{name}={value}" for name, value in rest)
        devices.append(f"XF{index} {drain} {gate} {source} {bulk} {model} ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u "
                       f"as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u {named} m={count}")
    floating = set(grounded) - used
    capacitors = eliminate(capacitors, floating)
    wiring = [f"Cw{index} {first} {second} {value:.6g}" for index, ((first, second), value)
              in enumerate(sorted(capacitors.items()))]
    kept = [line for node, line in sorted(grounded.items()) if node not in floating]
    lines = header + devices + body + wiring + kept + footer
    return "\n".join(lines) + "\n", (read, len(devices), dropped, len(floating))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED FOLDED")
    text, (read, written, dropped, floating) = merge(Path(sys.argv[1]).read_text())
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(text)
    print(f"{read} transistor fingers read, {written} instances written, {dropped} dummies dropped, "
          f"{floating} floating nets eliminated")


if __name__ == "__main__":
    main()

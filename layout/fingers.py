"""Merge the extracted lcvco's transistor fingers into one device per schematic transistor.

Magic extracts every finger as its own device, which makes a bench on the extracted block several times
slower than on the schematic. Fingers in parallel (same model, length, gate, bulk and the same two
diffusion nets in either order) become one device of their summed width and diffusion areas, with ng set
to their count. Devices whose every terminal is on one net (the shorted dummies) are dropped, and so are
rppd dummies. Every wiring capacitor is kept.

    python3 layout/fingers.py build/extracted/lcvco.spice build/layout/lcvco_extracted.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")
# a finger's drain and source areas belong to its nets, since parallel fingers may face either way
SIDES = {"ad": "drain", "pd": "drain", "as": "source", "ps": "source"}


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


def merge(text):
    """The merged netlist text, and the counts (fingers read, devices written, dummies dropped)."""
    header, body, footer = [], [], []
    groups = {}
    order = []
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
        if kind == "C" or kind == "R":
            if len(fields) < 4:
                raise ValueError(f"short element line: {line}")
            body.append(line)
            continue
        if kind != "X":
            raise ValueError(f"unexpected element: {line}")
        model_index = next((index for index, field in enumerate(fields[1:], 1) if "=" in field), len(fields)) - 1
        model = fields[model_index]
        nodes = fields[1:model_index]
        values = parameters(fields[model_index + 1:], line)
        if MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"a transistor needs four nodes: {line}")
            read += 1
            drain, gate, source, bulk = nodes
            if len(set(nodes)) == 1:
                dropped += 1
                continue
            key = (model, values.get("l"), gate, bulk, frozenset((drain, source)),
                   tuple(sorted((name, value) for name, value in values.items() if name not in SUMMED + ("ng", "l"))))
            if key not in groups:
                groups[key] = {"nodes": nodes, "count": 0, "w": 0.0, "areas": {}, "l": values.get("l"),
                               "rest": key[5]}
                order.append(key)
            group = groups[key]
            group["count"] += int(values.get("ng", "1"))
            for name in SUMMED:
                if name not in values:
                    raise ValueError(f"transistor without {name}: {line}")
            group["w"] += number(values["w"])
            for name, side in SIDES.items():
                net = drain if side == "drain" else source
                areas = group["areas"].setdefault(net, {"a": 0.0, "p": 0.0})
                areas[name[0]] += number(values[name])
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
    for index, key in enumerate(order):
        group = groups[key]
        drain, _, source, _ = group["nodes"]
        ad, as_ = group["areas"][drain], group["areas"][source]
        if drain == source:
            # a MOS varactor: its diffusions share one net, so each side takes half
            ad = as_ = {name: value / 2 for name, value in ad.items()}
        rest = " ".join(f"{name}={value}" for name, value in group["rest"])
        devices.append(f"XM{index} {' '.join(group['nodes'])} {key[0]} w={group['w'] * 1e6:.6g}u l={group['l']} "
                       f"ng={group['count']} ad={ad['a'] * 1e12:.6g}p pd={ad['p'] * 1e6:.6g}u "
                       f"as={as_['a'] * 1e12:.6g}p ps={as_['p'] * 1e6:.6g}u {rest}".rstrip())
    lines = header + devices + body + footer
    return "\n".join(lines) + "\n", (read, len(devices), dropped)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED MERGED")
    text, (read, written, dropped) = merge(Path(sys.argv[1]).read_text())
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(text)
    print(f"{read} transistor fingers read, {written} transistors written, {dropped} dummies dropped")


if __name__ == "__main__":
    main()

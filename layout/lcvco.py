"""lcvco drawn with gdstk on the kit's device PCells (library SG13_dev).

Usage from the project's root: python3 layout/lcvco.py [--out GDS] [--flat GDS] [--png PNG]

The parts are stacked down from the coil's edge on the tank's axis x = 0, with tank_p at x < 0, and the
tank runs in two TopMetal1 columns over them. Units are um.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"

GRID = 0.005

# (layer, datatype) of the kit's layer map
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # VIA[n] joins metal n and n+1

# via size, spacing, enclosure by the metal below and above (DRC rules V1, Vn, TV1, TV2)
VIA_RULE = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
            4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}


def snap(value):
    return round(value / GRID) * GRID


# the kit's devices

class Kit:
    """The kit's PCells, each variant made once by KLayout and read into gdstk."""

    def __init__(self, folder):
        sys.path.insert(0, str(KLAYOUT))
        sys.path.insert(0, str(KLAYOUT / "pycell4klayout-api" / "source" / "python"))
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
        self.pya = pya
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the kit's PCell library SG13_dev did not load")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}

    def cell(self, kind, **params):
        """The PCell variant as a gdstk cell named after its parameters."""
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        layout = self.pya.Layout()
        layout.technology_name = "sg13g2"
        declaration = self.library.layout().pcell_declaration(kind)
        if declaration is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        variant = layout.add_pcell_variant(self.library, declaration.id(), {k: str(v) for k, v in params.items()})
        top = layout.create_cell(name)
        top.insert(self.pya.CellInstArray(variant, self.pya.Trans()))
        top.flatten(True)
        path = self.folder / f"{name}.gds"
        layout.write(str(path), self.pya.SaveLayoutOptions())
        library = gdstk.read_gds(str(path))
        cell = next(cell for cell in library.cells if cell.name == name)
        # the PCells' own text (device names on layers 63 and 51) is dropped; ports are labelled at the top
        for label in list(cell.labels):
            cell.remove(label)
        self.cells[name] = cell
        return cell


def shapes(cell, layer):
    """Bounding boxes (x0, y0, x1, y1) of a cell's polygons on one layer, left to right."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(set(found))


# drawing

class Block:
    """A gdstk cell and the shapes drawn into it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def metal(self, level, x0, y0, x1, y1):
        return self.rect(METAL[level], x0, y0, x1, y1)

    def hwire(self, level, x0, x1, y, width):
        """A horizontal wire centred on y."""
        return self.metal(level, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width):
        """A vertical wire centred on x."""
        return self.metal(level, x - width / 2, y0, x + width / 2, y1)

    def vias(self, box, bottom, top):
        """Via arrays from metal bottom to metal top filling box, with the enclosing metal on every level.

        A box that holds one via leaves landings under the minimum metal area (M1.d, Mn.d), so callers
        give such stacks a box of at least 0.5 x 0.29 um or join them to other metal.
        """
        x0, y0, x1, y1 = box
        for level in range(bottom, top):
            size, space, below, above = VIA_RULE[level]
            margin = max(below, above)
            nx = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
            ny = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
            span_x = nx * size + (nx - 1) * space
            span_y = ny * size + (ny - 1) * space
            sx = snap((x0 + x1 - span_x) / 2)
            sy = snap((y0 + y1 - span_y) / 2)
            for i in range(nx):
                for j in range(ny):
                    vx, vy = sx + i * (size + space), sy + j * (size + space)
                    self.rect(VIA[level], vx, vy, vx + size, vy + size)
            for metal, enclosure in ((level, below), (level + 1, above)):
                self.metal(metal, min(x0, sx - enclosure), min(y0, sy - enclosure),
                           max(x1, sx + span_x + enclosure), max(y1, sy + span_y + enclosure))
        return box

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
        self.cell.add(reference)
        return reference

    def port(self, level, name, box):
        """A port: a pin shape and its label on the metal in this (top) cell."""
        x0, y0, x1, y1 = box
        self.rect(PIN[level], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=TEXT[level][0], texttype=TEXT[level][1]))


# transistors

class Mos:
    """One PCell transistor, placed with its gate, source and drain straps.

    The PCell draws fingers along y: Metal1 strips over the diffusions, gates between them. Strips
    0, 2, 4 ... are sources, 1, 3 ... drains. The sources join on a Metal1 bar below the diffusion,
    the drains on a Metal2 bar over it, and the gates on a contacted poly bar above it, with a Metal1
    bar on top. Terminal boxes: self.s (Metal1), self.d (Metal2), self.g (Metal1).
    """

    def __init__(self, block, kit, kind, w, l, ng, x, y):
        self.cell = kit.cell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        finger = w / ng
        strips = shapes(self.cell, METAL[1])
        gates = [box for box in shapes(self.cell, GATPOLY) if box[1] < 0 and box[3] > finger]
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind} w={w} ng={ng}: {len(strips)} strips, {len(gates)} gates")
        self.block, self.x, self.y, self.w, self.finger = block, x, y, w, finger
        block.place(self.cell, x, y)
        strips = [(x + a, y + b, x + c, y + d) for a, b, c, d in strips]
        gates = [(x + a, y + b, x + c, y + d) for a, b, c, d in gates]
        self.strips, self.gates = strips, gates
        left, right = strips[0][0], strips[-1][2]
        self.left, self.right = left, right
        top = y + finger

        # sources: strips run down to a Metal1 bar under the diffusion
        for sx0, _, sx1, _ in strips[0::2]:
            block.metal(1, sx0, y - 0.3, sx1, y)
        self.s = block.metal(1, left, y - 0.56, right, y - 0.24)

        # drains: a via column on each drain strip, joined by a Metal2 bar over the diffusion
        if finger >= 0.8:
            yb0, yb1 = y + 0.1, top - 0.1
        else:
            yb0, yb1 = y + finger / 2 - 0.1, y + finger / 2 + 0.1
        for sx0, _, sx1, _ in strips[1::2]:
            cx = (sx0 + sx1) / 2
            count = max(1, int((yb1 - yb0 - 0.1 + 0.29) // 0.48))
            span = count * 0.19 + (count - 1) * 0.29
            vy = (yb0 + yb1 - span) / 2
            for index in range(count):
                block.rect(VIA[1], cx - 0.095, vy + index * 0.48, cx + 0.095, vy + index * 0.48 + 0.19)
            block.metal(1, cx - 0.105, max(y, vy - 0.05), cx + 0.105, min(top, vy + span + 0.05))
        self.d = block.metal(2, left - 0.05, yb0, right + 0.05, yb1)

        # gates: poly runs up to a contacted bar above the diffusion
        for gx0, _, gx1, gy1 in gates:
            block.rect(GATPOLY, gx0, gy1, gx1, top + 0.25)
        g0, g1 = gates[0][0] - 0.09, gates[-1][2] + 0.09
        # a single short gate's bar would fall under Metal1's minimum area (M1.d)
        if g1 - g0 < 0.35:
            g0, g1 = (g0 + g1) / 2 - 0.175, (g0 + g1) / 2 + 0.175
        block.rect(GATPOLY, g0, top + 0.25, g1, top + 0.55)
        for gx0, _, gx1, _ in gates:
            cx = (gx0 + gx1) / 2
            block.rect(CONT, cx - 0.08, top + 0.32, cx + 0.08, top + 0.48)
        self.g = block.metal(1, g0, top + 0.27, g1, top + 0.53)

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (self.x + x0, self.y - 0.6, self.x + x1, self.y + self.finger + 0.6)


def ptap(block, kit, x, y, w, l):
    """A substrate tie, w wide along x and l long along y, from (x, y); returns its Metal1 box."""
    block.place(kit.cell("ptap1", w=f"{w}u", l=f"{l}u"), x, y)
    return block.metal(1, x, y, x + w, y + l)


def ntap(block, kit, x, y, w, l):
    """A well tie, w wide along x and l long along y, from (x, y); returns its Metal1 box.

    w is at least 1 um (NBL.a). The PCell draws NWell 0.24 um around it.
    """
    block.place(kit.cell("ntap1", w=f"{w}u", l=f"{l}u"), x, y)
    return block.metal(1, x, y, x + w, y + l)


def resistor(block, kit, x, y, w, l):
    """A straight rppd from (x, y), its body along y; returns the Metal1 boxes of its two ends (low, high)."""
    cell = kit.cell("rppd", w=f"{w}u", l=f"{l}u")
    block.place(cell, x, y)
    ends = shapes(cell, METAL[1])
    if len(ends) != 2:
        raise RuntimeError(f"rppd w={w} l={l}: {len(ends)} Metal1 ends")
    ends = [(x + a, y + b, x + c, y + d) for a, b, c, d in ends]
    return tuple(sorted(ends, key=lambda box: (box[1], box[0])))


def resistor_chain(block, kit, x, y, w, l, count):
    """An rppd of length l as count straight stripes side by side from (x, y), joined end to end by Metal1.

    The kit's KLayout deck and Magic read a bent PCell's length differently, and both merge straight
    stripes in series, so a long resistor is drawn this way. Returns the Metal1 boxes of its two ends.
    """
    pitch = w + 0.18
    stripes = [resistor(block, kit, x + index * pitch, y, w, snap(l / count)) for index in range(count)]
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = stripes[index][side], stripes[index + 1][side]
        block.metal(1, first[0], first[1], second[2], first[3])
    last = stripes[-1][0] if count % 2 == 0 else stripes[-1][1]
    return stripes[0][0], last


def mim(block, kit, x, y, w, l):
    """A cap_cmim from (x, y); returns (top plate on TopMetal1, bottom plate on Metal5)."""
    cell = kit.cell("cmim", w=f"{w}u", l=f"{l}u")
    block.place(cell, x, y)
    top = shapes(cell, METAL[6])
    bottom = shapes(cell, METAL[5])
    if len(top) != 1 or len(bottom) != 1:
        raise RuntimeError(f"cmim w={w} l={l}: {len(top)} top and {len(bottom)} bottom plates")
    move = lambda box: (x + box[0], y + box[1], x + box[2], y + box[3])
    return move(top[0]), move(bottom[0])


# core part

def activ_width(kit, kind, w, l, ng):
    cell = kit.cell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    return max(box[2] for box in shapes(cell, ACTIV))


def unit_row(block, kit, kind, w, l, ng, centers, y):
    half = activ_width(kit, kind, w, l, ng) / 2
    return [Mos(block, kit, kind, w, l, ng, snap(x - half), y) for x in centers]


def centre(unit):
    return (unit.left + unit.right) / 2


def tie_dummy(block, unit, side):
    """Join gate, drain and source of a row-end dummy on its outer side (side -1 left, +1 right)."""
    s, g, d = unit.s, unit.g, unit.d
    if side < 0:
        x0, x1, vx = unit.left - 0.45, unit.left + 0.16, unit.left - 0.4
    else:
        x0, x1, vx = unit.right - 0.16, unit.right + 0.45, unit.right + 0.21
    block.metal(1, x0, s[1], x1, g[3])
    block.metal(1, min(x0, g[0]), g[1], max(x1, g[2]), g[3])
    # on the right of an odd finger count the outer strip is a drain and has its own vias
    if side < 0 or len(unit.strips) % 2:
        block.metal(2, min(x0, d[0]), d[1], max(x1, d[2]), d[1] + 0.3)
        block.rect(VIA[1], vx, d[1] + 0.05, vx + 0.19, d[1] + 0.24)
    return x0, x1


def diode(block, unit):
    """Join a unit's drain strips to its gate bar."""
    g = unit.g
    for x0, _, x1, y1 in unit.strips[1::2]:
        block.metal(1, x0, y1 - 0.1, x1, g[3])
        block.metal(1, min(x0, g[0]), g[1], max(x1, g[2]), g[3])


def pad(x, y, half=0.2):
    return (x - half, y - half, x + half, y + half)


def join_bars(block, level, units, which):
    """Fill between the bars of neighbouring units that share a net."""
    for first, second in zip(units, units[1:]):
        a, b = getattr(first, which), getattr(second, which)
        block.metal(level, a[2] - 0.01, max(a[1], b[1]), b[0] + 0.01, min(a[3], b[3]))


def drain_risers(block, unit, y1):
    """Replace a unit's Metal2 drain bar by a Metal3 riser up to y1 from the top of each drain finger.

    The bar covers the source fingers and lies 0.28 um from the next unit's bar, so it is taken out
    of the Mos drawing. Only the top 1 um of each drain finger keeps its vias, and the finger's own
    Metal1 carries the current the rest of the way (about 2 ohm more on a 10 um finger).
    """
    top = unit.y + unit.finger
    drains = [(x0 + x1) / 2 for x0, _, x1, _ in unit.strips[1::2]]

    def box(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return x0, y0, x1, y1

    def on_drain(polygon, layer):
        x0, y0, x1, y1 = box(polygon)
        return (polygon.layer, polygon.datatype) == layer and unit.y - 0.01 < y0 and y1 < top + 0.01 \
            and any(x - 0.11 < x0 and x1 < x + 0.11 for x in drains)

    polygons = block.cell.polygons
    bar = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == METAL[2]
           and all(abs(a - b) < 1e-6 for a, b in zip(box(polygon), unit.d))]
    vias = [polygon for polygon in polygons if on_drain(polygon, VIA[1])]
    patches = [polygon for polygon in polygons if on_drain(polygon, METAL[1])]
    kept = [polygon for polygon in vias if box(polygon)[1] > top - 1.0]
    if len(bar) != 1 or len(patches) != len(drains) or not kept:
        raise RuntimeError(f"drain bar or vias of the unit at x = {unit.x} not found")
    block.cell.remove(*bar, *patches, *[polygon for polygon in vias if polygon not in kept])
    y0 = min(box(polygon)[1] for polygon in kept) - 0.05
    for x in drains:
        block.metal(1, x - 0.105, y0, x + 0.105, top)
        block.vias((x - 0.15, y0, x + 0.15, top), 2, 3)
        block.metal(3, x - 0.1, y0, x + 0.1, y1)


def tank_wiring(block, units, roles, straps):
    """Tank straps above a cross-coupled row, with its drains and gates brought up to them.

    straps maps each tank net to its strap's metal level and y range. A units drive tank_p and are
    gated by tank_n, B units the reverse. Each drain rises on a narrow Metal3 riser of its own. The
    gates of two neighbouring units of one role share a Metal2 riser in the gap between them, and a
    unit without such a neighbour uses the gap towards the dummy or the replica.
    """
    drain_net = {"A": "tank_p", "B": "tank_n"}
    gate_net = {"A": "tank_n", "B": "tank_p"}
    active = [index for index, role in enumerate(roles) if role in drain_net]
    x0, x1 = units[active[0]].left - 0.6, units[active[-1]].right + 0.6
    for level, y0, y1 in straps.values():
        block.metal(level, x0, y0, x1, y1)

    # drains
    for index in active:
        unit = units[index]
        level, y0, y1 = straps[drain_net[roles[index]]]
        drain_risers(block, unit, y1)
        for sx0, _, sx1, _ in unit.strips[1::2]:
            x = (sx0 + sx1) / 2
            block.vias((x - 0.15, y0, x + 0.15, y1), 3, level)

    # gates, one riser a pair
    index = 0
    while index < len(roles):
        role = roles[index]
        if role not in gate_net:
            index += 1
            continue
        if index + 1 < len(roles) and roles[index + 1] == role:
            group = units[index:index + 2]
            x = (group[0].right + group[1].left) / 2
            index += 2
        else:
            group = units[index:index + 1]
            if roles[index - 1] not in gate_net:
                x = (units[index - 1].right + group[0].left) / 2
            else:
                x = (group[0].right + units[index + 1].left) / 2
            index += 1
        g = group[0].g
        for unit in group:
            block.metal(1, min(x, unit.g[0]), g[1], max(x, unit.g[2]), g[3])
        gate_y = (g[1] + g[3]) / 2
        level, y0, y1 = straps[gate_net[role]]
        block.vias(pad(x, gate_y), 1, 2)
        block.metal(2, x - 0.1, gate_y, x + 0.1, y1)
        block.vias((x - 0.2, y0, x + 0.2, y1), 2, level)


def draw_pairs(block, kit, base):
    """Cross-coupled pairs, foot and replica nmos from y = base; returns the boxes that the part wires to."""
    net = {}

    # rows
    y_foot = base + 2.0
    y_nmos = y_foot + 3.1
    y_well = y_nmos + 9.5
    y_pmos = y_well + 1.96
    pmos_pitch, nmos_pitch, foot_pitch = 1.7, 1.8, 1.7
    pattern = "ABBA"

    # the replica's units sit at the centres of the foot and nmos rows, so that they see the
    # same neighbours and gradients as the core's own units

    # foot row: dummy, 8 XMF, XRF, 8 XMF, dummy
    foot_x = [(i - 9) * foot_pitch for i in range(19)]
    foot = unit_row(block, kit, "nmos", 3, 0.13, 2, foot_x, y_foot)

    # nmos row: dummy, 16 XMN1/XMN2 units, two XRN units, 16 units, dummy
    nmos_x = [(i - 17.5) * nmos_pitch for i in range(36)]
    nmos = unit_row(block, kit, "nmos", 9, 0.18, 2, nmos_x, y_nmos)
    nmos_role = ["D"] + [pattern[j % 4] for j in range(16)] + ["R", "R"] \
        + [pattern[(15 - j) % 4] for j in range(16)] + ["D"]

    # pmos row in its own well on net top: dummy, 32 XMP1/XMP2 units, dummy
    pmos_x = [(i - 16.5) * pmos_pitch for i in range(34)]
    pmos_role = ["D"] + [pattern[j % 4] for j in range(32)] + ["D"]
    well_left = min(nmos[0].left, pmos_x[0] - 1.2) - 0.5
    well_right = -well_left
    tie = ntap(block, kit, well_left + 0.5, y_well + 0.4, well_right - well_left - 1.0, 1.0)
    pmos = unit_row(block, kit, "pmos", 20, 0.13, 2, pmos_x, y_pmos)
    block.rect(NWELL, well_left, y_well, well_right, y_pmos + 10.31)
    block.rect(PSD, pmos[0].left, y_pmos - 0.3, pmos[-1].right, y_pmos + 10.3)

    # substrate tie under the foot
    core_left, core_right = nmos[0].left - 0.6, nmos[-1].right + 0.6
    strip = ptap(block, kit, core_left, base, core_right - core_left, 1.0)
    net["right"] = core_right

    # foot sources, dummies and risers to the nmos row's sources
    block.metal(1, foot[0].left, strip[3] - 0.01, foot[-1].right, foot[0].s[3])
    tie_dummy(block, foot[0], -1)
    tie_dummy(block, foot[-1], 1)
    join_bars(block, 1, foot[1:-1], "g")
    foot_line = (y_nmos - 0.75, y_nmos - 0.24)
    for index, unit in enumerate(foot[1:-1], 1):
        x = centre(unit)
        shift = 0.0 if index == 9 else math.copysign(0.3, x)
        block.metal(2, x + shift - 0.2, unit.d[1], x + shift + 0.2, foot_line[1] - 0.1)
        block.vias((x + shift - 0.2, foot_line[0], x + shift + 0.2, foot_line[1] - 0.1), 1, 2)

    # both halves of the foot joined on Metal3 over the drains, passing over the replica's
    block.metal(3, foot[1].left, y_foot + 0.3, foot[-2].right, y_foot + 1.2)
    for index, unit in enumerate(foot[1:-1], 1):
        if index != 9:
            block.vias((centre(unit) - 0.5, y_foot + 0.3, centre(unit) + 0.5, y_foot + 1.2), 2, 3)

    # vctl on Metal3 over the foot gates, with vias between the risers
    gate_y = (foot[1].g[1] + foot[1].g[3]) / 2
    vctl = block.metal(3, foot[1].left, gate_y - 0.2, foot[-2].right, gate_y + 0.2)
    for first, second in zip(foot[1:-2], foot[2:-1]):
        x = (centre(first) + centre(second)) / 2
        x += math.copysign(0.3, x)
        block.vias(pad(x, gate_y), 1, 3)
    net["vctl"] = vctl

    # nmos row sources: foot on both sides, rfoot under the replica
    for group in (nmos[1:17], nmos[19:35]):
        block.metal(1, group[0].left, foot_line[0], group[-1].right, foot_line[1])
    replica = nmos[17:19]
    block.metal(1, replica[0].left, foot_line[0], replica[1].right, foot_line[1])
    for unit, side in ((nmos[0], -1), (nmos[-1], 1)):
        x0, x1 = tie_dummy(block, unit, side)
        block.metal(1, x0, strip[3] - 0.01, x1, unit.s[3])

    # XMN1 and XMP1 are the A units, XMN2 and XMP2 the B units
    # each row's two tank straps run 1.5 um apart above the gate bars, away from the sources and the
    # other net's drains. The lower strap is on Metal5, so the risers that cross it stay two metals below.
    top = nmos[0].g[3]
    nmos_straps = {"tank_n": (5, top + 0.32, top + 0.82), "tank_p": (4, top + 2.32, top + 2.82)}
    tank_wiring(block, nmos, nmos_role, nmos_straps)

    # XRN as a diode, its drain strips run up into the gate bar
    for unit in replica:
        diode(block, unit)
    join_bars(block, 1, replica, "g")
    join_bars(block, 2, replica, "d")
    # vrep straight down to its lane, between the replica units and over the foot row
    gate_y = (replica[0].g[1] + replica[0].g[3]) / 2
    block.vias(pad(0.0, gate_y), 1, 4)
    net["vrep"] = block.metal(4, -0.2, base - 0.65, 0.2, gate_y + 0.2)

    # top well: tie and sources on one bus, Metal1 to Metal3
    bus = (well_left + 0.5, tie[1], well_right - 0.5, pmos[0].s[3])
    block.metal(1, *bus)
    net["top"] = block.vias((bus[0], bus[1], bus[2], bus[3] - 0.1), 1, 3)
    for unit, side in ((pmos[0], -1), (pmos[-1], 1)):
        tie_dummy(block, unit, side)

    # pmos straps in the opposite order to the nmos row's, so that each tank net sees the two rows alike
    top = pmos[0].g[3]
    pmos_straps = {"tank_p": (5, top + 0.62, top + 1.12), "tank_n": (4, top + 2.62, top + 3.12)}
    tank_wiring(block, pmos, pmos_role, pmos_straps)

    # tank columns over the drain risers at x = -2.55 and 2.55, clear of the gate risers' via pads
    # tank_n's column steps down to Metal4 under the pmos row's tank_p strap
    x = 2.55
    low = pmos_straps["tank_p"][1]
    block.metal(5, x - 0.15, nmos_straps["tank_n"][1], x + 0.15, low - 0.21)
    block.vias((x - 0.35, low - 0.5, x + 0.35, low - 0.21), 4, 5)
    block.metal(4, x - 0.15, low - 0.5, x + 0.15, pmos_straps["tank_n"][2])
    x = -2.55
    _, low, high = nmos_straps["tank_p"]
    block.vias((x - 0.35, low, x + 0.35, high), 4, 5)
    block.metal(5, x - 0.15, low, x + 0.15, pmos_straps["tank_p"][2])

    # TopMetal1 pads over the pmos straps, with tank_n's landing kept clear of the tank_p strap
    # the pads reach 0.5 um past the upper strap, so that no Metal4 lies on the part's top edge
    top_edge = pmos_straps["tank_n"][2] + 0.5
    landings = {"tank_p": (-2.55, 5, pmos_straps["tank_p"][2], pmos_straps["tank_n"][2]),
                "tank_n": (2.55, 4, pmos_straps["tank_p"][2] + 0.25, pmos_straps["tank_n"][2])}
    pads = {"tank_p": (-4.2, -1.8), "tank_n": (1.8, 4.2)}
    for name, (x, level, y0, y1) in landings.items():
        block.vias((x - 0.35, y0, x + 0.35, y1), level, 6)
        net[name] = block.metal(6, pads[name][0], pmos_straps["tank_p"][1], pads[name][1], top_edge)

    return net


def draw_top_source(block, kit, x0, y0, bus, vbp_line):
    """XMT, XMB3 and XCT from (x0, y0), in a vdd well of their own; bus is the y range of the top bus.

    Each row holds eight XMT units around one XMB3 unit, so the mirror keeps its ratio along the
    row and from row to row. XCT lies over the rows.
    """
    pitch, rows, row_pitch = 6.1, 4, 12.4
    middle = x0 + 31.3
    unit_x = [middle + (k - 4) * pitch for k in range(9)]
    dummy_x = (middle - 4 * pitch - 4.75, middle + 4 * pitch + 4.75)
    spine = (middle + 31.6, middle + 32.8)
    out = {}

    for r in range(rows):
        y = y0 + 1.56 + r * row_pitch
        tie = ntap(block, kit, middle - 30.7, y - 1.56, 61.4, 1.0)
        block.metal(1, tie[0], tie[1], spine[1], tie[3])
        block.vias((tie[0], tie[1], spine[0] - 0.3, tie[3]), 1, 2)
        block.vias((spine[0], tie[1], spine[1], tie[3]), 1, 4)
        left = unit_row(block, kit, "pmos", 20, 1, 2, dummy_x[:1], y)
        units = unit_row(block, kit, "pmos", 40, 1, 4, unit_x, y)
        right = unit_row(block, kit, "pmos", 20, 1, 2, dummy_x[1:], y)
        row = left + units + right
        block.rect(PSD, row[0].left, y - 0.3, row[-1].right, y + 10.3)
        block.metal(1, row[0].left, tie[3] - 0.01, row[-1].right, row[0].s[3])
        tie_dummy(block, left[0], -1)
        tie_dummy(block, right[0], 1)
        join_bars(block, 1, units, "g")
        for x in unit_x:
            block.vias((x - 2.0, y + 3.5, x + 2.0, y + 6.5), 2, 3)
        gate_y = (units[4].g[1] + units[4].g[3]) / 2
        block.vias(pad(unit_x[4], gate_y), 1, 3)
        top_row = y

    # drains on Metal3 columns: top from the XMT units, vbp from XMB3 down to the vbp lane
    block.rect(NWELL, middle - 31.3, y0 - 0.4, middle + 31.3, top_row + 10.31)
    column_top = top_row + 10.6
    for k, x in enumerate(unit_x):
        if k != 4:
            block.metal(3, x - 2.0, y0 + 1.66, x + 2.0, column_top)
            block.vias((x - 2.0, bus[0], x + 2.0, bus[1]), 3, 4)
    block.metal(4, x0 - 3.0, bus[0], unit_x[-1] + 2.0, bus[1])
    out["vbp_column"] = block.metal(3, unit_x[4] - 2.0, vbp_line[0], unit_x[4] + 2.0, column_top)

    # vdd spine on the right, joining the ties
    out["spine"] = block.metal(4, spine[0], y0, spine[1], top_row - 0.56)
    block.metal(1, spine[0], y0, spine[1], top_row - 0.56)

    # XCT: bottom plate to the spine, top plate down to the vbp lane beside the plate
    plate, bottom = mim(block, kit, middle - 29.0, y0 - 3.4, 58, 58)
    block.metal(5, bottom[2] - 1.0, bottom[1] + 20.0, spine[1], bottom[1] + 26.0)
    block.vias((spine[0], bottom[1] + 20.0, spine[1], bottom[1] + 26.0), 4, 5)
    island = (bottom[0] - 3.0, vbp_line[1] - 1.4, bottom[0] - 1.2, vbp_line[1] + 0.4)
    block.vias(island, 3, 6)
    block.metal(6, island[0], island[1], plate[0] + 3.0, plate[1] + 3.0)
    return out


def draw_bias_rows(block, kit, middle, lanes):
    """XMB1, XMB2, XMB4 and XMB6 in three rows about x = middle; returns the vcas, vbr and ib lanes.

    XMB2 fills the outer rows, so the mirror's units sit about XMB1 in the middle row.
    """
    out = {}
    y_rows = (5.8, 10.2, 14.6)
    outer = [(-21.56, 1), (-14.25, 2), (-4.75, 2), (4.75, 2), (14.25, 2), (21.56, 1)]
    inner = [(-24.12, 1), (-16.81, 2), (-7.31, 2), (0.0, 1), (7.31, 2), (16.81, 2), (24.12, 1)]
    rows = []
    for y, places in ((y_rows[0], outer), (y_rows[1], inner), (y_rows[2], outer)):
        units = []
        for x, fingers in places:
            units += unit_row(block, kit, "nmos", 2 * fingers, 4, fingers, [middle + x], y)
        tie_dummy(block, units[0], -1)
        tie_dummy(block, units[-1], 1)
        block.metal(1, units[0].left, units[0].s[1], lanes["vss_x"][1], units[0].s[3])
        block.vias((lanes["vss_x"][0], units[0].s[1] - 0.1, lanes["vss_x"][1], units[0].s[3]), 1, 2)
        rows.append(units)
    low, mid, high = rows

    # XMB2 drains on vbp, one Metal3 column down to the vbp lane
    for units in (low, high):
        join_bars(block, 2, units[1:-1], "d")
        join_bars(block, 1, units[1:-1], "g")
    x0, x1 = lanes["vbp_x"]
    for units in (low, high):
        block.vias((x0, units[3].d[1], x1, units[3].d[3]), 2, 3)
    block.metal(3, x0, lanes["vbp"][0], x1, high[3].d[3])

    # XMB4 (vcas) and XMB6 (vbr) onto their Metal4 lanes over the middle row
    y = y_rows[1]
    vcas = block.metal(4, lanes["left"], y + 0.1, mid[-1].right, y + 0.85)
    vbr = block.metal(4, lanes["left"], y + 1.15, mid[-1].right, y + 1.9)
    for unit, lane in ((mid[1], vcas), (mid[5], vcas), (mid[2], vbr), (mid[4], vbr)):
        x = centre(unit)
        block.vias((x - 1.5, lane[1], x + 1.5, lane[3]), 2, 4)
    join_bars(block, 1, mid[1:3], "g")
    join_bars(block, 1, mid[4:6], "g")
    out["vcas"], out["vbr"] = vcas, vbr

    # XMB1: diode from the drain strip to its own gate bar, then up to the ib lane
    reference = mid[3]
    diode(block, reference)
    ib = block.metal(4, lanes["left"], y + 2.9, middle + 0.5, y + 3.5)
    block.metal(1, middle - 0.2, reference.g[1], middle + 0.2, ib[3])
    block.vias((middle - 0.2, ib[1], middle + 0.2, ib[3]), 1, 4)
    out["ib"] = ib

    # ibf: one Metal3 column over the gate bars of all three rows
    x = lanes["ibf_x"]
    for units in rows:
        gate_y = (units[1].g[1] + units[1].g[3]) / 2
        block.vias(pad(x, gate_y), 1, 3)
    block.metal(3, x - 0.2, lanes["ibf"][0], x + 0.2, gate_y + 0.2)
    block.vias((x - 0.2, lanes["ibf"][0], x + 0.2, lanes["ibf"][1]), 3, 4)
    x = 2 * middle - x
    for units in (low, mid):
        gate_y = (units[-2].g[1] + units[-2].g[3]) / 2
        block.vias(pad(x, gate_y), 1, 3)
    block.metal(3, x - 0.2, (low[-2].g[1] + low[-2].g[3]) / 2, x + 0.2, gate_y + 0.2)
    return out


def draw_bias_pmos(block, kit, x0, y, lanes):
    """XRT interleaved with XMB7, then XRC, then XMB5, in one vdd well from (x0, y)."""
    first = [x0 + 1.53 + 3.5 * k for k in range(8)]
    second = [first[-1] + 1.53 + 1.0 + 1.03 + 2.5 * k for k in range(6)]
    third = [second[-1] + 1.03 + 1.0 + 2.53 + 5.5 * k for k in range(2)]
    mirror = unit_row(block, kit, "pmos", 20, 1, 2, first, y)
    cascode = unit_row(block, kit, "pmos", 20, 0.5, 2, second, y)
    bias = unit_row(block, kit, "pmos", 6, 2, 2, third, y)
    roles = ["D", "T", "M", "T", "T", "M", "T", "D"]

    # well, ties and pSD; XRC has no tie under it, since its sources are rmid
    right = bias[-1].right
    block.rect(NWELL, x0 - 0.6, y - 1.96, right + 0.6, y + 10.31)
    for units in (mirror, cascode, bias):
        block.rect(PSD, units[0].left, y - 0.3, units[-1].right, units[0].y + units[0].finger + 0.3)
    left_tie = ntap(block, kit, x0, y - 1.56, mirror[-1].right - x0, 1.0)
    right_tie = ntap(block, kit, bias[0].left, y - 1.56, right - bias[0].left, 1.0)
    for tie, units in ((left_tie, mirror), (right_tie, bias)):
        block.metal(1, units[0].left, tie[3] - 0.01, units[-1].right, units[0].s[3])
    block.metal(1, cascode[0].left, cascode[0].s[1], mirror[-1].right, cascode[0].s[3])
    block.metal(1, cascode[-1].left, cascode[-1].s[1], bias[0].right, cascode[-1].s[3])
    for units in (mirror, cascode):
        tie_dummy(block, units[0], -1)
        tie_dummy(block, units[-1], 1)
    for x_range, tie in ((lanes["vdd_left_x"], left_tie), (lanes["vdd_right_x"], right_tie)):
        block.metal(1, min(x_range[0], tie[0]), tie[1], max(x_range[1], tie[2]), tie[3])
        block.vias((x_range[0], tie[1], x_range[1], tie[3]), 1, 3)
        block.metal(3, x_range[0], lanes["vdd"][0], x_range[1], tie[3])
        block.vias((x_range[0], lanes["vdd"][0], x_range[1], lanes["vdd"][1]), 3, 4)

    # XMB7 diodes, gates of XRT and XMB7 on vbr, one Metal3 drop to the vbr lane
    for unit, role in zip(mirror, roles):
        if role == "M":
            diode(block, unit)
    join_bars(block, 1, mirror[1:-1], "g")
    x = lanes["vbr_x"]
    gate_y = (mirror[1].g[1] + mirror[1].g[3]) / 2
    block.vias(pad(x, gate_y), 1, 3)
    block.metal(3, x - 0.2, lanes["vbr"][1], x + 0.2, gate_y + 0.2)
    block.vias((x - 0.2, lanes["vbr"][1], x + 0.2, lanes["vbr"][3]), 3, 4)

    # rmid: XRT drains to the sources of XRC on a Metal4 line under the row
    rmid = (mirror[1].left, y - 1.26, cascode[-2].right, y - 0.66)
    block.metal(4, *rmid)
    block.metal(1, cascode[1].left, rmid[1], cascode[-2].right, cascode[1].s[3])
    join_bars(block, 1, cascode[1:-1], "s")
    block.vias((cascode[1].left, rmid[1], lanes["vcas_x"] - 0.6, rmid[3]), 1, 4)
    for unit, role in zip(mirror, roles):
        if role == "T":
            x = centre(unit)
            block.vias((x - 1.2, y + 0.5, x + 1.2, y + 2.5), 2, 4)
            block.metal(4, x - 0.5, rmid[1], x + 0.5, y + 2.5)

    # vcas: XRC gates and the XMB5 diodes, dropped to the vcas lane
    join_bars(block, 1, cascode[1:-1], "g")
    for unit in bias:
        diode(block, unit)
    join_bars(block, 1, bias, "g")
    join_bars(block, 2, bias, "d")
    x = lanes["vcas_x"]
    gate_y = (cascode[1].g[1] + cascode[1].g[3]) / 2
    block.vias(pad(x, gate_y), 1, 3)
    diode_y = (bias[0].g[1] + bias[0].g[3]) / 2
    block.vias(pad(centre(bias[0]), diode_y), 1, 3)
    block.metal(3, x - 0.2, diode_y - 0.2, centre(bias[0]), diode_y + 0.2)
    block.metal(3, x - 0.2, lanes["vcas"][1], x + 0.2, gate_y + 0.2)
    block.vias((x - 0.2, lanes["vcas"][1], x + 0.2, lanes["vcas"][3]), 3, 4)

    # XRC drains up to the vrep lane
    join_bars(block, 2, cascode[1:-1], "d")
    for unit in cascode[1:-1]:
        x = centre(unit)
        block.vias((x - 0.6, y + 7.9, x + 0.6, y + 9.9), 2, 4)
        block.metal(4, x - 0.5, y + 7.9, x + 0.5, lanes["vrep"][3])


def draw_core(kit):
    block = Block("core")
    ports = {}

    # lanes along the bottom and on the left
    vbp_line = (1.3, 1.7)
    vdd_line = (2.4, 4.4)
    ibf_line = (4.9, 5.3)
    left = -81.2
    lanes = dict(left=left, vbp=vbp_line, vdd=vdd_line, ibf=ibf_line, vss_x=(31.5, 32.3), vbp_x=(11.4, 12.0),
                 ibf_x=-11.3, vbr_x=-18.0, vcas_x=13.04, vdd_left_x=(-26.3, -25.7), vdd_right_x=(30.0, 31.0))

    # core rows at the top, under the coil
    base = 31.0
    net = draw_pairs(block, kit, base)
    core_right = net["right"]

    # top source group at the right edge, so that it can grow without moving the rest
    top = net["top"]
    group = draw_top_source(block, kit, core_right + 3.0, 5.0, (top[1], top[3]), vbp_line)
    block.vias(top, 3, 4)
    block.metal(4, top[0], top[1], core_right + 3.0, top[3])
    spine = group["spine"]
    right = spine[2] + 0.1

    # bias under the core, between the filter capacitor and the top source group
    lanes.update(draw_bias_rows(block, kit, 1.5, lanes))
    lanes["vrep"] = block.metal(4, left, base - 0.65, 15.5, base - 0.05)
    draw_bias_pmos(block, kit, -25.3, 19.56, lanes)

    # filter resistor, eight straight stripes of 24 um in series
    ib_end, ibf_end = resistor_chain(block, kit, -32.1, 5.3, 0.5, 192, 8)
    for end in (ib_end, ibf_end):
        block.vias((end[0], end[1] - 0.05, end[2], end[3] + 0.05), 1, 3)
    block.vias((ibf_end[0], ibf_end[1] - 0.05, ibf_end[2], ibf_end[3] + 0.05), 3, 4)
    x = (ib_end[0] + ib_end[2]) / 2
    block.metal(3, x - 0.2, ib_end[1], x + 0.2, lanes["ib"][3])
    block.vias((x - 0.2, lanes["ib"][1], x + 0.2, lanes["ib"][3]), 3, 4)

    # XCF on the left edge, its top plate down to the ibf lane and its bottom plate to vss
    plate, bottom = mim(block, kit, left + 0.6, 8.6, 45, 45)
    island = (-37.0, ibf_line[0], -35.2, ibf_line[0] + 1.8)
    block.vias(island, 4, 6)
    block.metal(6, island[0], island[1], island[2], plate[1] + 3.0)
    block.metal(4, island[0], ibf_line[0], lanes["ibf_x"] + 0.2, ibf_line[1])

    block.metal(5, left, 0.0, left + 2.0, bottom[1] + 1.0)

    # XSF between XCF and XRF, source down onto the ibf lane and drain across to the ib riser
    bypass = Mos(block, kit, "nmos", 2, 0.13, 1, -34.4, ibf_line[1] + 0.5)
    block.vias((bypass.s[0], ibf_line[0], bypass.s[2], bypass.s[3]), 1, 4)
    riser = (ib_end[0] + ib_end[2]) / 2
    block.metal(2, bypass.d[2], 6.5, riser + 0.2, 7.1)
    block.vias((riser - 0.2, 6.5, riser + 0.2, 7.1), 2, 3)

    # settle runs out under XCF's bottom plate, which screens it from the ibf top plate
    gate_x = (bypass.g[0] + bypass.g[2]) / 2
    gate = block.vias((gate_x - 0.3, bypass.g[1], gate_x + 0.3, bypass.g[1] + 0.6), 1, 4)
    settle_lane = block.metal(4, left, gate[1], gate[2], gate[3])

    # supplies: substrate strip along the bottom, vdd lane to the spine, the core's tie down the side
    vss_left = block.vias((left, 0.0, left + 2.0, 2.0), 1, 5)
    ptap(block, kit, left + 0.1, 0.0, right - left - 0.2, 1.0)
    vss_right = block.vias((right - 2.0, 0.0, right, 2.0), 1, 4)
    vdd = block.metal(4, left, vdd_line[0], spine[2], vdd_line[1])
    block.metal(4, spine[0], vdd_line[0], spine[2], spine[3])
    vdd_right = block.metal(4, spine[0], 10.0, right, 14.0)
    x0, x1 = lanes["vss_x"]
    block.metal(2, x0, 0.0, x1, base + 1.0)
    block.vias((x0, 0.0, x1, 1.0), 1, 2)
    block.vias((x0, base, x1, base + 1.0), 1, 2)

    # vbp from XMB2 to the top source group
    block.metal(3, lanes["vbp_x"][0], vbp_line[0], group["vbp_column"][2], vbp_line[1])

    # vctl out to the left edge across the core's full width, so that the two tank nets see it alike
    vctl = net["vctl"]
    block.metal(3, -34.2, vctl[1], core_right - 0.6, vctl[3])
    y = (vctl[1] + vctl[3]) / 2
    block.vias((-34.2, y - 0.3, -33.6, y + 0.3), 3, 4)
    vctl_lane = block.metal(4, left, y - 0.3, -33.6, y + 0.3)

    # port stubs
    def stub(box):
        return (4, (left, box[1], min(box[2], left + 2.0), box[3]))

    ports["vss"] = [(4, vss_left), (4, vss_right)]
    ports["vdd"] = [stub(vdd), (4, vdd_right)]
    ports["vctl"] = [stub(vctl_lane)]
    ports["ib_vco"] = [stub(lanes["ib"])]
    ports["vbr"] = [stub(lanes["vbr"])]
    ports["vcas"] = [stub(lanes["vcas"])]
    ports["vrep"] = [stub(lanes["vrep"])]
    ports["settle"] = [stub(settle_lane)]
    ports["tank_p"] = [(6, net["tank_p"])]
    ports["tank_n"] = [(6, net["tank_n"])]
    return block, ports


# bank part

def draw_bank(kit):
    block = Block("bank")
    ports = {}
    tank = {-1: "tank_p", 1: "tank_n"}
    column = (1.8, 4.2)

    def span(side, a, b):
        """x0, x1 of the stretch from |x| = a to |x| = b on one side of the axis."""
        return min(side * a, side * b), max(side * a, side * b)

    # resistor array, dummies at both ends
    # every rppd is drawn straight because Magic counts a bend into the length
    # (a 2 x 19 um rppd with one bend extracts as 39.18 um)
    length = 38.0
    pitch = 1.4
    sense_x = pitch / 2
    bias_x = {bit: (bit + 1.5) * pitch for bit in range(3)}
    dummy_x = 4.5 * pitch
    for side in (-1, 1):
        for offset in [sense_x, dummy_x, *bias_x.values()]:
            low, high = resistor(block, kit, side * offset - 0.25, 0, 0.5, length)
    head_top = high[1]
    foot = (low[1], low[3])

    # substrate ties beside the array
    tie = (dummy_x + 0.85, dummy_x + 1.45)
    for side in (-1, 1):
        x0, x1 = span(side, *tie)
        ptap(block, kit, x0, -0.6, 0.6, length + 1.2)

        x0, x1 = span(side, bias_x[0] - 0.23, tie[1])
        block.metal(1, x0, foot[0], x1, foot[1])
        x0, x1 = span(side, dummy_x - 0.23, tie[1])
        block.metal(1, x0, head_top, x1, head_top + 0.3)

    # tank pads, fed from the sense resistor heads
    pad = (head_top + 0.9, head_top + 2.9)
    for side in (-1, 1):
        x0, x1 = span(side, *column)
        block.vias((x0, pad[0], x1, pad[1]), 1, 6)
        ports[tank[side]] = [(6, (x0, pad[0], x1, pad[1]))]
        x0, x1 = span(side, sense_x - 0.23, sense_x + 0.23)
        block.metal(1, x0, head_top, x1, pad[0] + 0.5)
        x0, x1 = span(side, sense_x - 0.23, column[0] + 0.1)
        block.metal(1, x0, pad[0], x1, pad[0] + 0.5)

    # bits, top down
    # each switch half is one PCell; drain and source swap between the halves, so the
    # x side (left) and y side (right) are mirror images
    gap = tie[1] + 0.55
    bits = {2: (96, 16, 13.46), 1: (48, 8, 9.52), 0: (24, 4, 6.73)}
    mim_top = pad[1] + 0.215
    gates = {}
    for bit, (width, fingers, size) in bits.items():
        half = kit.cell("nmos", w=f"{width // 2}u", l="0.13u", ng=fingers // 2).bounding_box()[1][0]
        mim_bottom = mim_top - size
        # centred on its caps, except that bit 2 must stay clear of the resistor head vias
        y = min((mim_top + mim_bottom) / 2 - 3.05, head_top - 7.15)
        upper = (y + 3.6, y + 5.4)
        lower = (y + 0.6, y + 2.4)
        gate = (y + 6.2, y + 6.7)
        halves = {side: Mos(block, kit, "nmos", width // 2, 0.13, fingers // 2,
                            -gap - half if side < 0 else gap, y) for side in (-1, 1)}

        for side, mos in halves.items():
            # source bar to the end column, which rises to metal5
            x0, x1 = span(side, gap + half + 0.3, gap + half + 1.3)
            block.vias((x0, y - 0.56, x1, y + 5.8), 1, 5)
            block.metal(1, min(x0, mos.s[0]), mos.s[1], max(x1, mos.s[2]), mos.s[3])

            # drain bar across to the far end column
            band = upper if side > 0 else lower
            block.vias((mos.left + 0.05, band[0], mos.right - 0.05, band[1]), 2, 3)
            x0, x1 = sorted((side * (gap + half - 0.1), -side * (gap + half + 1.3)))
            block.metal(3, x0, band[0], x1, band[1])

            # bias resistor head
            x0, x1 = span(-side, bias_x[bit] - 0.23, bias_x[bit] + 0.23)
            block.vias((x0, band[0], x1, band[1]), 3, 4)
            block.metal(4, x0, band[0], x1, head_top + 0.45)
            block.vias((x0, head_top, x1, head_top + 0.45), 1, 4)

            block.vias((mos.g[0], gate[0], mos.g[2], gate[1]), 1, 2)

            # cap, bottom plate on the end column, top plate strapped to the tank column
            inner = gap + half + 1.9
            x0, x1 = span(side, inner, inner + size)
            top, bottom = mim(block, kit, x0, mim_bottom, size, size)
            x0, x1 = span(side, gap + half + 0.3, inner)
            block.metal(5, x0, y - 0.56, x1, y + 5.8)
            x0, x1 = span(side, column[0], inner + 1.0)
            block.metal(6, x0, top[1], x1, top[3])

        # gate line
        left = halves[-1]
        block.metal(2, left.g[0], gate[0], halves[1].g[2], gate[1])
        block.vias((left.g[0], gate[0], left.g[0] + 0.8, gate[1]), 2, 4)
        gates[f"b{bit}"] = (left.g[0] + 0.8, gate)
        mim_top = mim_bottom - 2.4

    # sense cap, on the vsense port side
    # XCF stays one cmim of 13 x 13 um, because the kit's KLayout LVS compares w and l
    # and does not take two halves of the same area for it
    size = 13.0
    inner = 8.75
    mim_bottom = mim_top - size
    middle = mim_top - size / 2
    rail = (mim_bottom - 0.4, mim_bottom + 1.8)
    top, bottom = mim(block, kit, -inner - size, mim_bottom, size, size)
    block.vias((bottom[0], rail[0], bottom[2], rail[1]), 4, 5)
    block.vias((-inner + 1.25, middle - 0.4, -inner + 2.05, middle + 0.4), 4, 5)
    block.vias((-inner + 1.25, middle - 0.4, -inner + 2.05, middle + 0.4), 5, 6)
    block.metal(6, -inner - 1.0, middle - 0.87, -inner + 2.52, middle + 0.87)
    vsense = (middle - 0.25, middle + 0.25)

    # sense resistors meet on the axis
    block.metal(1, -sense_x - 0.23, foot[0], sense_x + 0.23, foot[1])
    block.vias((-0.4, min(vsense[0], foot[0]), 0.4, foot[1]), 1, 4)

    # ties down to the vss rail
    for side in (-1, 1):
        x0, x1 = span(side, *tie)
        block.metal(1, x0, rail[0], x1, -0.6)
        block.vias((x0, rail[0], x1, rail[1]), 1, 4)

    # port stubs on the bounding box edges
    (west, _), (east, _) = block.cell.bounding_box()
    for name, (x, (y0, y1)) in gates.items():
        ports[name] = [(4, block.metal(4, west, y0, x, y1))]
    ports["vsense"] = [(4, block.metal(4, west, vsense[0], 0.4, vsense[1]))]
    block.metal(4, west, rail[0], east, rail[1])
    ports["vss"] = [(4, (west, rail[0], west + 2.0, rail[1])), (4, (east - 2.0, rail[0], east, rail[1]))]
    return block, ports


# divide-by-2 part

def div2_stack(block, x, y, bottom, top, half=0.145, pad=None, levels=()):
    """A via stack on a point; pad (width, height) widens the metal on levels to meet the minimum area."""
    block.vias((x - half, y - half, x + half, y + half), bottom, top)
    for level in levels:
        block.metal(level, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def div2_box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def div2_unit(block, kit, w, ng, x, y):
    """An nmos unit centred on x."""
    return Mos(block, kit, "nmos", w, 0.13, ng, x - (0.3 + 0.51 * ng) / 2, y)


def div2_dummy(block, device):
    """Ties a dummy's gate and drain to its source."""
    x0, _, x1, _ = device.strips[0]
    top = device.y + device.finger
    block.metal(1, x0, top - 0.2, device.g[0] + 0.1, device.g[3])
    centre = (x0 + x1) / 2
    div2_stack(block, centre, device.y - 0.4, 1, 2)
    block.metal(2, centre - 0.145, device.y - 0.545, centre + 0.145, device.y + 0.5)


def div2_latch(kit):
    """One latch, tail side at y = 0. The master is placed as drawn, the slave reflected about y = 0."""
    latch = Block("div2_latch")
    columns = [1.8 * (index - 3.5) for index in range(8)]
    clock_y, pair_y, load_y = 1.0, 7.8, 19.7

    # The clock rails lie below a and b, so no clock jumper runs beside a source jumper of the pairs
    # above. The output rails go o1 o2 x1 x2 between vss shields, which gives every rail two
    # neighbours and cancels the coupling from I to Q over master and slave together. The two
    # outputs of a latch sit 1.6 um apart, and the shields' spacings were set from the extraction
    # so that the four outputs carry the same load.
    rails = {"track": 4.0, "hold": 4.7, "a": 6.1, "b": 6.8,
             "o1": 12.0, "o2": 13.6, "x1": 14.6, "x2": 16.2}
    for net in ("track", "hold", "a", "b"):
        latch.hwire(2, -7.4, 7.4, rails[net], 0.4)
    for net in ("x1", "x2"):
        latch.hwire(2, -13.6, 13.6, rails[net], 0.2)
    for net in ("o1", "o2"):
        latch.hwire(2, -13.6, 14.85, rails[net], 0.2)
    for y, half, width in ((5.4, 11.5, 0.4), (11.3, 13.6, 0.2), (18.8, 13.6, 0.2)):
        latch.hwire(2, -half, half, y, width)
        latch.vias((-11.5, y - 0.2, -10.9, y + 0.2), 2, 3)
        latch.vias((10.9, y - 0.2, 11.5, y + 0.2), 2, 3)

    def jumper(x, y, net):
        latch.vwire(3, x, y, rails[net], 0.2)
        div2_stack(latch, x, rails[net], 2, 3)

    # clock pair, ABBABAAB, so the track and hold units are mirror images about x = 0
    latch.metal(3, -8.2, 0.0, 8.2, 1.0)
    for x, role in zip(columns, "ABBABAAB"):
        side = 1 if x > 0 else -1
        unit = div2_unit(latch, kit, 4, 2, x, clock_y)
        for x0, _, x1, _ in unit.strips[0::2]:
            div2_stack(latch, (x0 + x1) / 2, clock_y - 0.4, 1, 3, pad=(0.52, 0.29), levels=(2,))
        drain_x, gate_x = x - 0.5 * side, x + 0.26 * side
        div2_stack(latch, drain_x, clock_y + 1.6, 2, 3)
        jumper(drain_x, clock_y + 1.455, "a" if role == "A" else "b")
        div2_stack(latch, gate_x, clock_y + 2.4, 1, 3, pad=(0.52, 0.29), levels=(2,))
        jumper(gate_x, clock_y + 2.255, "track" if role == "A" else "hold")

    # track and hold pairs, each common centroid
    # role: (source, drain, gate); the hold units take their drain jumper inwards and their gate
    # jumper outwards, so neither runs beside a jumper of the other output
    roles = {"T1": ("a", "o1", "x1"), "T2": ("a", "o2", "x2"), "L1": ("b", "o1", "o2"), "L2": ("b", "o2", "o1")}
    for x, role in zip(columns, ["L1", "T1", "T2", "L2", "L2", "T2", "T1", "L1"]):
        side = 1 if x > 0 else -1
        source, drain, gate = roles[role]
        div2_unit(latch, kit, 2, 1, x, pair_y)
        div2_stack(latch, x + 0.1 * side, pair_y - 0.4, 1, 3, pad=(0.52, 0.29), levels=(2,))
        latch.vwire(3, x + 0.1 * side, rails[source], pair_y - 0.255, 0.3)
        div2_stack(latch, x + 0.1 * side, rails[source], 2, 3)
        hold = role in ("L1", "L2")
        facing = -side if hold else side
        latch.metal(2, x + 0.3 * facing, pair_y + 1.4, x + 0.75 * facing, pair_y + 1.9)
        div2_stack(latch, x + 0.6 * facing, pair_y + 1.6, 2, 3)
        jumper(x + 0.6 * facing, pair_y + 1.455, drain)
        gate_x = x + 0.3 * side if hold else x
        div2_stack(latch, gate_x, pair_y + 2.4, 1, 3, pad=(0.52, 0.29), levels=(1, 2))
        jumper(gate_x, pair_y + 2.255, gate)
        # an open stub takes each x1 jumper up to the x2 rail, so both gate rails load alike
        if gate == "x1":
            latch.vwire(3, x, rails["x1"], rails["x2"], 0.2)

    # row-end dummies, tied to vss at x = +-11.2
    for side in (-1, 1):
        for y, w, ng in ((clock_y, 4, 2), (pair_y, 2, 1)):
            dummy = div2_unit(latch, kit, w, ng, 8.1 * side, y)
            div2_dummy(latch, dummy)
            latch.metal(1, 8.3 * side, y - 0.56, 11.5 * side, y - 0.24)
            latch.vias(div2_box(10.9 * side, y - 0.56, 11.5 * side, y - 0.24), 1, 3)

    # loads, with dummies between and beside them
    latch.metal(2, -12.5, load_y + 3.8, 12.5, load_y + 4.8)
    latch.metal(2, -11.5, load_y + 5.1, 11.5, load_y + 5.5)
    for x, role in zip((-3.8, -1.9, 0.0, 1.9, 3.8), (None, "o1", None, "o2", None)):
        low, high = resistor(latch, kit, x - 0.5, load_y, 1, 4)
        if role:
            side = 1 if x > 0 else -1
            div2_stack(latch, x + 0.2 * side, load_y - 0.28, 1, 3, pad=(0.52, 0.29), levels=(2,))
            latch.vwire(3, x + 0.2 * side, rails[role], load_y - 0.135, 0.2)
            div2_stack(latch, x + 0.2 * side, rails[role], 2, 3)
            latch.vias((x - 0.45, high[1], x + 0.45, high[3]), 1, 2)
        else:
            latch.metal(1, x - 0.95, low[1], x + 0.95, low[3])
            latch.metal(1, x - 0.95, high[1], x + 0.95, high[3])
            for strap in (x - 0.85, x + 0.85):
                latch.vwire(1, strap, low[1], load_y + 5.5, 0.2)
                div2_stack(latch, strap, load_y + 5.3, 1, 2)

    return latch, rails, load_y


def draw_div2(kit):
    block = Block("div2")
    latch, rails, load_y = div2_latch(kit)
    offset = 9.6
    block.place(latch.cell, 0, offset)
    block.place(latch.cell, 0, -offset, x_reflection=True)
    master = lambda y: offset + y
    slave = lambda y: -offset - y
    ports = {net: [] for net in ("vdd", "vss", "clkp", "clkn", "ib", "ip", "in", "qp", "qn")}

    # tails, common centroid in four rows with the bias device in the middle
    # A is XMT1 (t1 lanes run up to the master), B is XMT2 (t2 lanes run down to the slave)
    columns = (-7.0, -3.5, 0.0, 3.5, 7.0)
    rows = ((-8.225, "ABABA"), (-4.225, "BBABB"), (2.775, "AABAA"), (6.775, "BABAB"))
    bias_y = -0.225
    lanes = {}
    for y, pattern in rows:
        ptap(block, kit, -9.8, y - 1.1, 19.6, 0.5)
        block.metal(1, -11.5, y - 1.1, 11.5, y - 0.24)
        units = []
        for x, role in zip(columns, pattern):
            unit = div2_unit(block, kit, 10, 5, x, y)
            units.append(unit)
            lane = x - 0.7 if role == "A" else x + 0.7
            block.vias((lane - 0.45, y + 0.15, lane + 0.45, y + 1.85), 2, 3)
            lanes.setdefault((lane, role), []).append(y)
        block.metal(1, units[0].g[0], units[0].g[1], units[-1].g[2], units[-1].g[3])
        for side, unit in ((-1, units[0]), (1, units[-1])):
            x = unit.g[0] + 0.2 if side < 0 else unit.g[2] - 0.2
            div2_stack(block, x, y + 2.4, 1, 2)
            block.metal(2, x, y + 2.255, 10.5 * side, y + 2.545)
            dummy = div2_unit(block, kit, 2, 1, 9.33 * side, y)
            div2_dummy(block, dummy)
            block.vias(div2_box(10.9 * side, y - 1.0, 11.5 * side, y - 0.34), 1, 3)
    for (lane, role), ys in lanes.items():
        if role == "A":
            block.vwire(3, lane, min(ys) + 0.15, master(0.5), 0.9)
        else:
            block.vwire(3, lane, max(ys) + 1.85, slave(0.5), 0.9)

    # bias device between dummies, its gate and drain on the ib line
    ptap(block, kit, -9.8, bias_y - 1.1, 19.6, 0.5)
    block.metal(1, -11.5, bias_y - 1.1, 11.5, bias_y - 0.24)
    block.vias((10.9, bias_y - 1.0, 11.5, bias_y - 0.34), 1, 3)
    block.vias((-11.5, bias_y - 1.0, -10.9, bias_y - 0.34), 1, 3)
    div2_unit(block, kit, 1, 1, 0.0, bias_y)
    for side in (-1, 1):
        div2_dummy(block, div2_unit(block, kit, 1, 1, 1.3 * side, bias_y))
    ib_y = bias_y + 1.4
    div2_stack(block, 0.0, ib_y, 1, 2, pad=(0.4, 0.29), levels=(1,))
    block.metal(2, -0.145, bias_y + 0.5, 0.145, ib_y)
    block.hwire(2, -10.5, 10.5, ib_y, 0.29)
    for side in (-1, 1):
        block.metal(2, 10.1 * side, rows[0][0] + 2.255, 10.5 * side, rows[-1][0] + 2.545)
    block.vias((10.1, ib_y - 0.2, 10.5, ib_y + 0.2), 2, 4)
    ports["ib"].append((4, block.metal(4, 10.1, ib_y - 0.25, 15.2, ib_y + 0.25)))

    # supplies
    top = offset + load_y + 5.5
    for side in (-1, 1):
        block.metal(3, 10.9 * side, -top, 11.5 * side, top)
        block.metal(3, 11.9 * side, -(offset + load_y + 4.8), 12.5 * side, offset + load_y + 4.8)
        for place in (master, slave):
            block.vias(div2_box(11.9 * side, place(load_y + 3.9), 12.5 * side, place(load_y + 4.7)), 2, 3)
            block.vias(div2_box(10.9 * side, place(load_y + 5.1), 11.5 * side, place(load_y + 5.5)), 2, 3)
        for y0, y1 in ((-4.0, -2.0), (2.0, 4.0)):
            block.vias(div2_box(10.9 * side, y0, 11.5 * side, y1), 3, 4)
            stub = block.metal(4, 10.9 * side, y0, 15.2 * side, y1)
            ports["vss"].append((4, div2_box(*stub)))
    for place in (master, slave):
        y0, y1 = sorted((place(load_y + 3.3), place(load_y + 5.3)))
        block.vias((11.9, y0, 12.5, y1), 3, 4)
        ports["vdd"].append((4, block.metal(4, 11.9, y0, 15.2, y1)))

    # cross-coupling on Metal5, the I pair on the left and the Q pair on the right, each pair 4.4 um apart
    links = ((-9.0, master(rails["o1"]), slave(rails["x2"])),
             (-13.4, master(rails["o2"]), slave(rails["x1"])),
             (9.0, slave(rails["o1"]), master(rails["x1"])),
             (13.4, slave(rails["o2"]), master(rails["x2"])))
    for x, y_out, y_in in links:
        block.vwire(5, x, min(y_out, y_in) - 0.3, max(y_out, y_in) + 0.3, 0.3)
        div2_stack(block, x, y_out, 2, 5, half=0.2)
        div2_stack(block, x, y_in, 2, 5, half=0.2)

    # outputs, all stubs equal
    for net, y in (("in", master(rails["o1"])), ("ip", master(rails["o2"])),
                   ("qn", slave(rails["o1"])), ("qp", slave(rails["o2"]))):
        block.vias((14.45, y - 0.2, 14.85, y + 0.2), 2, 4)
        ports[net].append((4, block.metal(4, 14.45, y - 0.25, 15.2, y + 0.25)))

    # tank pads; clkp drives the master's track and the slave's hold rail, clkn the other two
    for side, net, landings in ((-1, "clkp", (master(rails["track"]), slave(rails["hold"]))),
                                (1, "clkn", (master(rails["hold"]), slave(rails["track"])))):
        for y in landings:
            div2_stack(block, 3.48 * side, y, 2, 5, pad=(0.29, 0.52), levels=(3, 4))
            block.hwire(5, 3.0 * side, 3.68 * side, y, 0.4)
            block.vias(div2_box(2.37 * side, y - 1.05, 3.63 * side, y + 1.05), 5, 6)
        span = offset + rails["hold"] + 1.3
        ports[net].append((6, block.metal(6, *div2_box(4.2 * side, -span, 1.8 * side, span))))

    return block, ports


# varactor part

def draw_varactor(kit):
    block = Block("varactor")
    ports = {}
    left_edge, right_edge = -66.4, 66.4

    def mirror(side, x0, x1):
        """x0 < x1 given for the left half (side -1); side +1 gives their mirror about x = 0."""
        return (x0, x1) if side < 0 else (-x1, -x0)

    def span(side, x0, x1, y0, y1):
        a, b = mirror(side, x0, x1)
        return (a, y0, b, y1)

    def via(level, x, y):
        block.rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def end_box(end):
        return (end[0] - 0.02, end[1] - 0.1, end[2] + 0.02, end[3] + 0.1)

    # supply rails, whose ends are the supply ports
    vdd_rail = block.metal(4, left_edge, 1.0, right_edge, 3.5)
    vss_rail = block.metal(4, left_edge, 4.1, right_edge, 6.6)
    for net, rail in (("vdd", vdd_rail), ("vss", vss_rail)):
        ports[net] = [(4, (left_edge, rail[1], left_edge + 2.0, rail[3])),
                      (4, (right_edge - 2.0, rail[1], right_edge, rail[3]))]
    vbr_route = block.metal(4, left_edge, 7.1, 17.85, 7.7)
    ports["vbr"] = [(4, (left_edge, vbr_route[1], left_edge + 2.0, vbr_route[3]))]

    # XMG, two units of two fingers in their own well
    mos_y = 10.0
    well_tie = ntap(block, kit, 8.0, mos_y, 1.0, 10.0)
    first, last = [Mos(block, kit, "pmos", 20, 1, 2, x, mos_y) for x in (10.0, 13.8)]
    block.rect(NWELL, 7.5, mos_y - 1.0, 17.3, mos_y + 10.4)
    block.metal(1, well_tie[0], first.s[1], last.right, first.s[3])
    block.metal(1, well_tie[0], first.s[1], well_tie[2], mos_y)
    block.vias((10.8, first.s[1], 11.8, first.s[3]), 1, 3)
    block.metal(3, 11.05, vdd_rail[1], 11.55, first.s[3])
    block.vias((10.8, 1.5, 11.8, 3.0), 3, 4)

    vgb_link = block.metal(2, first.d[0], 14.5, last.d[2], 15.5)
    block.vias((10.0, vgb_link[1], 11.0, vgb_link[3]), 2, 3)
    block.metal(3, 2.5, vgb_link[1], 11.0, vgb_link[3])

    block.metal(1, first.g[0], first.g[1], 17.85, first.g[3])
    block.vias((17.35, first.g[1] - 0.17, 17.85, first.g[3] + 0.17), 1, 3)
    block.metal(3, 17.35, vbr_route[1], 17.85, first.g[3] + 0.17)
    block.vias((17.35, vbr_route[1], 17.85, vbr_route[3]), 3, 4)

    # XRD, vss end onto its own tie, vgb end across to the vgb trunk
    vss_end, vgb_end = resistor(block, kit, 21.0, 11.0, 1, 33.65)
    vgb_box = block.vias(end_box(vgb_end), 1, 4)
    block.metal(4, 2.5, vgb_box[1], vgb_box[2], vgb_box[3])
    block.vias((2.5, vgb_box[1], 3.5, vgb_box[3]), 3, 4)
    tie = ptap(block, kit, 24.5, 9.0, 1.0, 4.0)
    block.metal(1, vss_end[0], vss_end[1], tie[0], vss_end[3])
    block.vias((tie[0], tie[1], tie[2], tie[1] + 0.6), 1, 3)
    block.metal(3, tie[0] + 0.25, vss_rail[1], tie[2] - 0.25, tie[1] + 0.6)
    block.vias((tie[0], 4.5, tie[2], 6.0), 3, 4)

    # XRW, ten straight stripes in series joined on Metal1 at alternate ends. Every rppd here is straight
    # because the kit's KLayout LVS and Magic count a bend's length differently, while both merge
    # straight series stripes of one width into the schematic's single resistor.
    stripes = [resistor(block, kit, 28.0 + 0.68 * index, 13.0, 0.5, 38.5) for index in range(10)]
    for index in range(9):
        end = 1 - index % 2
        block.metal(1, stripes[index][end][0], stripes[index][end][1],
                    stripes[index + 1][end][2], stripes[index + 1][end][3])
    well_end, vdd_end = stripes[0][0], stripes[-1][0]
    well_link = block.vias(end_box(well_end), 1, 4)
    block.metal(4, -3.5, well_link[1], well_link[2], well_link[3])
    block.vias((-3.5, well_link[1], -2.5, well_link[3]), 3, 4)
    box = block.vias(end_box(vdd_end), 1, 3)
    block.metal(3, box[0], vdd_rail[1], box[2], box[3])
    block.vias((box[0], 1.5, box[2], 3.0), 3, 4)

    # XCW, bottom plate straight onto the vss rail
    well_top, well_bottom = mim(block, kit, -65.2, 7.4, 58, 58)
    block.metal(5, well_bottom[0], vss_rail[1], well_bottom[2], well_bottom[1])
    block.vias((-65.5, vss_rail[1], -6.9, vss_rail[3]), 4, 5)
    plate_top = well_bottom[3]

    # its top plate reaches the well trunk through a tab above the cap
    block.metal(6, -13.2, well_top[3] - 0.3, -10.8, plate_top + 2.4)
    island = (-13.2, plate_top + 0.6, -10.8, plate_top + 2.4)
    block.vias(island, 5, 6)
    block.vias(island, 4, 5)
    block.metal(4, -13.2, plate_top + 1.1, -2.5, plate_top + 1.9)
    block.vias((-3.5, plate_top + 1.1, -2.5, plate_top + 1.9), 3, 4)

    # XCB1 and XCB2, bottom plates joined to XCW's and to each other
    bias_low = plate_top + 4.0
    block.metal(5, -62.6, plate_top, -13.8, bias_low - 0.6)
    block.metal(5, -10.2, plate_top, -6.6, bias_low - 0.6)
    for side in (-1, 1):
        _, bias_bottom = mim(block, kit, mirror(side, -62.0, -7.2)[0], bias_low, 54.8, 54.8)
    bias_top = bias_bottom[3]
    # the trunks below run under the tank columns, so a Metal5 sheet at vss covers them
    block.metal(5, -6.6, bias_low - 0.6, 6.6, bias_top)

    # routes under the varactor row
    base = bias_top + 2.4
    vgb_route = block.metal(4, -24.1, base + 0.2, 24.1, base + 0.8)
    well_route = block.metal(4, -15.6, base + 1.1, 15.6, base + 1.7)
    vctrl_route = block.metal(4, left_edge, base + 2.0, 0.25, base + 2.6)
    ports["vctrl"] = [(4, (left_edge, vctrl_route[1], left_edge + 2.0, vctrl_route[3]))]

    for side in (-1, 1):
        x0, x1 = mirror(side, -23.2, -20.8)
        block.metal(6, x0, bias_top - 1.2, x1, base)
        island = (x0, bias_top + 0.6, x1, base)
        block.vias(island, 5, 6)
        block.vias(island, 4, 5)
        block.metal(4, x0, bias_top + 0.6, x1, vgb_route[3])

    # vgb and well trunks
    block.metal(3, 2.5, vgb_link[1], 3.5, vgb_route[3])
    block.vias((2.5, vgb_route[1], 3.5, vgb_route[3]), 3, 4)
    block.metal(3, -3.5, well_link[1], -2.5, well_route[3])
    block.vias((-3.5, well_route[1], -2.5, well_route[3]), 3, 4)

    # substrate strip under the row, tied to the bias caps' bottom plates
    strip = ptap(block, kit, -18.5, base + 3.0, 37.0, 0.8)
    for side in (-1, 1):
        x0, x1 = mirror(side, -18.5, -17.5)
        block.vias((x0, strip[1], x1, strip[3]), 1, 5)
        block.metal(5, x0, bias_top - 0.5, x1, strip[3])

    # XRG1 to XRG4, matched and mirrored, gate ends dropping to the gate tracks
    row = base + 5.4
    track_low, track_high = row + 6.76, row + 7.76
    for side in (-1, 1):
        for x_left, bias, track_y in ((-21.0, "vss", track_low), (-24.0, "vgb", track_high)):
            bias_end, gate_end = resistor(block, kit, mirror(side, x_left, x_left + 0.5)[0], base + 0.78, 0.5, 19)
            end_y = (gate_end[1] + gate_end[3]) / 2
            riser = mirror(side, x_left - 0.85, x_left - 0.35)
            centre = (gate_end[0] + gate_end[2]) / 2
            via(1, centre, end_y)
            block.metal(2, min(riser[0], centre - 0.15), end_y - 0.15,
                        max(riser[1], centre + 0.15), end_y + 0.15)
            block.metal(2, riser[0], track_y - 0.25, riser[1], end_y + 0.15)
            via(2, (riser[0] + riser[1]) / 2, track_y)
            if bias == "vgb":
                block.vias(end_box(bias_end), 1, 4)
                continue
            block.metal(1, *span(side, x_left + 0.02, -18.0, bias_end[1], bias_end[3]))
            block.metal(1, *span(side, -18.5, -18.0, bias_end[1], strip[1]))
    resistor_top = gate_end[3]

    # varactor row D 1 3 3 1 | 2 4 4 2 D: the tank_p halves mirror the tank_n halves, and each
    # gate bias group sits on the axis
    order = ["dummy", "gate_p0", "gate_p1", "gate_p1", "gate_p0",
             "gate_n0", "gate_n1", "gate_n1", "gate_n0", "dummy"]
    units = []
    for index, net in enumerate(order):
        centre = (index - 4.5) * 2.8
        units.append((centre, net, Mos(block, kit, "pmos", 11, 0.5, 2, centre - 1.03, row)))
    block.rect(NWELL, -16.2, row - 1.0, 16.2, row + 6.4)
    source = units[1][2].s
    vctrl_bar = block.metal(1, units[1][2].left, source[1], units[8][2].right, source[3])
    gate_y = units[0][2].g[1] + 0.13

    tracks = {}
    for side, (near, far) in ((-1, ("gate_p0", "gate_p1")), (1, ("gate_n0", "gate_n1"))):
        tracks[near] = block.metal(3, *span(side, -21.85, -1.15, track_low - 0.25, track_low + 0.25))
        tracks[far] = block.metal(3, *span(side, -33.5, -3.95, track_high - 0.25, track_high + 0.25))

    for centre, net, unit in units:
        via(1, centre, (source[1] + source[3]) / 2)
        via(1, centre, gate_y)
        if net == "dummy":
            block.metal(2, centre - 0.15, source[1], centre + 0.15, unit.g[3] + 0.05)
            continue
        block.metal(2, centre - 0.15, source[1], centre + 0.15, unit.d[1] + 0.05)
        track_y = track_low if net in ("gate_p0", "gate_n0") else track_high
        block.metal(2, centre - 0.15, gate_y - 0.145, centre + 0.15, track_y + 0.15)
        via(2, centre, track_y)

    # well ties at the row ends, the dummies tied to them
    for side in (-1, 1):
        x0, x1 = mirror(side, -15.6, -14.6)
        ntap(block, kit, x0, row, 1.0, 5.5)
        block.metal(1, x0, source[1], x1, row)
        block.metal(1, *span(side, -15.6, units[0][2].left, source[1], source[3]))
        block.vias((x0, row, x1, row + 1.0), 1, 3)
        block.metal(3, x0 + 0.25, well_route[1], x1 - 0.25, row + 1.0)
        block.vias((x0, well_route[1], x1, well_route[3]), 3, 4)

    block.vias((-0.25, vctrl_bar[1], 0.25, vctrl_bar[3]), 1, 3)
    block.metal(3, -0.25, vctrl_route[1], 0.25, vctrl_bar[3])
    block.vias((-0.25, vctrl_route[1], 0.25, vctrl_route[3]), 3, 4)

    # coupling caps, XCC1/XCC2 next to the axis and XCC3/XCC4 outside them, clear of the gate resistors
    cap_low = resistor_top + 1.0
    for side, (near, far) in ((-1, ("gate_p0", "gate_p1")), (1, ("gate_n0", "gate_n1"))):
        plates = {}
        for net, x_left, tab in ((near, -28.6, -18.1), (far, -52.6, -33.5)):
            plates[net] = mim(block, kit, mirror(side, x_left, x_left + 22)[0], cap_low, 22, 22)
            x0, x1 = mirror(side, tab, tab + 1.0)
            track = tracks[net]
            block.vias((x0, track[1], x1, track[3]), 3, 5)
            block.metal(5, x0, track[1], x1, plates[net][1][1] + 0.5)

        # both top plates and the column pad as one TopMetal1 sheet
        top = plates[near][0]
        block.metal(6, *span(side, -7.2, -1.8, top[1], top[3]))
        block.metal(6, *span(side, -31.2, -28.0, top[1], top[3]))
        ports["tank_p" if side < 0 else "tank_n"] = [(6, span(side, -4.2, -1.8, top[1], top[3]))]

    return block, ports


# the block

# tracks in the channels beside the parts, from the parts outwards: (net, width); the other nets leave
# the block on their own Metal4 stub, so that the divider's outputs and the bias lines stay short
LEFT_TRACKS = [("vss", 3.0), ("vdd", 3.0), ("vbr", 1.0)]
RIGHT_TRACKS = [("vss", 3.0), ("vdd", 3.0), ("vdd_div", 3.0)]
# the output buffers sit beside the divider, so its phases are pinned where they leave it
LOCAL = {"ip", "in", "qp", "qn"}
TANK_COLUMNS = {"tank_p": (-4.2, -1.8), "tank_n": (1.8, 4.2)}
PART_GAP = 3.0
CHANNEL_GAP = 2.0
TRACK_SPACE = 1.0


def assemble(parts):
    """The top cell: parts stacked down from the coil's edge, their stubs brought out on the sides.

    parts is a list of (block, ports, names), top first; names maps a part's own net names to the block's.
    """
    top = Block("lcvco")
    cursor = 0.0
    placed = []
    for block, ports, names in parts:
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        dy = snap(cursor - y1)
        top.place(block.cell, 0, dy)
        moved = {}
        for net, stubs in ports.items():
            net = names.get(net, net)
            moved.setdefault(net, []).extend(
                (level, (a, b + dy, c, d + dy)) for level, (a, b, c, d) in stubs)
        placed.append(((x0, y0 + dy, x1, y1 + dy), moved))
        cursor = y0 + dy - PART_GAP
    low = cursor + PART_GAP
    high = 0.0
    inner_edge = {"left": min(box[0] for box, _ in placed) - CHANNEL_GAP,
                  "right": max(box[2] for box, _ in placed) + CHANNEL_GAP}
    outer_edge = {"left": inner_edge["left"] - sum(width + TRACK_SPACE for _, width in LEFT_TRACKS),
                  "right": inner_edge["right"] + sum(width + TRACK_SPACE for _, width in RIGHT_TRACKS)}
    bottom = low - 9.0

    def side_stubs(side):
        found = []
        for box, ports in placed:
            for net, stubs in ports.items():
                for level, stub in stubs:
                    if level != 4:
                        continue
                    if (side == "left" and stub[0] <= box[0] + GRID) or (side == "right" and stub[2] >= box[2] - GRID):
                        found.append((net, stub))
        return found

    # supplies and shared bias on Metal3 tracks in the channels
    tracks = {}
    for side, listing in (("left", LEFT_TRACKS), ("right", RIGHT_TRACKS)):
        sign = -1 if side == "left" else 1
        position = inner_edge[side]
        stubs = side_stubs(side)
        for net, width in listing:
            x0, x1 = sorted((position, position + sign * width))
            position += sign * (width + TRACK_SPACE)
            mine = [stub for name, stub in stubs if name == net]
            if not mine:
                raise RuntimeError(f"no {side} stub of {net} on any part")
            for stub in mine:
                if side == "left":
                    top.metal(4, x0, stub[1], stub[0], stub[3])
                else:
                    top.metal(4, stub[2], stub[1], x1, stub[3])
                top.vias((x0, stub[1], x1, stub[3]), 3, 4)
            y_top = max(stub[3] for stub in mine)
            y_bottom = bottom if net in ("vss", "vdd") else min(stub[1] for stub in mine)
            top.metal(3, x0, y_bottom, x1, y_top)
            tracks.setdefault(net, []).append((x0, x1))
            if net == "vdd_div":
                top.port(3, net, (x0, y_bottom, x1, y_bottom + 1.0))
            elif net in ("vss", "vdd") and side == "left":
                top.port(3, net, (x0, bottom, x1, bottom + 1.0))

        # every other net leaves on its stub, carried over the channel to the block's edge
        for net, stub in stubs:
            if net in dict(listing):
                continue
            if side == "left":
                edge = stub[0] - 1.0 if net in LOCAL else outer_edge[side]
                top.metal(4, edge, stub[1], stub[0], stub[3])
                top.port(4, net, (edge, stub[1], edge + 1.0, stub[3]))
            else:
                edge = stub[2] + 1.0 if net in LOCAL else outer_edge[side]
                top.metal(4, stub[2], stub[1], edge, stub[3])
                top.port(4, net, (edge - 1.0, stub[1], edge, stub[3]))

    # the supplies' two channels joined under the parts
    for net, (y0, y1) in (("vss", (low - 3.0, low - 1.0)), ("vdd", (low - 6.0, low - 4.0))):
        (a0, a1), (b0, b1) = tracks[net]
        top.metal(4, a0, y0, b1, y1)
        for x0, x1 in tracks[net]:
            top.vias((x0, y0, x1, y1), 3, 4)

    # the tank's columns on TopMetal1, from the lowest pad to the coil's edge
    for net, (x0, x1) in TANK_COLUMNS.items():
        pads = [stub for _, ports in placed for level, stub in ports.get(net, []) if level == 6]
        if not pads:
            raise RuntimeError(f"no TopMetal1 pad of {net}")
        y0 = min(pad[1] for pad in pads)
        top.metal(6, x0, y0, x1, high + 3.0)
        top.port(6, net, (x0, high + 1.0, x1, high + 3.0))
    return top


def plot(cell, path):
    """A small picture of the layout: diffusion, poly, the metals and the MIM plates."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    layers = [(NWELL, "#d8d8d8"), (ACTIV, "#2e8b57"), (GATPOLY, "#cc3333"), (METAL[1], "#3366cc"),
              (METAL[2], "#cc66cc"), (METAL[3], "#e0a020"), (METAL[4], "#20a0a0"), (METAL[5], "#8060c0"),
              ((36, 0), "#404040"), (METAL[6], "#c08040")]
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    height = 6.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 0.4, height), dpi=110)
    for layer, colour in layers:
        polygons = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"lcvco, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw(kit):
    return assemble([
        (*draw_core(kit), {}),
        (*draw_bank(kit), {}),
        (*draw_div2(kit), {"vdd": "vdd_div", "clkp": "tank_p", "clkn": "tank_n", "ib": "ib_div"}),
        (*draw_varactor(kit), {}),
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/lcvco.gds")
    parser.add_argument("--png", default=None)
    parser.add_argument("--flat", default=None, help="also write a flattened copy, for the kit's KLayout LVS")
    args = parser.parse_args()
    out = Path(args.out)
    kit = Kit(out.parent / "pcells")
    library = gdstk.Library("mobiq", unit=1e-6, precision=1e-9)
    top = draw(kit)
    library.add(top.cell, *top.cell.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")
    if args.flat:
        # the kit's deck compares a hierarchical layout part by part against the schematic's subcircuits,
        # whose boundaries differ from the drawn parts', and stops with an internal error
        flat = top.cell.copy("lcvco")
        flat.flatten()
        copy = gdstk.Library("mobiq", unit=1e-6, precision=1e-9)
        copy.add(flat)
        copy.write_gds(args.flat)
        print(f"wrote {args.flat}")
    if args.png:
        plot(top.cell, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()

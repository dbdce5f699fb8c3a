"""Layout of lcvco, the drawn block: VCO core, varactors, switched bank, replica, common-mode sense and
the CML divide-by-2, drawn with gdstk on the kit's own device PCells (library SG13_dev).

Run from the project's root: python3 layout/lcvco.py [--out build/layout/lcvco.gds] [--png doc/layout_lcvco.png]

Units are um. Placement and every wire are written out below; the kit's PCells give the devices only.
Layers: Metal1 inside devices, Metal2 drain straps and short local links, Metal3 vertical and Metal4
horizontal runs, Metal5 and TopMetal1 for the tank, the supplies and the MIM plates.
"""

import argparse
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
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
METAL_MIN = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------- the kit's devices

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


# ---------------------------------------------------------------- drawing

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


# ---------------------------------------------------------------- transistors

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


def resistor(block, kit, x, y, w, l, bends=0):
    """An rppd from (x, y), its body along y; returns the Metal1 boxes of its two ends (low, high)."""
    params = dict(w=f"{w}u", l=f"{l}u")
    if bends:
        params["b"] = bends
    cell = kit.cell("rppd", **params)
    block.place(cell, x, y)
    ends = shapes(cell, METAL[1])
    if len(ends) != 2:
        raise RuntimeError(f"rppd w={w} l={l} b={bends}: {len(ends)} Metal1 ends")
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


# ---------------------------------------------------------------- the block

# tracks in the channels beside the parts, from the parts outwards: (net, width); the other nets leave
# the block on their own Metal4 stub, so that the divider's outputs and the bias lines stay short
LEFT_TRACKS = [("vss", 3.0), ("vdd", 3.0), ("vbr", 1.0)]
RIGHT_TRACKS = [("vss", 3.0), ("vdd", 3.0), ("vdd_div", 3.0)]
INNER = {"vbr"}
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
    args = parser.parse_args()
    out = Path(args.out)
    kit = Kit(out.parent / "pcells")
    library = gdstk.Library("mobiq", unit=1e-6, precision=1e-9)
    top = draw(kit)
    library.add(top.cell, *top.cell.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")
    if args.png:
        plot(top.cell, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()

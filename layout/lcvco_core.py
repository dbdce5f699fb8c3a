import math

from lcvco import ACTIV, METAL, NWELL, PSD, VIA, Block, Mos, mim, ntap, ptap, resistor_chain, shapes, snap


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
    ports["tank_p"] = [(6, net["tank_p"])]
    ports["tank_n"] = [(6, net["tank_n"])]
    return block, ports

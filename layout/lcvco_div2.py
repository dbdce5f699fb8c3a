from lcvco import Block, Mos, ptap, resistor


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

from lcvco import NWELL, VIA, Block, Mos, mim, ntap, ptap, resistor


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

from lcvco import Block, Mos, mim, ptap, resistor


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

"""Quadrature of the four output phases, from the oscillator through clockgen into the serializer's gates."""

import sys

import numpy as np

from bench import measure, ngspice, shared
from bench.outputs import PHASES, receiver

BAND = 3
CM_CODE = 15
VCTRL = 0.6
STEP = 4e-12
STOP = 40e-9
WINDOW = 10e-9

# one state of tspc16, its nodes named in the cell
TSPC_HIGH = ("n12", "n14", "n1a1", "n1a2", "n1a3", "n1a4", "n21", "n22", "n23", "n24", "n2a2", "q3",
             "m11", "m13", "m1a1", "m1a2", "m1a3", "m22", "m23", "m2a3", "m3a1", "r1", "r3")
TSPC_LOW = ("n11", "n13", "n2a1", "n2a3", "n2a4", "n3a1", "n3a2", "n3a3", "n3a4", "q1", "q2", "q4",
            "m12", "m21", "m2a1", "m2a2", "m3a2", "m3a3", "mid", "r2")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck(corner):
    vdd = corner.vdd
    lines = ["div2 quadrature", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             # the serializer's gates sit on their own supply, with its own decoupling
             f"vrx rxsource 0 {vdd}", "rrx rxsource vrx 1", "crx vrx 0 2p",
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             "xclk vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div",
             "+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 div_in vsense vtarget clockgen",
             "xdiv vdd 0 div_in fb_clk tspc16",
             f"vtune vtune 0 {VCTRL}", "rtune vtune vctrl 1k",
             "cw_fb fb_clk 0 6f",
             "xpfdn 0 fb_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u",
             "xpfdp vdd fb_clk vdd vdd sg13_lv_pmos w=1u l=0.13u",
             "ikick 0 xclk.xosc.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             # a balanced tank leaves the divider's latches, the buffers and tspc16's dynamic nodes at
             # mid-rail, where some mismatch samples found no operating point, so the latches start decided
             f".nodeset v(xclk.ip)={vdd - 0.15} v(xclk.in)={vdd - 0.6} v(xclk.qp)={vdd - 0.15} v(xclk.qn)={vdd - 0.6}",
             # tspc16's dynamic nodes float at DC, and mismatch sample 7 found no operating point
             # through any stepping, so the operating point holds them in one state of the divider;
             # they are released at the first time step
             ".ic " + " ".join(f"v(xdiv.{node})={vdd}" for node in TSPC_HIGH),
             ".ic " + " ".join(f"v(xdiv.{node})=0" for node in TSPC_LOW)]
    lines += [f"vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(bits(BAND, 3))]
    lines += [f"vc{index} c{index} 0 {vdd * bit}" for index, bit in enumerate(bits(CM_CODE, 5))]
    for phase in PHASES:
        lines += receiver(phase)
    lines += [".options method=trap", ".control",
              "save " + " ".join(f"v({phase})" for phase in PHASES),
              # a run that ends on a multiple of its step can land 5e-24 s short of the end, where ngspice's
              # last step fails (seed 6), so it runs half a step longer and is read up to STOP
              f"tran {STEP} {STOP + STEP / 2} 0 {STEP}",
              "wrdata div2.txt " + " ".join(f"v({phase})" for phase in PHASES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def quadrature(edges):
    """Spacing errors in degrees of four rising-edge trains, ck0 to ck90, ..., ck270 to the next ck0.

    Each cycle is timed against its own ck0 period, so a drifting frequency does no harm.
    """
    if len(edges) != 4:
        raise ValueError(f"four edge trains needed, got {len(edges)}")
    trains = [np.asarray(measure._vector(train, f"phase {index}", minimum=2)) for index, train in enumerate(edges)]
    first = trains[0]
    positions = [[] for _ in range(4)]
    for start, stop in zip(first[:-1], first[1:]):
        period = stop - start
        inside = [train[(train >= start) & (train < stop)] for train in trains[1:]]
        if any(found.size != 1 for found in inside):
            continue
        for index, found in enumerate(inside, start=1):
            positions[index].append((found[0] - start) / period * 360)
    if len(positions[1]) < 3:
        raise ValueError(f"{len(positions[1])} whole cycles with one edge of every phase, need at least 3")
    mean = [0.0] + [float(np.mean(values)) for values in positions[1:]] + [360.0]
    return [mean[index + 1] - mean[index] - 90 for index in range(4)]


def late_edges(t, waves, threshold):
    """Rising edges of each phase in the last WINDOW before STOP; a run that ends early fails."""
    t = np.asarray(measure._vector(t, "time", minimum=2))
    if t[-1] < STOP:
        raise ValueError(f"the run ended at {t[-1]:g} s, before {STOP:g} s")
    late = (t > STOP - WINDOW) & (t <= STOP)
    return [measure.crossings(t[late], np.asarray(wave)[late], threshold, 1) for wave in waves]


def spacings(corner, text):
    ngspice.run(text, corner.folder, "div2")
    t, phases = measure.wrdata(corner.folder / "div2.txt", len(PHASES))
    return quadrature(late_edges(t, phases, corner.vdd / 2))


def main():
    corner = ngspice.corner_from_environment("div2")
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    # mobiq's and lcvco's configurations run this deck on the same cells at the same seeds
    text = deck(corner)
    spacing = shared.once(corner, "div2", lambda: spacings(corner, text), deck=text)
    for name, error in zip(("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0"), spacing):
        print(f"{name}_deg = {error:.3f}")
    print(f"quad_error_deg = {max(abs(error) for error in spacing):.3f}")


if __name__ == "__main__":
    sys.exit(main())

"""Quadrature of the four output phases, from the oscillator through clockgen into the serializer's gates."""

import sys
import time

import numpy as np

from bench import measure, ngspice
from bench.oscillator import FEEDBACK_LOADS
from bench.outputs import PHASES, receiver

BAND = 3
CM_CODE = 15
VCTRL = 0.6
STEP = 4e-12
# the tank's common mode drops once the oscillator runs and settles with a time constant near 12 ns,
# and every node of the output path follows it, so the run goes past five of them. The varactors' vgb
# returns with 79 ns but moved the spacings by 0.003 deg from 100 to 150 ns (seed 10)
STOP = 70e-9
WINDOW = 10e-9
# the spacings of the last window may differ from those of the window before it by this share of the
# figure, and by SETTLED_FLOOR_DEG at least
SETTLED_SHARE = 0.05
SETTLED_FLOOR_DEG = 0.01
SPACINGS = ("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0")

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck(corner):
    vdd = corner.vdd
    lines = ["div2 quadrature", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             # the serializer's gates sit on their own supply, with its own decoupling
             f"vrx rxsource 0 {vdd}", "rrx rxsource vrx 1", "crx vrx 0 2p",
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             "xclk vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div",
             "+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 div_in vsense vtarget settle precharge ib_pc clockgen",
             # the feedback buffer drives tspc16's input gates, as in the other decks that read only
             # the output phases; the divider behind them reaches the phases through nothing else
             *FEEDBACK_LOADS["gates"],
             f"vtune vtune 0 {VCTRL}", "rtune vtune vctrl 1k",
             "ikick 0 xclk.xosc.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             # a balanced tank leaves the divider's latches and the buffers at mid-rail, where some
             # mismatch samples found no operating point, so the latches start decided
             f".nodeset v(xclk.ip)={vdd - 0.15} v(xclk.in)={vdd - 0.6} v(xclk.qp)={vdd - 0.15} v(xclk.qn)={vdd - 0.6}"]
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


def window_edges(t, waves, threshold, start, stop):
    """Rising edges of each phase with start < t <= stop; a run that ends before stop fails."""
    t = np.asarray(measure._vector(t, "time", minimum=2))
    if t[-1] < stop:
        raise ValueError(f"the run ended at {t[-1]:g} s, before {stop:g} s")
    inside = (t > start) & (t <= stop)
    waves = [measure._vector(wave, f"phase {index}", length=t.size) for index, wave in enumerate(waves)]
    return [measure.crossings(t[inside], wave[inside], threshold, 1) for wave in waves]


def late_edges(t, waves, threshold):
    """Rising edges of each phase in the last WINDOW before STOP."""
    return window_edges(t, waves, threshold, STOP - WINDOW, STOP)


def early_edges(t, waves, threshold):
    """Rising edges of each phase in the WINDOW before the last one."""
    return window_edges(t, waves, threshold, STOP - 2 * WINDOW, STOP - WINDOW)


def settling(early, late):
    """Largest change in degrees of any of the four spacings from the earlier window to the later one."""
    early = measure._vector(early, "earlier spacings", length=4)
    late = measure._vector(late, "later spacings", length=4)
    return float(np.max(np.abs(late - early)))


def unsettled(figure, change):
    """Why a reading is not settled, or None when change is small against figure."""
    figure, change = measure._number(figure, "figure"), measure._number(change, "change")
    if figure < 0 or change < 0:
        raise ValueError(f"figure {figure:g} and change {change:g} must not be negative")
    allowed = max(SETTLED_SHARE * figure, SETTLED_FLOOR_DEG)
    if change > allowed:
        return (f"quadrature not settled: the spacings moved by up to {change:.3f} deg over the last "
                f"{WINDOW * 1e9:g} ns, against {allowed:.3f} deg allowed")
    return None


def spacings(corner, text):
    """Spacing errors of the window before the last one and of the last one."""
    ngspice.run(text, corner.folder, "div2")
    t, phases = measure.wrdata(corner.folder / "div2.txt", len(PHASES))
    threshold = corner.vdd / 2
    return quadrature(early_edges(t, phases, threshold)), quadrature(late_edges(t, phases, threshold))


def main():
    started = time.monotonic()
    corner = ngspice.corner_from_environment("div2")
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    early, late = spacings(corner, deck(corner))
    for name, error in zip(SPACINGS, late):
        print(f"{name}_deg = {error:.3f}")
    figure = max(abs(error) for error in late)
    change = settling(early, late)
    print(f"quad_error_deg = {figure:.3f}")
    print(f"quad_settling_deg = {change:.3f}")
    ngspice.print_usage(started)
    return unsettled(figure, change)


if __name__ == "__main__":
    sys.exit(main())

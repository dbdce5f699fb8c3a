"""Retiming window of tspc16 over temperature, its feedback edge, and the first stage at 3.1 GHz."""

import os
import sys
import time

import numpy as np

from bench import measure, ngspice
from bench.paths import retime_slack

TEMPERATURES = (-40, -4, 32.5, 69, 105)
FREQUENCY = 2.55e9
FAST = 3.1e9
EDGE = 35e-12
PERIODS = 64
RAMP = 0.5e-9

# flip-flop, its clock, its data, first and second latch nodes
FLOPS = (("r1", "in", "r2", "m11", "m21"), ("r2", "q1", "r3", "m12", "m22"), ("r3", "q2", "q4", "m13", "m23"))
NODES = ["in", "fb"] + sorted({node for flop in FLOPS for node in flop} - {"in"})


def probe(node):
    return f"v({node})" if node in ("in", "fb") else f"v(xtspc.{node})"


def deck(corner, runs):
    """tspc16 behind an inverter like the buffer's output stage, loaded by the pfd input."""
    vdd = corner.vdd
    lines = ["tspc16 retiming over temperature", corner.includes(),
             # a ramped supply, since tspc16's dynamic nodes leave its operating point undefined
             f"vsupply vdd 0 pwl(0 0 {RAMP} {vdd})",
             f"vsrc src 0 pulse(0 {vdd} {RAMP} {EDGE} {EDGE} 1n 2n)",
             "xdrvn in src 0 0 sg13_lv_nmos w=6u l=0.13u ng=3",
             "xdrvp in src vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5",
             "cw_in in 0 3f",
             "xtspc vdd 0 in fb tspc16",
             "cw_fb fb 0 6f",
             "xpfdn 0 fb 0 0 sg13_lv_nmos w=0.5u l=0.13u",
             "xpfdp vdd fb vdd vdd sg13_lv_pmos w=1u l=0.13u",
             ".options method=trap",
             ".control"]
    for index, (temperature, frequency) in enumerate(runs):
        period = 1 / frequency
        lines += [f"option temp={temperature}",
                  f"alter @vsrc[pulse] = [ 0 {vdd} {RAMP} {EDGE} {EDGE} {period / 2 - EDGE} {period} ]",
                  f"tran {period / 50} {PERIODS * period} 0 {period / 50}",
                  f"wrdata run{index}.txt " + " ".join(probe(node) for node in NODES),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def waveforms(path):
    t, columns = measure.wrdata(path, len(NODES))
    return t, dict(zip(NODES, columns))


def rise_time(t, v, vdd, start):
    """Mean 20 to 80 % rise time of v after start."""
    low = measure.crossings(t, v, 0.2 * vdd, 1)
    high = measure.crossings(t, v, 0.8 * vdd, 1)
    times = [high[high > edge][0] - edge for edge in low[low > start] if np.any(high > edge)]
    if not times:
        raise ValueError("no complete rising edge")
    return float(np.mean(times))


def main():
    started = time.monotonic()
    corner = ngspice.corner_from_environment("tspc16")
    vdd = corner.vdd
    nominal = float(os.environ.get("SIGNOFF_TEMP") or ngspice.CORNERS[corner.name]["temp"])
    runs = [(temperature, FREQUENCY) for temperature in TEMPERATURES] + [(nominal, FAST)]
    ngspice.run(deck(corner, runs), corner.folder, "tspc16")

    worst = None
    for index, (temperature, frequency) in enumerate(runs):
        t, wave = waveforms(corner.folder / f"run{index}.txt")
        start = t[-1] / 4
        keep = t > start
        clock = measure.crossings(t, wave["in"], vdd / 2, 1)
        clock = clock[clock > start]
        fb = measure.crossings(t, wave["fb"], vdd / 2, 1)
        fb = fb[fb > start]
        if fb.size < 2:
            raise SystemExit(f"tspc16 gives {fb.size} feedback edges in run {index}")
        ratio = np.mean(np.diff(fb)) / np.mean(np.diff(clock))
        if frequency == FAST:
            first = measure.crossings(t, wave["q1"], vdd / 2, 1)
            first = first[first > start]
            print(f"first_stage_ratio_3g1 = {np.mean(np.diff(first)) * frequency:.4f}")
            continue
        tag = f"{temperature:g}".replace("-", "m").replace(".", "p")
        print(f"ratio_{tag} = {ratio:.4f}")
        for name, clock_node, data, first, second in FLOPS:
            setup, hold = retime_slack(t[keep], wave[clock_node][keep], wave[data][keep], wave[first][keep],
                                       wave[second][keep], vdd / 2)
            print(f"{name}_setup_ps_{tag} = {setup * 1e12:.2f}")
            print(f"{name}_hold_ps_{tag} = {hold * 1e12:.2f}")
            worst = min(setup, hold) if worst is None else min(worst, setup, hold)
        print(f"fb_rise_ps_{tag} = {rise_time(t, wave['fb'], vdd, start) * 1e12:.2f}")
    print(f"retime_slack_ps = {worst * 1e12:.2f}")
    ngspice.print_usage(started)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Corner runs of the divider chain dev decks: div2, cml2cmos and tspc16."""

import argparse
import random
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import measure, ngspice  # noqa: E402

FOLDER = ROOT / "build" / "dev" / "div"
CELLS = ROOT / "analog"
AMPLITUDE = {"tt": 0.3, "ss": 0.2, "ff": 0.3}
RANGE = (3.6e9, 4.0e9, 4.4e9, 5.0e9, 5.6e9, 6.2e9, 6.8e9)


def run(deck, corner, params, extra="", vdd=None):
    text = (ROOT / "sizing" / f"{deck}.spice").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"{deck} has no parameter {name}")
    header = ngspice.header_file(FOLDER, corner, vdd=vdd)
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include ../../../analog/", f".include {CELLS}/")
    text = text.replace(".options method=trap", extra + "\n.options method=trap")
    ngspice.run(text, FOLDER, deck)
    data = np.loadtxt(FOLDER / f"{deck}.txt")
    return data[:, 0], data[:, 1::2].T


def rising(t, v, level, start):
    edges = measure.crossings(t, v, level, 1)
    return edges[edges > start]


def falling(t, v, level, start):
    edges = measure.crossings(t, v, level, -1)
    return edges[edges > start]


def lag(edges, reference, period):
    # mean delay from each reference edge to the next edge, in units of period
    delays = [edge - reference[reference < edge].max() for edge in edges if np.any(reference < edge)]
    if not delays:
        raise ValueError("no edge follows a reference edge")
    return float(np.mean(delays)) / period


def duty(t, v, level, start):
    up, down = rising(t, v, level, start), falling(t, v, level, start)
    down = down[down > up[0]]
    count = min(up.size - 1, down.size)
    if count < 2:
        raise ValueError("too few edges for a duty cycle")
    return float(np.mean(down[:count] - up[:count]) / np.mean(np.diff(up)))


def divides(t, diff, fclk, start):
    edges = rising(t, diff, 0.0, start)
    expected = (t[-1] - start) * fclk / 2
    return abs(edges.size - expected) <= 1.0


def div2_point(corner, fclk, amplitude, periods=60, full=True):
    t, (clkp, clkn, isp, isn, ip, inn, qp, qn, ck0, ck90, ck180, ck270, fb, idiv, ibuf, itspc,
        div_in) = run("div2_dev", corner, dict(fclk=fclk, amp=amplitude, periods=periods))
    vdd = ngspice.CORNERS[corner]["vdd"]
    start = t[-1] / 2
    keep = t > start
    result = {"divides": float(divides(t, ip - inn, fclk, start))}
    if not (result["divides"] and full):
        return result
    tout = 2 / fclk

    # clock pair admittance at fclk, from the fundamental of the source currents
    grid = np.linspace(start, t[-1], 4096, endpoint=False)
    cycles = np.exp(-2j * np.pi * fclk * grid)
    vdiff = np.mean(np.interp(grid, t, clkp - clkn) * cycles)
    idiff = -np.mean(np.interp(grid, t, isp - isn) * cycles) / 2
    admittance = idiff / vdiff

    zero = rising(t, ip - inn, 0.0, start)
    result.update(
        swing=float(np.ptp(ip[keep])),
        common=float(np.mean(ip[keep])),
        clock_pp=float(np.ptp(clkp[keep])),
        i_div=float(-np.mean(idiv[keep]) + 10e-6),
        i_buf=float(-np.mean(ibuf[keep]) / 6 + 10e-6),
        i_tspc=float(-np.mean(itspc[keep])),
        iq_div=360 * lag(rising(t, qp - qn, 0.0, start), zero, tout),
        ck90=360 * lag(rising(t, ck90, vdd / 2, start), rising(t, ck0, vdd / 2, start), tout),
        ck180=360 * lag(rising(t, ck180, vdd / 2, start), rising(t, ck0, vdd / 2, start), tout),
        ck270=360 * lag(rising(t, ck270, vdd / 2, start), rising(t, ck0, vdd / 2, start), tout),
        delay=lag(rising(t, ck0, vdd / 2, start), zero, 1.0),
        duty=np.mean([duty(t, v, vdd / 2, start) for v in (ck0, ck90, ck180, ck270)]),
        cin_diff=admittance.imag / (2 * np.pi * fclk),
        gin_diff=admittance.real,
    )
    return result


def cml2cmos_point(corner, fin=2.5e9, vdd=None):
    t, (inp, inn, out, ibuf) = run("cml2cmos_dev", corner, dict(fin=fin), vdd=vdd)
    level = (vdd or ngspice.CORNERS[corner]["vdd"]) / 2
    start = t[-1] / 2
    return dict(delay=lag(rising(t, out, level, start), rising(t, inp - inn, 0.0, start), 1.0),
                duty=duty(t, out, level, start),
                current=float(-np.mean(ibuf[t > start]) + 10e-6))


def tspc16_point(corner, fin, extra="", periods=200):
    t, (div_in, q1, q2, q3, q4, fb, itspc, ibuf) = run("tspc16_dev", corner, dict(fin=fin, periods=periods),
                                                       extra=extra)
    vdd = ngspice.CORNERS[corner]["vdd"]
    start = t[-1] / 3
    ratios = []
    for node in (q1, fb):
        edges = rising(t, node, vdd / 2, start)
        ratios.append(fin * np.mean(np.diff(edges)) if edges.size > 2 else 0.0)
    return dict(ratio_first=ratios[0], ratio=ratios[1], current=float(-np.mean(itspc[t > start])),
                duty_fb=duty(t, fb, vdd / 2, start) if ratios[1] else 0.0)


def tspc16_delay(corner, vdd, fin=2.5e9):
    params = dict(fin=fin, periods=120)
    t, (div_in, q1, q2, q3, q4, fb, itspc, ibuf) = run("tspc16_dev", corner, params, vdd=vdd)
    start = t[-1] / 3
    level = vdd / 2

    # stage by stage, so that no delay wraps around a clock period
    total = lag(rising(t, q1, level, start), rising(t, div_in, level, start), 1.0)
    for clock, output in ((q1, q2), (q2, q3)):
        total += lag(rising(t, output, level, start), rising(t, clock, level, start), 1.0)
    total += lag(falling(t, q4, level, start), rising(t, q3, level, start), 1.0)
    return total + lag(rising(t, fb, level, start), falling(t, q4, level, start), 1.0)


def power_up(corner, trials, seed=1):
    generator = random.Random(seed)
    vdd = ngspice.CORNERS[corner]["vdd"]
    nodes = [f"xtspc.{name}{stage}" for stage in range(1, 5) for name in ("n1", "n2", "q", "n1a", "n2a", "n3a")]
    failures = 0
    for _ in range(trials):
        levels = " ".join(f"v({node})={generator.choice((0.0, vdd / 2, vdd))}" for node in nodes)
        point = tspc16_point(corner, 2.5e9, extra=f".ic {levels}", periods=120)
        failures += abs(point["ratio"] - 16) > 0.05
    return failures


def main():
    global CELLS, FOLDER
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt ss ff")
    parser.add_argument("--skip-range", action="store_true")
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder of the cell files")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder")
    arguments = parser.parse_args()
    CELLS, FOLDER = arguments.cells.resolve(), arguments.folder.resolve()
    FOLDER.mkdir(parents=True, exist_ok=True)

    for corner in arguments.corners.split():
        amplitude = AMPLITUDE[corner]
        point = div2_point(corner, 5e9, amplitude)
        print(f"# {corner}, div2 at 5 GHz, {2 * amplitude:.1f} V pp a side, 50 ohm source")
        for name, value in point.items():
            scale = {"i_div": 1e3, "i_buf": 1e3, "i_tspc": 1e3, "delay": 1e12, "cin_diff": 1e15,
                     "gin_diff": 1e6, "duty": 100}.get(name, 1)
            print(f"{corner}_{name} = {value * scale:.4g}")

        if not arguments.skip_range:
            for scale in (1.0, 0.75):
                passing = [f for f in RANGE if div2_point(corner, f, amplitude * scale, periods=40, full=False)["divides"]]
                low, high = (min(passing), max(passing)) if passing else (0.0, 0.0)
                print(f"{corner}_range_low_{int(scale * 100)} = {low / 1e9:.2f}")
                print(f"{corner}_range_high_{int(scale * 100)} = {high / 1e9:.2f}")

        buffer = cml2cmos_point(corner)
        vdd = ngspice.CORNERS[corner]["vdd"]
        pushing = (cml2cmos_point(corner, vdd=vdd + 0.02)["delay"]
                   - cml2cmos_point(corner, vdd=vdd - 0.02)["delay"]) / 0.04
        print(f"{corner}_c2c_delay_ps = {buffer['delay'] * 1e12:.4g}")
        print(f"{corner}_c2c_duty_pct = {buffer['duty'] * 100:.4g}")
        print(f"{corner}_c2c_current_ma = {buffer['current'] * 1e3:.4g}")
        print(f"{corner}_c2c_pushing_ps_per_v = {pushing * 1e12:.4g}")

        for fin in (2.5e9, 3.1e9):
            point = tspc16_point(corner, fin)
            tag = f"{corner}_tspc_{fin / 1e9:.1f}".replace(".", "p")
            print(f"{tag}_ratio = {point['ratio']:.4g}")
            print(f"{tag}_current_ma = {point['current'] * 1e3:.4g}")
            print(f"{tag}_duty_pct = {point['duty_fb'] * 100:.4g}")
        tspc_pushing = (tspc16_delay(corner, vdd + 0.02) - tspc16_delay(corner, vdd - 0.02)) / 0.04
        print(f"{corner}_tspc_delay_ps = {tspc16_delay(corner, vdd) * 1e12:.4g}")
        print(f"{corner}_tspc_pushing_ps_per_v = {tspc_pushing * 1e12:.4g}")
        print(f"{corner}_tspc_powerup_failures = {power_up(corner, 8)}")


if __name__ == "__main__":
    main()

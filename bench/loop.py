"""Closed loop on transistors from a reference phase step.

The corner's band, common-mode code, pump code and lock voltage are found first
by short oscillator runs; the whole deck then starts from that vctrl with the
reference advanced by the step, and settles.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from bench import measure, ngspice

FREF = 156.25e6
DIVIDE = 32
STEP = 350e-12
SETTLE = 1e-6
MAX_STEP = 4e-12
CALIBRATE_STEP = 4e-12
PRERUNS = 3
LOCK_TOLERANCE = 2e6

# frequency settles within 2 ns of start-up, the sensed common mode within about 15 ns
FREQUENCY_TIME = 10e-9
COMMON_MODE_TIME = 20e-9

# tt trim code from the 32-code sweep of the sensed tank common mode
TT_CM_CODE = 15
# the loop-gain trim keeps the pump code whose (code + 10) x frequency difference between the
# preset's lo and hi levels is nearest this product, which is code 5 with the 118.7 MHz seen at tt
GAIN_TARGET = 15 * 118.7e6


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(prefix, value, width, vdd):
    return "\n".join(f"v{prefix}{index} {prefix}{index} 0 {vdd * bit}" for index, bit in enumerate(bits(value, width)))


def oscillator_deck(corner, runs, name):
    """One deck, one transient per run: band, cm code, vctrl source or preset select."""
    vdd = corner.vdd
    lines = [f"oscillator calibration {name}", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             "xclk vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div",
             "+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 fb_clk vsense vtarget clockgen",
             "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
             "cload0 ck0 0 50f", "cload1 ck90 0 50f", "cload2 ck180 0 50f", "cload3 ck270 0 50f",
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0",
             "vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vc3 c3 0 0", "vc4 c4 0 0",
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
             # vctrl is reached through the loop filter, whose impedance at the second harmonic
             # sets how far the varactors' ripple on vctrl moves the frequency
             "rtune vtune vcp 1", "vtune vtune 0 0.6", "xlf vcp vctrl 0 lf",
             ".options method=trap",
             ".control"]
    for index, run in enumerate(runs):
        for bit, level in enumerate(bits(run["band"], 3)):
            lines.append(f"alter vb{bit} dc={vdd * level}")
        for bit, level in enumerate(bits(run["cm"], 5)):
            lines.append(f"alter vc{bit} dc={vdd * level}")
        select = run.get("select")
        for source, which in (("vlo", "lo"), ("vmid", "mid"), ("vhi", "hi")):
            lines.append(f"alter {source} dc={vdd if select == which else 0}")
        # a preset run leaves vctrl to the preset cell, with the filter floating
        lines.append(f"alter rtune resistance={1e12 if select else 1}")
        lines.append(f"alter vtune dc={run.get('vctrl', 0.6)}")
        lines += [f"tran {CALIBRATE_STEP} {run_time(run)} 0 {CALIBRATE_STEP}",
                  f"wrdata {name}_{index}.txt v(xclk.tank_p) v(xclk.tank_n) v(vsense) v(vtarget) v(vctrl)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_time(run):
    return COMMON_MODE_TIME if run.get("common_mode") else FREQUENCY_TIME


def waveforms(path):
    """Time and the vectors of a wrdata file, which repeats the time before every vector.

    ngspice writes a breakpoint's time twice; the later point of such a pair is kept.
    """
    table = measure.read_table(path)
    keep = np.append(np.diff(table[:, 0]) != 0, True)
    table = table[keep]
    return table[:, 0], table[:, 1::2].T


def oscillator_runs(corner, runs, name):
    ngspice.run(oscillator_deck(corner, runs, name), corner.folder, name)
    results = []
    for index, run in enumerate(runs):
        t, (tank_p, tank_n, vsense, vtarget, vctrl) = waveforms(corner.folder / f"{name}_{index}.txt")
        stop = run_time(run)
        late = t > 4e-9
        frequency = measure.frequency(t[late], (tank_p - tank_n)[late], 0.0)
        cm_error = measure.mean(t, vsense - vtarget, 0.6 * stop, stop)
        vctrl = measure.mean(t, vctrl, 0.6 * stop, stop)
        results.append(dict(run, frequency=frequency, cm_error=cm_error, vctrl_seen=vctrl))
    return results


def calibrate(corner):
    """Codes and lock voltage for 32 x fref, as the start-up sequence leaves them."""
    target = DIVIDE * FREF
    mid = 0.526 * corner.vdd

    if corner.name == "tt":
        cm = TT_CM_CODE
    else:
        pair = oscillator_runs(corner, [dict(band=3, cm=8, vctrl=mid, common_mode=True),
                                         dict(band=3, cm=24, vctrl=mid, common_mode=True)], "cm")
        slope = (pair[1]["cm_error"] - pair[0]["cm_error"]) / 16
        if slope <= 0:
            raise SystemExit(f"sensed common mode does not rise with the code at {corner.name}")
        cm = int(np.clip(round(8 - pair[0]["cm_error"] / slope), 0, 31))

    bands = oscillator_runs(corner, [dict(band=band, cm=cm, vctrl=mid) for band in range(8)], "band")
    band = min(bands, key=lambda run: abs(run["frequency"] - target))["band"]

    ends = oscillator_runs(corner, [dict(band=band, cm=cm, select="lo"), dict(band=band, cm=cm, select="hi")], "gain")
    low, high = ends
    slope = (high["frequency"] - low["frequency"]) / (high["vctrl_seen"] - low["vctrl_seen"])
    if slope >= 0:
        raise SystemExit(f"tuning slope is not negative at {corner.name}: {slope:g} Hz/V")
    vlock = low["vctrl_seen"] + (target - low["frequency"]) / slope
    spread = low["frequency"] - high["frequency"]
    icp = min(range(16), key=lambda code: abs((code + 10) * spread - GAIN_TARGET))
    return dict(band=band, cm=cm, icp=icp, vlock=float(np.clip(vlock, 0.25, 0.95)), kvco=slope, spread=spread)


def loop_deck(corner, codes, ref_delay, enable, stop, name):
    vdd = corner.vdd
    period = 1 / FREF
    vlock = codes["vlock"]
    lines = [f"closed loop {name}", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             f"vref refsrc 0 pulse(0 {vdd} {ref_delay} 20p 20p {period / 2 - 20e-12} {period})",
             "rref refsrc ref 100",
             f"ven cp_en 0 pulse(0 {vdd} {enable} 20p 20p 1 2)",
             levels("b", codes["band"], 3, vdd),
             levels("icp", codes["icp"], 4, vdd),
             levels("c", codes["cm"], 5, vdd),
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
             "xpll vdd 0 ref pd cp_en b0 b1 b2 icp0 icp1 icp2 icp3 c0 c1 c2 c3 c4 sel_lo sel_mid sel_hi",
             "+ ck0 ck90 ck180 ck270 fb_clk cm_hi vctrl pll",
             "cload0 ck0 0 50f", "cload1 ck90 0 50f", "cload2 ck180 0 50f", "cload3 ck270 0 50f",
             "ikick 0 xpll.xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             f".ic v(vctrl)={vlock} v(xpll.vcp)={vlock} v(xpll.xlf.n1)={vlock}",
             "* the pfd's reset loop has a metastable operating point",
             f".nodeset v(xpll.xpfd.upn)={vdd} v(xpll.xpfd.dnn)={vdd}",
             ".options method=trap",
             ".control",
             "save v(ref) v(fb_clk) i(vsupply) v(vctrl)",
             f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
             f"wrdata {name}.txt v(ref) v(fb_clk) i(vsupply) v(vctrl)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ngspice.ROOT / "build" / "loop" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.CORNERS[args.corner]["vdd"])
    corner = ngspice.Corner(args.corner, vdd, folder)

    codes = calibrate(corner)
    for key, value in codes.items():
        print(f"{key} = {value:.6g}")

    # pre-runs with the pump off correct the lock voltage on the whole deck, whose oscillator runs
    # faster than in the calibration deck at the same vctrl, then find the feedback edges, so that
    # the reference can lead them by the step
    period = 1 / FREF
    start = 30e-9
    for attempt in range(PRERUNS):
        name = f"prerun{attempt}"
        ngspice.run(loop_deck(corner, codes, period / 2, 10.0, start + 3 * period, name), folder, name)
        t, (ref, fb, supply, vctrl) = waveforms(folder / f"{name}.txt")
        fb_edges = measure.crossings(t, fb, vdd / 2)
        fb_edges = fb_edges[fb_edges > start]
        if len(fb_edges) < 3:
            raise SystemExit("the divider gives fewer than three edges after start-up in the pre-run")
        error = DIVIDE / np.mean(np.diff(fb_edges)) - DIVIDE * FREF
        print(f"prerun{attempt}_vlock = {codes['vlock']:.5f}")
        print(f"prerun{attempt}_error_mhz = {error / 1e6:.3f}")
        if abs(error) < LOCK_TOLERANCE or attempt == PRERUNS - 1:
            break
        codes["vlock"] = float(np.clip(codes["vlock"] - error / codes["kvco"], 0.25, 0.95))
    first = fb_edges[0] - STEP
    ref_delay = first - np.floor((first - 1e-9) / period) * period
    enable = first - period / 2
    stop = first + SETTLE

    ngspice.run(loop_deck(corner, codes, ref_delay, enable, stop, "loop"), folder, "loop")
    settled(folder, enable, vdd)
    print(f"wall_s = {time.monotonic() - started:.0f}")


def settled(folder, enable, vdd):
    """Step, final phase error and locked power of a loop run, from its wrdata file."""
    t, (ref, fb, supply, vctrl) = waveforms(folder / "loop.txt")
    ref_edges = measure.crossings(t, ref, vdd / 2)
    fb_edges = measure.crossings(t, fb, vdd / 2)
    errors = measure.phase_errors(ref_edges[ref_edges > enable], fb_edges[fb_edges > enable])
    np.savetxt(folder / "phase_error.txt", errors, header="t_ref error")
    # the run's last time point, not the asked stop time, which ngspice may round below
    end = t[-1]
    print(f"step_ps = {errors[0, 1] * 1e12:.3f}")
    print(f"phase_error_ps = {measure.largest_error(errors, 16) * 1e12:.3f}")
    print(f"power_mw = {-vdd * measure.mean(t, supply, end - 16 / FREF, end) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())

"""Closed loop from a reference phase step, as the split run.

The corner's codes and lock voltage come from one oscillator run that is stopped,
read and re-coded from Python each time the frequency has settled. The whole deck
then starts at that vctrl with the pump off, and once its oscillator has settled the
reference is moved to lead the feedback by the step and the pump is enabled. The whole
deck runs for the first ten reference cycles after enabling; the settling run repeats
the step with the oscillator and dividers behavioural, fitted to this corner's
calibration, pre-run and feedback edges, and runs on until the loop has settled.
"""

import argparse
import contextlib
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import measure, ngspice, oscillator, pump
from bench.calibration import DIVIDE, FREF, LONGEST, MAX_STEP, TARGET, Session, calibrate, levels, reading, settle
from model.loop import Filter, Loop
from model.netlist import filter_from_netlist

STEP = 350e-12
# at 0.8 us the ss loop is still 2.6 ps from its locked phase, which the model comparison takes as its
# offset, so the run goes on to 1 us
SETTLE = 1e-6
LOCK_CYCLES = 16
FIRST_CYCLES = 10
# supply current is averaged over the whole deck's last cycles
POWER_CYCLES = 8

TANK = "xpll.xclk.xosc.tank"

# the pre-run ends at the second settled check in a row: at ff the tank's frequency turned 19.2 ns
# after start-up, so the first check read no drift while still 0.995 MHz from the calibration
PRERUN_CONFIRM = 2

# the whole deck's operating point must hold vctrl within OP_HOLD of the lock voltage
OP_TRIES = 4
OP_NUDGE = 10e-6
OP_HOLD = 0.1e-3

# the settling run: every block but the oscillator and dividers on transistors
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural" / "blocks.spice"
SETTLING_STEP = 10e-12
# reference cycles before the step, for the detector to see pairs of edges with the pump off
SETTLING_PRERUN = 3
# bias outputs that only the clockgen uses, loaded as the mirrors' drains would be
UNUSED_BIAS = ("ib_amp", "ib_dac", "ib_vco", "ib_div", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3",
               "ib_buf4", "ib_buf5")


# closed loop

def reference_sources(vdd):
    """The reference, its extra edge and the pump enable, which apply_step moves later."""
    period = 1 / FREF
    return [f"vref refsrc extra pulse(0 {vdd} 1n 20p 20p {period / 2 - 20e-12} {period})",
            "vextra extra 0 pulse(0 0 1 20p 20p 500p 2)",
            "rref refsrc ref 100",
            f"ven cp_en 0 pulse(0 {vdd} 1 20p 20p 1 2)"]


def window_start(pfd, vdd):
    """Initial state of the pfd's phase-window flip-flop, late low, for a deck's first operating point.

    The slave holds its low state through leakage alone, and at ff (-40 C) the whole loop's
    transient operating point found no solution without it.
    """
    return ["* the phase window's flip-flop starts with late low",
            f".ic v({pfd}.m1)={vdd} v({pfd}.m2)=0 v({pfd}.s1)=0 v({pfd}.s2)={vdd}"]


def loop_deck(corner, codes, tstop):
    """The whole deck with the pump off; the reference, its extra edge and the enable are moved later."""
    vdd = corner.vdd
    vlock = codes["vlock"]
    lines = [f"closed loop at {corner.name}", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             *reference_sources(vdd),
             levels("b", codes["band"], 3, vdd),
             levels("icp", codes["icp"], 4, vdd),
             levels("c", codes["cm"], 5, vdd),
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
             "xpll vdd 0 ref pd cp_en b0 b1 b2 icp0 icp1 icp2 icp3 c0 c1 c2 c3 c4 sel_lo sel_mid sel_hi",
             "+ ck0 ck90 ck180 ck270 fb_clk cm_hi late vctrl pll",
             "cload0 ck0 0 50f", "cload1 ck90 0 50f", "cload2 ck180 0 50f", "cload3 ck270 0 50f",
             f"ikick 0 {TANK}_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             f".ic v(vctrl)={vlock} v(xpll.vcp)={vlock} v(xpll.xlf.n1)={vlock}",
             "* the tank starts at the common mode that it oscillates about, as the calibration read it, since",
             "* the step from its idle common mode reaches the varactors' gates through their coupling and",
             "* lengthens the pre-run by its slow recovery",
             f".ic v({TANK}_p)={codes['common_mode']:.5f} v({TANK}_n)={codes['common_mode']:.5f}",
             "* the pfd's reset loop has a metastable operating point",
             f".nodeset v(xpll.xpfd.upn)={vdd} v(xpll.xpfd.dnn)={vdd}",
             *window_start("xpll.xpfd", vdd),
             ".options method=trap",
             ".control",
             f"save v(ref) v(fb_clk) i(vsupply) v(vctrl) v({TANK}_p) v({TANK}_n)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", f"tran {MAX_STEP} {tstop} 0 {MAX_STEP}"


def next_edge(fb_edges, after, period_fb):
    """The first feedback edge after time after, run on from the last one seen at period_fb."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    past = fb_edges[fb_edges <= after]
    if past.size == 0:
        raise ValueError(f"no feedback edge before {after:g} s")
    return float(past[-1] + (np.floor((after - past[-1]) / period_fb) + 1) * period_fb)


def phase_step(edge, period_fb, step=STEP, period=1 / FREF):
    """Where the reference moves to after the feedback edge at edge, and when the pump is enabled.

    The move is made a quarter period after that edge, with the new reference low until its first
    edge one feedback period later, less the step. An extra reference edge just after the move
    leaves the detector waiting for that feedback edge whatever state the pump-off run left it in,
    so one reference and feedback pair passes before the pump is enabled half a period ahead of
    the next reference edge.
    """
    return dict(move=edge + period / 4, reference=edge + period_fb - step,
                enable=edge + 2 * period_fb - step - period / 2)


def apply_step(session, tran, vdd, expected, period_fb, fb="v(fb_clk)"):
    """Run on to the move after the feedback edge expected, then move the reference, add its extra
    edge and set the enable, as phase_step plans them from the edge seen."""
    period = 1 / FREF
    session.run_to(phase_step(expected, period_fb)["move"], tran)
    t, (wave,) = session.table([fb])
    edge = measure.crossings(t, wave, vdd / 2)[-1]
    if abs(edge - expected) > 20e-12:
        raise ngspice.SimulationError(f"feedback edge at {edge:.4e} s, {expected:.4e} s expected")
    plan = phase_step(edge, period_fb)
    session(f"alter @vref[pulse] = [ 0 {vdd} {plan['reference']:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e} ]")
    session(f"alter @vextra[pulse] = [ 0 {vdd} {session.time + 200e-12:.6e} 20p 20p 500p 2 ]")
    session(f"alter @ven[pulse] = [ 0 {vdd} {plan['enable']:.6e} 20p 20p 1 2 ]")
    return plan


@contextlib.contextmanager
def held_session(corner, codes, tstop, name, tries=OP_TRIES):
    """The whole deck's session, started from an operating point with vctrl at the lock voltage.

    At some lock voltages the operating point fails to converge with vctrl held, and ngspice then
    falls back on a transient operating point that drops the hold. Each later try holds vctrl
    OP_NUDGE higher, a few kHz of tank frequency, and the bench fails once the tries are spent.
    """
    for attempt in range(tries):
        vlock = codes["vlock"] + attempt * OP_NUDGE
        deck, tran = loop_deck(corner, dict(codes, vlock=vlock), tstop)
        session = Session(deck, corner.folder, name)
        try:
            session.run_to(2 * MAX_STEP, tran)
            t, (vctrl,) = session.table(["v(vctrl)"])
        except BaseException:
            session.process.kill()
            session.process.wait()
            raise
        if abs(vctrl[0] - vlock) <= OP_HOLD:
            break
        print(f"{name}: operating point left vctrl at {vctrl[0]:.5f} V, not {vlock:.5f} V; trying again")
        session.process.kill()
        session.process.wait()
    else:
        raise ngspice.SimulationError(f"{name}: no operating point held vctrl in {tries} tries from {codes['vlock']:.5f} V")
    print(f"{name}_op_tries = {attempt + 1}")
    with session:
        yield session, tran


def closed_loop(corner, codes, name="loop", after=SETTLE):
    """The whole deck: pump-off start-up to settling, the phase step, then after with the pump on."""
    vdd = corner.vdd
    period = 1 / FREF
    checks = [f"v({TANK}_p)", f"v({TANK}_n)", "v(fb_clk)"]
    started = time.monotonic()

    def read(t, columns, stop):
        frequency, drift = reading(t, columns[0], columns[1], stop)
        return dict(frequency=frequency, drift=drift, fb_edges=measure.crossings(t, columns[2], vdd / 2))

    with held_session(corner, codes, LONGEST + 4 * period + after, name) as (session, tran):
        settled, prerun = settle(session, 0.0, tran, checks, read, confirm=PRERUN_CONFIRM)
        period_fb = DIVIDE / prerun["frequency"]
        plan = apply_step(session, tran, vdd, next_edge(prerun["fb_edges"], settled, period_fb), period_fb)
        prerun_s = time.monotonic() - started

        session.run_to(plan["enable"] + after, tran)
        session.table(["v(ref)", "v(fb_clk)", "i(vsupply)", "v(vctrl)"] + checks[:2], name)
    return dict(prerun, settled=settled, enable=plan["enable"], prerun_s=prerun_s)


# the settling run

def tuning_curve(points, vlock, frequency):
    """The behavioural oscillator about vlock: the slope and bend of the quadratic through the
    calibration's three (vctrl, frequency) readings, with the curve moved to pass through frequency."""
    try:
        v, f = np.array(sorted((float(a), float(b)) for a, b in points)).T
    except (TypeError, ValueError) as error:
        raise ValueError(f"readings must be (vctrl, frequency) pairs: {points!r}") from error
    if v.size != 3 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)) or np.any(np.diff(v) <= 0):
        raise ValueError(f"need three finite readings at different vctrl, got {points!r}")
    vlock, frequency = measure._number(vlock, "vlock"), measure._number(frequency, "frequency")
    if not v[0] <= vlock <= v[-1]:
        raise ValueError(f"vlock {vlock:.3f} V lies outside the readings, {v[0]:.3f} to {v[-1]:.3f} V")
    curve = np.poly1d(np.polyfit(v, f, 2))
    return dict(f0=frequency, v0=vlock, kvco=float(curve.deriv()(vlock)), kvco2=float(curve.coeffs[0]),
                lowest=float(v[0]), highest=float(v[-1]))


def tuning_gain(t, tank_p, tank_n, vctrl, start, stop, period=1 / FREF, span=5e-3):
    """Tank frequency against vctrl as the running loop moves it: the least-squares slope of each
    period's mean frequency on the mean vctrl between the same tank edges, from start to stop."""
    t, vctrl = measure._waveform(t, vctrl)
    edges = measure.crossings(t, np.asarray(tank_p, dtype=float) - np.asarray(tank_n, dtype=float), 0.0)
    start, stop = measure._number(start, "start"), measure._number(stop, "stop")
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 3:
        raise ValueError(f"{count} periods between {start:g} and {stop:g} s, need at least 3")
    frequencies, levels = [], []
    for index in range(count):
        inside = edges[(edges >= start + index * period) & (edges <= start + (index + 1) * period)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} tank edges in period {index} from {start:g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        levels.append(measure.mean(t, vctrl, inside[0], inside[-1]))
    if np.ptp(levels) < span:
        raise ValueError(f"vctrl moves only {np.ptp(levels) * 1e3:.2f} mV, under {span * 1e3:g} mV")
    return float(np.polyfit(levels, frequencies, 1)[0])


def edge_sharpness(rise, frequency=FREF):
    """The tanh sharpness that gives the behavioural feedback clock a 20 to 80 % rise time of rise."""
    rise, frequency = measure._number(rise, "rise"), measure._number(frequency, "frequency")
    if rise <= 0 or frequency <= 0:
        raise ValueError(f"rise time {rise:g} s and frequency {frequency:g} Hz must be positive")
    return 2 * np.arctanh(0.6) / (2 * np.pi * frequency * rise)


def settling_deck(corner, codes, oscillator, tstop):
    """Bias, detector, pump, filter and preset on transistors around the behavioural oscillator."""
    vdd = corner.vdd
    vlock = codes["vlock"]
    lines = [f"settling run at {corner.name}", corner.includes(), f".include {BEHAVIOURAL}",
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             *reference_sources(vdd),
             levels("icp", codes["icp"], 4, vdd),
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             *(f"r{name} {name} 0 10k" for name in UNUSED_BIAS),
             "xpfd vdd 0 ref fb_clk up upb dn dnb late pfd",
             "xcp vdd 0 up upb dn dnb ib_cp cp_en icp0 icp1 icp2 icp3 vcp cp",
             "xlf vcp vctrl 0 lf",
             "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
             f"xosc vctrl fb_src 0 bvco_div fnom={DIVIDE * FREF:.10g} f0={oscillator['f0']:.10g} "
             f"kvco={oscillator['kvco']:.6g} kvco2={oscillator['kvco2']:.6g} v0={oscillator['v0']:.6g} "
             f"n={DIVIDE} vhigh={vdd} edge={oscillator['edge']:.4g}",
             "* the divider's output stage, and the varactors as the vco bench measures them on vctrl",
             "rfb fb_src fb_clk 100",
             f"cvaractor vctrl 0 {oscillator['capacitance']:.6g}",
             "cw_fb fb_clk 0 6f", "cw_vctrl vctrl 0 10f", "cw_up up 0 2f", "cw_dn dn 0 2f",
             f".ic v(vctrl)={vlock} v(vcp)={vlock} v(xlf.n1)={vlock}",
             "* the pfd's reset loop has a metastable operating point",
             f".nodeset v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
             *window_start("xpfd", vdd),
             ".options method=trap",
             ".control",
             "save v(ref) v(fb_clk) v(vctrl)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", f"tran {SETTLING_STEP} {tstop} 0 {SETTLING_STEP}"


def settling_run(corner, codes, oscillator, name="settling"):
    """The same step as the whole deck's, from a pump-off pre-run of a few reference cycles, then SETTLE."""
    vdd = corner.vdd
    period = 1 / FREF
    period_fb = DIVIDE / oscillator["f0"]
    start = SETTLING_PRERUN * period
    deck, tran = settling_deck(corner, codes, oscillator, start + 4 * period + SETTLE)
    with Session(deck, corner.folder, name, step=SETTLING_STEP) as session:
        session.run_to(start, tran)
        t, (fb,) = session.table(["v(fb_clk)"])
        expected = next_edge(measure.crossings(t, fb, vdd / 2), start, period_fb)
        plan = apply_step(session, tran, vdd, expected, period_fb)
        session.run_to(plan["enable"] + SETTLE, tran)
        session.table(["v(ref)", "v(fb_clk)", "v(vctrl)"], name)
    return plan


# figures

def phase_error_table(path, vdd, after=None):
    """Phase error rows (t_ref, fb - ref) of a wrdata file whose first two vectors are ref and fb."""
    t, vectors = measure.wrdata(path)
    if len(vectors) < 2:
        raise ValueError(f"{path} holds fewer than two vectors")
    ref_edges = measure.crossings(t, vectors[0], vdd / 2)
    fb_edges = measure.crossings(t, vectors[1], vdd / 2)
    if after is not None:
        ref_edges, fb_edges = ref_edges[ref_edges > after], fb_edges[fb_edges > after]
    return measure.phase_errors(ref_edges, fb_edges), (ref_edges, fb_edges)


def report_settling(errors):
    print(f"step_ps = {errors[0, 1] * 1e12:.3f}")
    print(f"phase_error_ps = {measure.largest_error(errors, LOCK_CYCLES) * 1e12:.3f}")


def feedback_count(ref_edges, fb_edges, enable, cycles=FIRST_CYCLES):
    """Feedback edges in the first cycles reference cycles after enable, each cycle centred on its
    reference edge, so that a loop that slips no cycle counts exactly cycles."""
    ref = measure._vector(ref_edges, "ref_edges", minimum=2)
    fb = measure._vector(fb_edges, "fb_edges", minimum=1)
    measure._increasing(ref, "ref_edges")
    measure._increasing(fb, "fb_edges")
    cycles = measure._count(cycles, "cycles", 1)
    ref = ref[ref > measure._number(enable, "enable")]
    if ref.size < cycles + 1:
        raise ValueError(f"{ref.size} reference edges after enabling, need {cycles + 1}")
    half = 0.5 * np.median(np.diff(ref[:cycles + 1]))
    return int(np.count_nonzero((fb >= ref[0] - half) & (fb < ref[cycles] - half)))


def _after(errors, enable, last=LOCK_CYCLES):
    try:
        rows = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("errors is not numeric") from error
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise ValueError(f"errors must be (t_ref, error) rows, got shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ValueError("errors hold non-finite values")
    measure._increasing(rows[:, 0], "reference times")
    rows = rows[rows[:, 0] > measure._number(enable, "enable")]
    if rows.shape[0] < last:
        raise ValueError(f"{rows.shape[0]} reference edges after enabling, need at least {last}")
    return rows


def locked_offset(errors, enable, last=LOCK_CYCLES):
    """Mean phase error over the last reference cycles, the loop's own locked phase."""
    rows = _after(errors, enable, last)
    return float(np.mean(rows[-last:, 1]))


def correction_pct(errors, enable, cycles=FIRST_CYCLES, last=LOCK_CYCLES, locked=None):
    """Share of the offset from the locked phase at the first reference edge after enable that
    the next cycles reference cycles remove; negative when the offset grows.

    The locked phase is the mean over the last reference cycles, unless given (from another run).
    """
    rows = _after(errors, enable, cycles + 1 if locked is not None else max(last, cycles + 1))
    period = np.median(np.diff(rows[:, 0]))
    if abs(rows[cycles, 0] - rows[0, 0] - cycles * period) > period / 2:
        raise ValueError(f"reference edges missing from the first {cycles} cycles")
    locked = float(np.mean(rows[-last:, 1])) if locked is None else measure._number(locked, "locked")
    start, end = rows[0, 1] - locked, rows[cycles, 1] - locked
    if start == 0:
        raise ValueError("no offset from the locked phase at enabling")
    return float((start - end) / start * 100)


def split_match_pct(first, second, enable_first, enable_second, locked, cycles=FIRST_CYCLES):
    """Largest difference between two runs' phase errors over the first cycles reference cycles
    after their own enables, less the locked phase, as a share of the first run's step there."""
    locked = measure._number(locked, "locked")
    runs = []
    for errors, enable in ((first, enable_first), (second, enable_second)):
        rows = _after(errors, enable, cycles + 1)[:cycles + 1]
        period = np.median(np.diff(rows[:, 0]))
        if abs(rows[-1, 0] - rows[0, 0] - cycles * period) > period / 2:
            raise ValueError(f"reference edges missing from the first {cycles} cycles")
        runs.append(rows[:, 1] - locked)
    step = runs[0][0]
    if step == 0:
        raise ValueError("no step in the first run")
    return float(np.max(np.abs(runs[0] - runs[1])) / abs(step) * 100)


def model_error_pct(errors, enable, phase_error, last=LOCK_CYCLES):
    """Largest difference between the run's phase error, less its locked offset, and the model's
    phase_error(times after enable, step) at the same reference edges, as a share of the step."""
    rows = _after(errors, enable, last)
    measured = rows[:, 1] - np.mean(rows[-last:, 1])
    step = measured[0]
    if step == 0:
        raise ValueError("no step in the run")
    times = rows[:, 0] - measure._number(enable, "enable")
    model = measure._vector(phase_error(times, step), "model phase error", length=times.size)
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)


def model_response(corner, codes, capacitance, charge):
    """The loop model's phase_error(times, step) from the blocks measured at this corner: the vctrl
    capacitance at the lock point and the pump's characterisation at the trimmed code."""
    lf = filter_from_netlist(corner.cells, corner.name)
    # the pump's own output capacitance sits on vcp beside C2
    lf = Filter(lf.r1, lf.c1, lf.c2 + charge["c_vcp"], lf.r3, lf.c3, c_vctrl=capacitance)
    return Loop(charge["icp"], charge["detector_gain"], abs(codes["kvco_lock"]), lf).phase_error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--no-model", action="store_true", help="stop before the model comparison")
    args = parser.parse_args()
    started = time.monotonic()
    corner = ngspice.corner_from_environment("loop", args.corner)
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    vdd = corner.vdd
    period = 1 / FREF

    found = calibrate(corner, near=True)
    point = found["points"][TARGET]
    (v_low, f_low), _, (v_high, f_high) = point["points"]
    codes = dict(band=point["band"], cm=found["cm"], icp=point["code"], vlock=point["vlock"],
                 kvco=(f_high - f_low) / (v_high - v_low), kvco_lock=point["kvco_lock"], spread=point["spread"],
                 calibrated_hz=point["calibrated_hz"], calibration_ns=found["calibration_ns"], points=point["points"],
                 common_mode=point["common_mode"])
    for index, item in enumerate(found["readings"]):
        print(f"reading{index}: band {item['band']} cm {item['cm']} vtune {item['vtune']:.4f} V, "
              f"vctrl {item['vctrl']:.4f} V, {item['frequency'] / 1e6:.2f} MHz, "
              f"drift {item['drift'] / 1e6:+.3f} MHz, settled after {item['settled_ns']:.0f} ns")
    for key in ("band", "cm", "icp", "vlock", "kvco", "kvco_lock", "spread", "calibrated_hz", "calibration_ns",
                "common_mode"):
        print(f"{key} = {codes[key]:.6g}")
    print(f"calibration_readings = {len(found['readings'])}")
    print(f"calibration_drift_mhz = {max(abs(item['drift']) for item in found['readings']) / 1e6:.3f}")
    print(f"calibration_s = {time.monotonic() - started:.0f}")

    # the vctrl capacitance and the pump at the lock point, for the settling run and the model, run
    # beside the whole deck, each in its own folder
    pool = ThreadPoolExecutor(max_workers=2)
    capacitance_run = pool.submit(oscillator.vctrl_capacitance, corner, codes["band"], codes["cm"], codes["vlock"])
    pump_run = pool.submit(pump.characterise, corner, codes["icp"])

    # the whole deck, for the first ten cycles after enabling
    run = closed_loop(corner, codes, after=(FIRST_CYCLES + 1) * period)
    print(f"prerun_settled_ns = {run['settled'] * 1e9:.1f}")
    print(f"prerun_drift_mhz = {run['drift'] / 1e6:.3f}")
    print(f"prerun_frequency_error_mhz = {(run['frequency'] - codes['calibrated_hz']) / 1e6:.3f}")
    print(f"enable_ns = {run['enable'] * 1e9:.3f}")
    whole, (ref_edges, fb_edges) = phase_error_table(corner.folder / "loop.txt", vdd, run["enable"])
    np.savetxt(corner.folder / "phase_error_whole.txt", whole,
               header=f"t_ref error; lcvco: {ngspice.netlist_label(corner.cells)}")
    t, (ref, fb, supply, vctrl, tank_p, tank_n) = measure.wrdata(corner.folder / "loop.txt")
    # the run's last time point, not the asked stop time, which ngspice may round below
    end = t[-1]
    print(f"power_mw = {-vdd * measure.mean(t, supply, end - POWER_CYCLES * period, end) * 1e3:.4f}")
    print(f"fb_edges = {feedback_count(ref_edges, fb_edges, run['enable'])}")
    rise = measure.rise_time(t, fb, 0.2 * vdd, 0.8 * vdd)
    print(f"fb_rise_ps = {rise * 1e12:.2f}")
    gain = tuning_gain(t, tank_p, tank_n, vctrl, run["enable"], run["enable"] + FIRST_CYCLES * period)
    print(f"kvco_loop_mhz_per_v = {gain / 1e6:.2f}")
    print(f"kvco_loop_ratio = {gain / codes['kvco_lock']:.4f}")
    print(f"whole_s = {time.monotonic() - started:.0f}")

    # the settling run, its oscillator and dividers fitted to this corner's runs
    capacitance = capacitance_run.result()
    # the tank follows a moving vctrl faster than the calibration's settled readings give, so the
    # behavioural gain is the one read in the whole deck's ten cycles, and the calibration's curve
    # gives only its bend
    behavioural = tuning_curve(codes["points"], codes["vlock"], run["frequency"])
    behavioural.update(kvco=gain, edge=edge_sharpness(rise), capacitance=capacitance)
    print(f"vctrl_capacitance_ff = {capacitance * 1e15:.1f}")
    print(f"behavioural_edge = {behavioural['edge']:.2f}")
    plan = settling_run(corner, codes, behavioural)
    errors, _ = phase_error_table(corner.folder / "settling.txt", vdd, plan["enable"])
    np.savetxt(corner.folder / "phase_error.txt", errors, header=f"t_ref error; lcvco: {ngspice.netlist_label(corner.cells)}")
    t, (_, _, vctrl) = measure.wrdata(corner.folder / "settling.txt")
    if not behavioural["lowest"] <= np.min(vctrl) <= np.max(vctrl) <= behavioural["highest"]:
        raise ValueError(f"vctrl left the calibrated curve: {np.min(vctrl):.3f} to {np.max(vctrl):.3f} V")
    report_settling(errors)
    locked = locked_offset(errors, plan["enable"])
    print(f"locked_offset_ps = {locked * 1e12:.3f}")
    print(f"correction_pct = {correction_pct(whole, run['enable'], locked=locked):.2f}")
    print(f"split_match_pct = {split_match_pct(whole, errors, run['enable'], plan['enable'], locked):.2f}")
    print("runs: fb_edges, correction_pct, power_mw and fb_rise_ps from the whole deck; step_ps, "
          "phase_error_ps, locked_offset_ps and model_error_pct from the settling run")
    print(f"loop_s = {time.monotonic() - started:.0f}")

    charge = pump_run.result()
    pool.shutdown()
    if not args.no_model:
        phase_error = model_response(corner, codes, capacitance, charge)
        print(f"model_error_pct = {model_error_pct(errors, plan['enable'], phase_error):.2f}")
    ngspice.print_usage(started)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")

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
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from bench import measure, ngspice, shared

FREF = 156.25e6
DIVIDE = 32
STEP = 350e-12
# at 0.8 us the ss loop is still 2.6 ps from its locked phase, which the model comparison takes as its
# offset, so the run goes on to 1 us
SETTLE = 1e-6
MAX_STEP = 4e-12
LOCK_CYCLES = 16
FIRST_CYCLES = 10
# supply current is averaged over the whole deck's last cycles
POWER_CYCLES = 8

# the whole deck's operating point must hold vctrl within OP_HOLD of the lock voltage
OP_TRIES = 4
OP_NUDGE = 10e-6
OP_HOLD = 0.1e-3

# the settling run: every block but the oscillator and dividers on transistors
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural" / "blocks.spice"
SETTLING_STEP = 10e-12
# reference cycles before the step, for the detector to see pairs of edges with the pump off
SETTLING_PRERUN = 3
# the oscillator alone, for decks that read only the tank: with the buffers' fronts on the divider the tank
# runs within 0.12 MHz of the whole clockgen's at tt, ss and ff, in about half the run time
OSCILLATOR = ["xclk vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ip in qp qn vsense vtarget oscillator",
              "xfronts vdd 0 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ip in qp qn buffer_inputs"]
# bias outputs that only the clockgen uses, loaded as the mirrors' drains would be
UNUSED_BIAS = ("ib_amp", "ib_dac", "ib_vco", "ib_div", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3",
               "ib_buf4", "ib_buf5")

# settling is judged on the tank frequency over the last two reference periods, checked every
# period, since in the whole deck the reference modulates the tank at its own frequency
WINDOW = 2 / FREF
CHECK = 1 / FREF
# drift from one period to the next; the 30 ns tail seen at tt then has under 1 MHz to go
DRIFT_LIMIT = 0.15e6
LONGEST = 300e-9

# tt trim code that the cmfb bench's search leaves, and the 4.2 mV a code that
# the sweep found, for the first step of the two-reading trim at the other corners
TT_CM_CODE = 17
CM_SLOPE = 4.2e-3
# the sensed common mode settles more slowly than the frequency after a code change
CM_DRIFT_LIMIT = 0.3e-3
# the loop-gain trim keeps the pump code whose (code + 10) x frequency difference between the
# preset's lo and hi levels is nearest this product, which is code 5 with the 118.7 MHz seen at tt
GAIN_TARGET = 15 * 118.7e6

# 4 to 10 ns reads of a free-running oscillator, kept for the tuning sweep
FREQUENCY_TIME = 10e-9

# the loop-gain and model benches' other lock points, whose bands the calibration reads as well
OTHER_TARGETS = (4.90e9, 5.10e9)
COMMON_MODE_TIME = 20e-9

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(prefix, value, width, vdd):
    return "\n".join(f"v{prefix}{index} {prefix}{index} 0 {vdd * bit}" for index, bit in enumerate(bits(value, width)))


class Session:
    """ngspice in pipe mode on one deck, stopped, read and altered from Python."""

    MARK = "@@ready@@"

    def __init__(self, deck, folder, name, step=MAX_STEP):
        self.folder, self.name, self.step = Path(folder), name, step
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.cir").write_text(deck)
        environment = dict(os.environ)
        if "SIGNOFF_HEADER" not in os.environ:
            environment["SPICE_USERINIT_DIR"] = str(ngspice._init_folder())
        environment.setdefault("PDK", "ihp-sg13g2")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.cir"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.log = []
        self.running = False
        self.time = 0.0
        self("echo loaded")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self._write_log()

    def _write_log(self):
        (self.folder / f"{self.name}.log").write_text("".join(self.log))

    def __call__(self, command):
        self.process.stdin.write(f"{command}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log += lines
                self._write_log()
                raise ngspice.SimulationError(f"ngspice ended during '{command}' in {self.folder}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.append(text)
        if ngspice.ERROR.search(text):
            self._write_log()
            bad = [line for line in lines if ngspice.ERROR.search(line)][:3]
            raise ngspice.SimulationError(f"ngspice failed on {self.name} in {self.folder}: {bad}")
        return text

    def run_to(self, stop, tran):
        """Simulate on to the first time point past stop, starting the transient given by tran the first time.

        'stop when time = X' can miss X when no time point lands on it exactly, so the run stops on
        the first point past X, and every older stop is deleted first since it would hold again.
        """
        self("delete all")
        self(f"stop when time > {stop:.9e}")
        self("resume" if self.running else tran)
        self.running = True
        self.time = stop

    def restart(self):
        """Drop the transient so far; the next run_to starts a new one from its operating point."""
        self("destroy all")
        self.running = False
        self.time = 0.0

    def table(self, vectors, name=None):
        path = self.folder / f"{name or self.name}.txt"
        self(f"wrdata {path.name} {' '.join(vectors)}")
        t, columns = measure.wrdata(path, len(vectors))
        if not self.time <= t[-1] < self.time + 2 * self.step:
            raise ngspice.SimulationError(f"{self.name} ended at {t[-1]:g} s, not at the stop at {self.time:g} s")
        self.time = t[-1]
        return t, columns

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.append(self.process.stdout.read())
        code = self.process.wait()
        self._write_log()
        if code != 0:
            raise ngspice.SimulationError(f"ngspice on {self.name} exited with {code}")


def reading(t, tank_p, tank_n, stop, window=WINDOW):
    """Tank frequency over the window ending at stop, and its drift from the first half to the second."""
    t, difference = np.asarray(t, dtype=float), np.asarray(tank_p, dtype=float) - np.asarray(tank_n, dtype=float)
    if t.size == 0 or t[0] > stop - window or t[-1] < stop:
        raise ValueError(f"the waveform does not cover {stop - window:g} to {stop:g} s")
    halves = []
    for start, end in ((stop - window, stop - window / 2), (stop - window / 2, stop)):
        inside = (t >= start) & (t <= end)
        halves.append(measure.frequency(t[inside], difference[inside], 0.0))
    inside = (t >= stop - window) & (t <= stop)
    return measure.frequency(t[inside], difference[inside], 0.0), halves[1] - halves[0]


def settle(session, start, tran, vectors, read, settled=lambda result: abs(result["drift"]) <= DRIFT_LIMIT):
    """Run on from start until the tank has settled; return the stop time and read's result there.

    read(t, columns, stop) returns a dict holding frequency and drift, which settled judges.
    """
    stop = start + WINDOW
    while True:
        session.run_to(stop, tran)
        t, columns = session.table(vectors)
        result = read(t, columns, t[-1])
        if settled(result):
            return stop, result
        if stop - start >= LONGEST:
            raise ngspice.SimulationError(
                f"{session.name}: tank still drifting {result['drift'] / 1e6:.2f} MHz over {WINDOW * 1e9:g} ns "
                f"at {stop * 1e9:.0f} ns")
        stop += CHECK


def band_search(frequency_at, target):
    """The band the logic's search leaves: a 3-bit successive approximation, then the nearer of the
    two bands that bracket the target. Band 0 is the highest. Returns the band and every reading."""
    found = {}
    code = 0
    for bit in (4, 2, 1):
        trial = code | bit
        found[trial] = measure._number(frequency_at(trial), f"band {trial} frequency")
        if found[trial] > target:
            code = trial
    pair = [code, code + 1] if code < 7 else [code]
    for band in pair:
        if band not in found:
            found[band] = measure._number(frequency_at(band), f"band {band} frequency")
    return min(pair, key=lambda band: abs(found[band] - target)), found


def lock_point(points, target, lowest=0.25, highest=0.95):
    """vctrl for the target frequency and the slope there, from (vctrl, frequency) readings of one band.

    Three readings give a quadratic, two a line; beyond the readings the end slope extrapolates.
    """
    try:
        v, f = np.array(sorted((float(a), float(b)) for a, b in points)).T
    except (TypeError, ValueError) as error:
        raise ValueError(f"readings must be (vctrl, frequency) pairs: {points!r}") from error
    if v.size < 2 or v.size > 3 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise ValueError(f"need two or three finite readings, got {points!r}")
    if np.any(np.diff(v) <= 0):
        raise ValueError(f"readings repeat a vctrl: {points!r}")
    curve = np.poly1d(np.polyfit(v, f, v.size - 1))
    slope = curve.deriv()
    if slope(v[0]) >= 0 or slope(v[-1]) >= 0:
        raise ValueError(f"tuning slope is not negative over {v[0]:.3f} to {v[-1]:.3f} V")

    if f[-1] <= target <= f[0]:
        low, high = v[0], v[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if curve(middle) > target else (low, middle)
        vlock = 0.5 * (low + high)
    else:
        end = v[0] if target > f[0] else v[-1]
        vlock = end + (target - curve(end)) / slope(end)
    vlock = float(np.clip(vlock, lowest, highest))
    inside = float(np.clip(vlock, v[0], v[-1]))
    frequency = float(curve(inside) + slope(inside) * (vlock - inside))
    return vlock, float(slope(inside)), frequency


def common_mode_code(readings, slope=CM_SLOPE):
    """The code that brings the sensed common mode to its target: from one reading and the given
    slope, or from the slope between two readings."""
    if len(readings) == 2:
        (first, second) = readings
        if first["cm"] == second["cm"]:
            raise ValueError("two common-mode readings at one code")
        slope = (second["cm_error"] - first["cm_error"]) / (second["cm"] - first["cm"])
        if not slope > 0:
            raise ValueError(f"sensed common mode does not rise with the code: {slope * 1e3:.2f} mV a code")
    elif len(readings) != 1:
        raise ValueError(f"need one or two readings, got {len(readings)}")
    last = readings[-1]
    code = last["cm"] - measure._number(last["cm_error"], "cm_error") / slope
    return int(np.clip(round(code), 0, 31))


def pump_code(spread):
    """The logic's loop-gain trim: the pump code whose (code + 10) x spread is nearest the target."""
    if not np.isfinite(spread) or spread <= 0:
        raise ValueError(f"frequency difference between the preset's levels must be positive, got {spread!r}")
    return min(range(16), key=lambda code: abs((code + 10) * spread - GAIN_TARGET))


# calibration

def calibration_deck(corner, band, cm, vtune, select=None, analysis=()):
    """The clockgen with the bias and preset; vctrl forced to vtune, or left to the preset."""
    vdd = corner.vdd
    forced = 1e12 if select else 1
    lines = [f"oscillator calibration at {corner.name}", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             *OSCILLATOR,
             "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             levels("b", band, 3, vdd),
             levels("c", cm, 5, vdd),
             f"vlo sel_lo 0 {vdd if select == 'lo' else 0}",
             f"vmid sel_mid 0 {vdd if select == 'mid' else 0}",
             f"vhi sel_hi 0 {vdd if select == 'hi' else 0}",
             # both ends of the filter's r3 are held at vtune, so a new level settles in about a
             # nanosecond and c1 never loads vctrl; 1 kohm leaves the varactors' ripple at twice
             # the tank frequency to c3 and the varactors, as in the loop
             f"vtune vtune 0 {vtune}",
             f"rtune vtune vcp {forced}",
             f"rforce vtune vctrl {1e3 if not select else 1e12}",
             "xlf vcp vctrl 0 lf",
             ".options method=trap",
             ".control", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_levels(corner):
    """The preset's lo, mid and hi levels on vctrl, at the operating point."""
    analysis = []
    for select in ("lo", "mid", "hi"):
        analysis += [f"alter v{select} dc={corner.vdd}", "op", f"let level_{select} = v(vctrl)",
                     f"print level_{select}", f"alter v{select} dc=0"]
    text = ngspice.run(calibration_deck(corner, 3, TT_CM_CODE, 0.6, "lo", analysis), corner.folder, "preset")
    found = measure.read_values(text, [f"level_{select}" for select in ("lo", "mid", "hi")])
    return {select: found[f"level_{select}"] for select in ("lo", "mid", "hi")}


class Oscillator:
    """The calibration run: each reading alters the codes or vctrl and runs on until settled."""

    VECTORS = ["v(xclk.tank_p)", "v(xclk.tank_n)", "v(vctrl)", "v(vsense)", "v(vtarget)"]

    def __init__(self, session, corner, band, cm, vtune):
        self.session, self.corner = session, corner
        self.state = dict(band=band, cm=cm, vtune=vtune)
        self.readings = []
        self.tran = f"tran {MAX_STEP} {LONGEST * 12} 0 {MAX_STEP}"

    def read(self, band, cm, vtune, common_mode=False):
        vdd = self.corner.vdd
        if band != self.state["band"]:
            for bit, level in enumerate(bits(band, 3)):
                self.session(f"alter vb{bit} dc={vdd * level}")
        if cm != self.state["cm"]:
            for bit, level in enumerate(bits(cm, 5)):
                self.session(f"alter vc{bit} dc={vdd * level}")
            # vset's filter takes hundreds of nanoseconds to follow a new code, so the oscillator
            # starts again from an operating point with that code
            self.session.restart()
        if vtune != self.state["vtune"]:
            self.session(f"alter vtune dc={vtune}")
        self.state = dict(band=band, cm=cm, vtune=vtune)

        def read(t, columns, stop):
            tank_p, tank_n, vctrl, vsense, vtarget = columns
            frequency, drift = reading(t, tank_p, tank_n, stop)
            middle = stop - WINDOW / 2
            halves = [measure.mean(t, vsense - vtarget, stop - WINDOW, middle),
                      measure.mean(t, vsense - vtarget, middle, stop)]
            return dict(frequency=frequency, drift=drift, cm_drift=halves[1] - halves[0],
                        vctrl=measure.mean(t, vctrl, stop - WINDOW, stop),
                        cm_error=measure.mean(t, vsense - vtarget, stop - WINDOW, stop))

        def settled(result):
            return abs(result["drift"]) <= DRIFT_LIMIT and (not common_mode or abs(result["cm_drift"]) <= CM_DRIFT_LIMIT)

        start = self.session.time
        stop, result = settle(self.session, start, self.tran, self.VECTORS, read, settled)
        result.update(band=band, cm=cm, vtune=vtune, settled_ns=(stop - start) * 1e9)
        self.readings.append(result)
        return result


def trim_common_mode(oscillator, corner, mid):
    """Common-mode code at band 3, tt keeping its swept code.

    The second reading is taken at the code that the sweep's slope predicts, because every code step
    costs a slow settling.
    """
    if corner.name == "tt":
        return TT_CM_CODE
    cm = common_mode_code([oscillator.read(3, TT_CM_CODE, mid, common_mode=True)])
    if cm != TT_CM_CODE:
        readings = [oscillator.readings[-1], oscillator.read(3, cm, mid, common_mode=True)]
        cm = common_mode_code(readings)
    return cm


def calibrate(corner, others=OTHER_TARGETS):
    """Codes and lock voltage for 32 x fref, as the start-up sequence leaves them, and the curves of
    the bands that the band search picks for the other targets, read in the same running oscillator."""
    target = DIVIDE * FREF
    preset = preset_levels(corner)
    mid = preset["mid"]
    first = 4 if corner.name == "tt" else 3
    deck = calibration_deck(corner, first, TT_CM_CODE, mid)

    with Session(deck, corner.folder, "calibrate") as session:
        oscillator = Oscillator(session, corner, first, TT_CM_CODE, mid)

        cm = trim_common_mode(oscillator, corner, mid)

        middles = {}

        def frequency_at(code):
            if code not in middles:
                middles[code] = oscillator.read(code, cm, mid)
            return middles[code]["frequency"]

        targets = [target, *others]
        bands = [band_search(frequency_at, item)[0] for item in targets]
        band = bands[0]

        # every band's lo from the highest band down, then every hi back up, since a running
        # oscillator settles faster after a band change than after a swing of vctrl
        order = sorted(set(bands))
        ends = {}
        for code in order:
            ends[code, "lo"] = oscillator.read(code, cm, preset["lo"])
        for code in reversed(order):
            ends[code, "hi"] = oscillator.read(code, cm, preset["hi"])
        low, middle, high = ends[band, "lo"], middles[band], ends[band, "hi"]

        # the quadratic through lo, mid and hi misses the curve by a few MHz, so the lock point is
        # read once and found again with that reading in place of mid
        guess = lock_point([(item["vctrl"], item["frequency"]) for item in (low, middle, high)], target)[0]
        near = oscillator.read(band, cm, round(guess, 5))

    points = [(item["vctrl"], item["frequency"]) for item in (low, near, high)]
    vlock, kvco_lock, frequency = lock_point(points, target)
    spread = low["frequency"] - high["frequency"]
    return dict(band=band, cm=cm, icp=pump_code(spread), vlock=vlock, kvco=(high["frequency"] - low["frequency"]) /
                (high["vctrl"] - low["vctrl"]), kvco_lock=kvco_lock, spread=spread, calibrated_hz=frequency,
                points=points, levels=preset, targets=targets, bands=bands,
                readings=oscillator.readings,
                calibration_ns=sum(item["settled_ns"] for item in oscillator.readings))


def shared_calibration(corner):
    """calibrate() at this corner, made by the first of the loop, loop-gain and model benches to ask."""
    return shared.once(corner, "calibration", lambda: calibrate(corner))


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
             "ikick 0 xpll.xclk.xosc.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             f".ic v(vctrl)={vlock} v(xpll.vcp)={vlock} v(xpll.xlf.n1)={vlock}",
             "* the pfd's reset loop has a metastable operating point",
             f".nodeset v(xpll.xpfd.upn)={vdd} v(xpll.xpfd.dnn)={vdd}",
             *window_start("xpll.xpfd", vdd),
             ".options method=trap",
             ".control",
             "save v(ref) v(fb_clk) i(vsupply) v(vctrl) v(xpll.xclk.xosc.tank_p) v(xpll.xclk.xosc.tank_n)",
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
    checks = ["v(xpll.xclk.xosc.tank_p)", "v(xpll.xclk.xosc.tank_n)", "v(fb_clk)"]
    started = time.monotonic()

    def read(t, columns, stop):
        frequency, drift = reading(t, columns[0], columns[1], stop)
        return dict(frequency=frequency, drift=drift, fb_edges=measure.crossings(t, columns[2], vdd / 2))

    with held_session(corner, codes, LONGEST + 4 * period + after, name) as (session, tran):
        settled, prerun = settle(session, 0.0, tran, checks, read)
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
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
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


def model_response(corner, codes, capacitance=None):
    """The loop model's phase_error(times, step) from the blocks measured at this corner."""
    from bench import oscillator, pump
    from model.loop import Filter, Loop
    from model.netlist import filter_from_netlist

    charge = shared.once(corner, "pump", lambda: pump.characterise(corner, codes["icp"]), [codes["icp"]])
    if capacitance is None:
        capacitance = oscillator.vctrl_capacitance(corner, codes["band"], codes["cm"], codes["vlock"])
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

    codes = shared_calibration(corner)
    for index, item in enumerate(codes["readings"]):
        print(f"reading{index}: band {item['band']} cm {item['cm']} vtune {item['vtune']:.4f} V, "
              f"vctrl {item['vctrl']:.4f} V, {item['frequency'] / 1e6:.2f} MHz, "
              f"drift {item['drift'] / 1e6:+.3f} MHz, settled after {item['settled_ns']:.0f} ns")
    for key in ("band", "cm", "icp", "vlock", "kvco", "kvco_lock", "spread", "calibrated_hz", "calibration_ns"):
        print(f"{key} = {codes[key]:.6g}")
    print(f"calibration_drift_mhz = {max(abs(item['drift']) for item in codes['readings']) / 1e6:.3f}")
    print(f"calibration_s = {time.monotonic() - started:.0f}")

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
    from bench import oscillator as oscillator_bench
    capacitance = oscillator_bench.vctrl_capacitance(corner, codes["band"], codes["cm"], codes["vlock"])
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

    if not args.no_model:
        try:
            phase_error = model_response(corner, codes, capacitance)
        except ModuleNotFoundError as error:
            # the figure is left out, so that its row fails, and the run's other figures stand
            print(f"loop: no model_error_pct, {error}", file=sys.stderr)
        else:
            print(f"model_error_pct = {model_error_pct(errors, plan['enable'], phase_error):.2f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    # ngspice's own time as well, since the wall time stretches when other runs share the machine
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.0f}")


# the tuning sweep's oscillator runs

def oscillator_deck(corner, runs, name):
    """One deck, one transient per run: band, cm code, vctrl source or preset select."""
    vdd = corner.vdd
    lines = [f"oscillator calibration {name}", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             *OSCILLATOR,
             "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0",
             "vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vc3 c3 0 0", "vc4 c4 0 0",
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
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
        lines.append(f"alter rtune resistance={1e12 if select else 1}")
        lines.append(f"alter vtune dc={run.get('vctrl', 0.6)}")
        stop = COMMON_MODE_TIME if run.get("common_mode") else FREQUENCY_TIME
        lines += [f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
                  f"wrdata {name}_{index}.txt v(xclk.tank_p) v(xclk.tank_n) v(vsense) v(vtarget) v(vctrl)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_runs(corner, runs, name):
    ngspice.run(oscillator_deck(corner, runs, name), corner.folder, name)
    results = []
    for index, run in enumerate(runs):
        t, (tank_p, tank_n, vsense, vtarget, vctrl) = measure.wrdata(corner.folder / f"{name}_{index}.txt")
        stop = COMMON_MODE_TIME if run.get("common_mode") else FREQUENCY_TIME
        late = t > 4e-9
        frequency = measure.frequency(t[late], (tank_p - tank_n)[late], 0.0)
        cm_error = measure.mean(t, vsense - vtarget, 0.6 * stop, stop)
        vctrl = measure.mean(t, vctrl, 0.6 * stop, stop)
        results.append(dict(run, frequency=frequency, cm_error=cm_error, vctrl_seen=vctrl))
    return results


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")

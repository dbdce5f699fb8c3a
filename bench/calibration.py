"""The oscillator's calibration as the start-up sequence makes it: a running deck stopped, read and
re-coded from Python, the band search, common-mode and loop-gain trims, and the free-running reads of
the tuning sweep.
"""

import os
import subprocess
from pathlib import Path

import numpy as np

from bench import measure, ngspice

FREF = 156.25e6
DIVIDE = 32
MAX_STEP = 4e-12

# the oscillator alone, for decks that read only the tank: with the buffers' fronts on the divider the tank
# runs within 0.12 MHz of the whole clockgen's at tt, ss and ff, in about half the run time
OSCILLATOR = ["xclk vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ip in qp qn vsense vtarget settle precharge ib_pc oscillator",
              "xfronts vdd 0 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ip in qp qn buffer_inputs"]

# settling is judged on the tank frequency over the last two reference periods, checked every
# period, since in the whole deck the reference modulates the tank at its own frequency
WINDOW = 2 / FREF
CHECK = 1 / FREF
# drift from one period to the next; the 30 ns tail seen at tt then has under 1 MHz to go
DRIFT_LIMIT = 0.15e6
LONGEST = 300e-9
# the calibration deck holds no reference, so its readings take one reference period, checked every half
# period, with the drift limit halved to keep the same rate of drift
READ_WINDOW = WINDOW / 2
READ_CHECK = CHECK / 2
READ_DRIFT_LIMIT = DRIFT_LIMIT / 2

# tt trim code that the cmfb bench's search leaves, and the 4.2 mV a code that
# the sweep found, for the first step of the two-reading trim at the other corners
TT_CM_CODE = 17
CM_SLOPE = 4.2e-3
# the code that the two-reading trim first reads at each corner: the one that it left at ss and ff in
# the clean-clone CI run of commit abb9172, from a first reading at code 17, since each code read costs
# the oscillator a cold start of 64 to 74 ns. The trim still reads a second code whenever the first
# reading lies more than half a code from the target, so a start code that has moved costs time only
START_CM_CODES = {"tt": TT_CM_CODE, "ss": 22, "ff": 15}
# the sensed common mode settles more slowly than the frequency after a code change
CM_DRIFT_LIMIT = 0.3e-3
# the loop-gain trim keeps the pump code whose (code + 10) x frequency difference between the
# preset's lo and hi levels is nearest this product, which is code 5 with the 118.7 MHz seen at tt
GAIN_TARGET = 15 * 118.7e6

# the loop's own lock point
TARGET = DIVIDE * FREF

# 4 to 10 ns reads of a free-running oscillator, kept for the tuning sweep
FREQUENCY_TIME = 10e-9
COMMON_MODE_TIME = 20e-9


# running deck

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
        """End the transient so far; the next run_to starts a new one from its operating point.

        The new transient is a new plot, which the session reads from then on. The old plot is kept:
        a tran after 'destroy all' had ngspice allocate about 2 GB a microsecond of the transient's
        stop time, 7.6 GB at 3.6 us, and fill it at about 5 s of system time a restart.
        """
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


def settle(session, start, tran, vectors, read, settled=lambda result: abs(result["drift"]) <= DRIFT_LIMIT,
           window=WINDOW, check=CHECK, confirm=1):
    """Run on from start until the tank has settled; return the stop time and read's result there.

    read(t, columns, stop) returns a dict holding frequency and drift, which settled judges. With
    confirm above 1, that many checks in a row must be settled, since a frequency that turns on its
    way to its final value shows no drift at the check where it turns.
    """
    if confirm < 1:
        raise ValueError(f"confirm must be at least 1, got {confirm!r}")
    stop = start + window
    run = 0
    while True:
        session.run_to(stop, tran)
        t, columns = session.table(vectors)
        result = read(t, columns, t[-1])
        run = run + 1 if settled(result) else 0
        if run >= confirm:
            return stop, result
        if stop - start >= LONGEST:
            raise ngspice.SimulationError(
                f"{session.name}: tank still drifting {result['drift'] / 1e6:.2f} MHz over {window * 1e9:g} ns "
                f"at {stop * 1e9:.0f} ns")
        stop += check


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
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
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
    found = {select: found[f"level_{select}"] for select in ("lo", "mid", "hi")}
    if not 0.2 < found["lo"] < found["mid"] < found["hi"] < corner.vdd - 0.2:
        raise ValueError(f"preset levels out of order at {corner.name}: {found}")
    return found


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
            frequency, drift = reading(t, tank_p, tank_n, stop, READ_WINDOW)
            middle = stop - READ_WINDOW / 2
            halves = [measure.mean(t, vsense - vtarget, stop - READ_WINDOW, middle),
                      measure.mean(t, vsense - vtarget, middle, stop)]
            return dict(frequency=frequency, drift=drift, cm_drift=halves[1] - halves[0],
                        vctrl=measure.mean(t, vctrl, stop - READ_WINDOW, stop),
                        common_mode=measure.mean(t, vsense, stop - READ_WINDOW, stop),
                        cm_error=measure.mean(t, vsense - vtarget, stop - READ_WINDOW, stop))

        def settled(result):
            return abs(result["drift"]) <= READ_DRIFT_LIMIT and (
                not common_mode or abs(result["cm_drift"]) <= READ_DRIFT_LIMIT / DRIFT_LIMIT * CM_DRIFT_LIMIT)

        start = self.session.time
        stop, result = settle(self.session, start, self.tran, self.VECTORS, read, settled, READ_WINDOW, READ_CHECK)
        result.update(band=band, cm=cm, vtune=vtune, settled_ns=(stop - start) * 1e9)
        self.readings.append(result)
        return result


def trim_common_mode(oscillator, corner, mid):
    """Common-mode code at band 3, tt keeping its swept code.

    The first reading is at the corner's start code (START_CM_CODES). The second reading, when the
    first predicts another code, is taken at the code that the sweep's slope predicts, because every
    code step costs a slow settling.
    """
    if corner.name == "tt":
        return TT_CM_CODE
    start = START_CM_CODES[corner.name]
    cm = common_mode_code([oscillator.read(3, start, mid, common_mode=True)])
    if cm != start:
        readings = [oscillator.readings[-1], oscillator.read(3, cm, mid, common_mode=True)]
        cm = common_mode_code(readings)
    return cm


def calibrate(corner, targets=(TARGET,), near=False, held=None):
    """Codes and lock points for each target as the start-up sequence leaves them, read in one running oscillator.

    The common-mode trim comes first, then the band search at the preset's middle level for each
    target, then each chosen band's low level from the highest band down and every high level back
    up, since a running oscillator settles faster after a band change than after a swing of vctrl.
    The lock voltage is interpolated on the quadratic through a band's three readings; with near,
    the first target's band is read once more there, and the point found again with that reading
    in place of the middle one, since the quadratic misses the curve by a few MHz. held gives the
    common-mode code and each target's band and pump code, trimmed elsewhere, in place of the trims.
    """
    preset = preset_levels(corner)
    mid = preset["mid"]
    first = held["bands"][targets[0]] if held else 4 if corner.name == "tt" else 3
    start = held["cm"] if held else START_CM_CODES[corner.name]
    deck = calibration_deck(corner, first, start, mid)

    with Session(deck, corner.folder, "calibrate") as session:
        oscillator = Oscillator(session, corner, first, start, mid)
        cm = held["cm"] if held else trim_common_mode(oscillator, corner, mid)

        middles = {}

        def frequency_at(code):
            if code not in middles:
                middles[code] = oscillator.read(code, cm, mid)
            return middles[code]["frequency"]

        if held:
            bands = {target: held["bands"][target] for target in targets}
            for band in bands.values():
                frequency_at(band)
        else:
            bands = {target: band_search(frequency_at, target)[0] for target in targets}

        order = sorted(set(bands.values()))
        ends = {}
        for code in order:
            ends[code, "lo"] = oscillator.read(code, cm, preset["lo"])
        for code in reversed(order):
            ends[code, "hi"] = oscillator.read(code, cm, preset["hi"])

        curves = {target: [ends[bands[target], "lo"], middles[bands[target]], ends[bands[target], "hi"]]
                  for target in targets}
        if near:
            target = targets[0]
            guess = lock_point([(item["vctrl"], item["frequency"]) for item in curves[target]], target)[0]
            curves[target][1] = oscillator.read(bands[target], cm, round(guess, 5))

    points = {}
    for target in targets:
        low, middle, high = curves[target]
        curve = [(item["vctrl"], item["frequency"]) for item in (low, middle, high)]
        vlock, slope, frequency = lock_point(curve, target)
        spread = low["frequency"] - high["frequency"]
        points[target] = dict(band=bands[target], code=held["codes"][target] if held else pump_code(spread),
                              spread=spread, vlock=vlock, kvco_lock=slope, kvco=abs(slope), calibrated_hz=frequency,
                              points=curve, common_mode=middle["common_mode"])
    return dict(cm=cm, levels=preset, points=points, readings=oscillator.readings,
                calibration_ns=sum(item["settled_ns"] for item in oscillator.readings))


# the tuning sweep's oscillator runs

def oscillator_deck(corner, runs, name):
    """One deck, one transient per run: band, cm code, vctrl source or preset select."""
    vdd = corner.vdd
    lines = [f"oscillator calibration {name}", corner.includes(),
             f"vsupply vdd 0 {vdd}",
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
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

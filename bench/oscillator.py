"""The oscillator at one corner: tuning, common-mode trim, vctrl capacitance and supply pushing.

Its decks take the oscillator alone with the buffers' fronts on its divider (calibration.OSCILLATOR), except
a pushing run that reads the output phases, which takes the whole clockgen.
"""

from pathlib import Path

import numpy as np

from bench import calibration, measure, ngspice, outputs

STEP = 4e-12
FREF = 156.25e6
BAND = 3

# reading times after start-up; tuning refuses a window whose halves differ by over 1 MHz
# the frequency settles with the tank common mode, in about 20 ns steps, and is within about
# 0.8 MHz of its final value 56 ns after start-up at tt (schematic)
SETTLE = 56e-9
READ = 8e-9
COMMON_MODE = 30e-9

# the ripple's fit takes out the rest of the settling with its quadratic trend
RIPPLE_START = 40e-9

# supply ripple of the specification's binding case
RIPPLE_HZ = 20e6
RIPPLE_VPP = 0.02
RIPPLE_PERIODS = 2

# trim steps start from the operating point at the new code, that is with the vset filter
# settled, where the logic waits 128 reference cycles (820 ns, 1 % takes 650 ns); the half-LSB
# step is read 18 cycles after moving up one code, as the logic does, where vset is half-way
HALF_STEP = 18 / FREF

VECTORS = "v(xclk.tank_p) v(xclk.tank_n) v(vsense) v(vtarget) v(xclk.vctl) v(xclk.vset) v(cm_hi) i(vtune)"
NAMES = ("tank_p", "tank_n", "vsense", "vtarget", "vctl", "vset", "cm_hi", "current")

# what hangs on div_in when the deck holds the whole clockgen
FEEDBACK_LOADS = {"gates": ["xfbload vdd 0 div_in tspc16_gates"],
                  "tspc16": ["xfb vdd 0 div_in fb_clk tspc16", "cw_fb fb_clk 0 6f"]}


def vectors(clockgen=None):
    """Saved vectors, with the four output phases when the deck holds clockgen."""
    if clockgen is None:
        return VECTORS
    return VECTORS.replace("xclk.", "xclk.xosc.") + " " + " ".join(f"v({phase})" for phase in outputs.PHASES)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def netlist(corner, name, ripple_start=None, direct=False, clocked=True, clockgen=None):
    """The oscillator deck's elements, codes at zero, up to its options; the comparator's reference held low unless clocked.

    With clockgen (a key of FEEDBACK_LOADS) the deck holds the whole clockgen, its phases on the
    serializer's gates and div_in on tspc16's gates or on tspc16 itself.
    """
    vdd = corner.vdd
    supply = f"vsupply vdd 0 {vdd}"
    if ripple_start is not None:
        supply = f"vsupply vdd 0 dc {vdd} sin({vdd} {RIPPLE_VPP / 2} {RIPPLE_HZ} {ripple_start})"
    if clockgen is None:
        core, tank = calibration.OSCILLATOR, "xclk.tank_p"
    else:
        core = ["xclk vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ib_buf0 ib_buf1 ib_buf2 "
                "ib_buf3 ib_buf4 ib_buf5 ck0 ck90 ck180 ck270 div_in vsense vtarget settle precharge ib_pc clockgen",
                *FEEDBACK_LOADS[clockgen], f"vrx vrx 0 {vdd}"]
        for phase in outputs.PHASES:
            core += outputs.receiver(phase)
        tank = "xclk.xosc.tank_p"
    lines = [f"clockgen {name}", corner.includes(), supply,
             "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             "rcp ib_cp 0 10k", "rpre ib_pre 0 10k",
             *core,
             "xcmp vdd 0 ref vsense vtarget cm_hi cm_cmp",
             f"vref refsrc 0 pulse(0 {vdd if clocked else 0} {0.5 / FREF} 20p 20p {0.5 / FREF - 20e-12} {1 / FREF})",
             "rref refsrc ref 100",
             f"ikick 0 {tank} pulse(0 200u 0.1n 10p 10p 50p 1)",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0"]
    lines += [f"vc{bit} c{bit} 0 pulse(0 0 0 20e-12 20e-12 1 2)" for bit in range(5)]
    if direct:
        lines += ["vtune vctrl 0 pwl(0 0.6 1 0.6)"]
    else:
        lines += ["vtune vtune 0 pwl(0 0.6 1 0.6)", "rtune vtune vcp 1", "xlf vcp vctrl 0 lf"]
    lines.append(".options method=trap")
    return lines


def deck(corner, runs, name, ripple_start=None, direct=False, clockgen=None):
    """One transient a run, each from the operating point at its band, cm code and vctrl.

    vctrl is reached through the loop filter, as in the loop, unless direct, where
    the source drives vctrl itself so that its current is the varactors' charge.
    A run may step vctrl (vctrl_step at step_time) or the cm code (cm_next, from 0 s).
    """
    saved = vectors(clockgen)
    lines = netlist(corner, name, ripple_start, direct, clockgen=clockgen) + [".control", f"save {saved}"]
    for index, run in enumerate(runs):
        lines += controls(corner, run)
        lines += [f"tran {STEP} {run['stop']} 0 {STEP}",
                  f"wrdata {name}_{index}.txt {saved}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, runs, name, **options):
    folder = Path(corner.folder) / name
    ngspice.run(deck(corner, runs, name, **options), folder, name)
    count = len(vectors(options.get("clockgen")).split())
    return [wave_of(*measure.wrdata(folder / f"{name}_{index}.txt", count)) for index in range(len(runs))]


def settled_frequency(t, differential, start, stop):
    """Mean frequency over the window, and its drift: second half's frequency less the first half's."""
    edges = measure.crossings(t, differential, 0.0, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 7:
        raise ValueError(f"{edges.size} rising crossings between {start:g} and {stop:g} s, need at least 7")
    middle = edges[edges.size // 2]
    first, second = edges[edges <= middle], edges[edges >= middle]
    mean = (edges.size - 1) / (edges[-1] - edges[0])
    drift = (second.size - 1) / (second[-1] - second[0]) - (first.size - 1) / (first[-1] - first[0])
    return mean, drift


def ripple_fit(times, values, start, amplitude, delay, frequency=RIPPLE_HZ, periods=RIPPLE_PERIODS, harmonics=1):
    """Response of values to amplitude sin(2 pi frequency (t - delay)) and its harmonics, with the fit's residual.

    One least-squares fit over whole ripple periods from start, beside a quadratic trend. The phasor
    P_k of harmonic k means a response of |P_k| amplitude sin(2 pi k frequency (t - delay) + arg P_k).
    Returns the phasors from the fundamental up and the rms of values less the fit.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("times and values must be vectors of one length")
    amplitude = float(amplitude)
    if not amplitude > 0:
        raise ValueError(f"ripple amplitude must be positive, got {amplitude!r}")
    harmonics = measure._count(harmonics, "harmonics", 1)
    stop = start + periods / frequency
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < max(20, 4 * harmonics + 6) or times[inside][-1] < stop - 0.05 / frequency:
        raise ValueError(f"too few points between {start:g} and {stop:g} s for the ripple fit")
    t, v = times[inside], values[inside]
    if not np.all(np.isfinite(v)):
        raise ValueError("values hold non-finite points")
    x = (t - 0.5 * (start + stop)) * frequency
    columns = [np.ones_like(x), x, x * x]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * frequency * (t - delay)
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    phasors = [complex(coefficients[1 + 2 * order], coefficients[2 + 2 * order]) / amplitude
               for order in range(1, harmonics + 1)]
    residual = v - basis @ coefficients
    return dict(phasors=phasors, residual=float(np.sqrt(np.mean(residual ** 2))))


def ripple_phasor(times, values, start, amplitude, delay, frequency=RIPPLE_HZ, periods=RIPPLE_PERIODS):
    """Response of values to amplitude sin(2 pi frequency (t - delay)), as a complex phasor.

    Fitted over whole ripple periods from start beside a quadratic trend; the phasor P
    means a response of |P| amplitude sin(2 pi frequency (t - delay) + arg P).
    """
    return ripple_fit(times, values, start, amplitude, delay, frequency, periods)["phasors"][0]


def cycle_frequency(t, differential):
    """Frequency of each oscillator cycle, at the cycle's middle."""
    edges = measure.crossings(t, differential, 0.0, 1)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings, need at least 3")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def cycle_mean(t, values, edges):
    """Mean of values over each cycle between successive edges, at the cycle's middle."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))])
    at_edges = np.interp(edges, t, area)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / np.diff(edges)


def step_charge(t, current, edges, step_time, settle, cycles):
    """Charge delivered by a source across a step: whole cycles before step_time and after step_time + settle.

    A straight line through the charge before the step takes out any steady current.
    """
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= step_time][-(cycles + 1):]
    after = edges[edges >= step_time + settle][:cycles + 1]
    if before.size < cycles + 1 or after.size < cycles + 1:
        raise ValueError(f"need {cycles} whole cycles either side of the step")
    middles_before, mean_before = cycle_mean(t, np.concatenate([[0.0], np.cumsum(
        0.5 * (current[1:] + current[:-1]) * np.diff(t))]), before)
    middles_after, mean_after = cycle_mean(t, np.concatenate([[0.0], np.cumsum(
        0.5 * (current[1:] + current[:-1]) * np.diff(t))]), after)
    line = np.polyfit(middles_before, mean_before, 1)
    return float(np.mean(mean_after - np.polyval(line, middles_after)))


# functions of the model and loop benches

def tuning(corner, band, cm, points):
    """Settled frequency of the oscillator at each vctrl, through the loop filter."""
    runs = [dict(band=band, cm=cm, vctrl=float(level), stop=SETTLE + READ) for level in points]
    found = []
    for run, wave in zip(runs, simulate(corner, runs, f"tuning_b{band}")):
        frequency, drift = settled_frequency(wave["t"], wave["tank_p"] - wave["tank_n"], SETTLE, SETTLE + READ)
        if abs(drift) > 1e6:
            raise ValueError(f"oscillator still drifts {drift / 1e6:.2f} MHz at vctrl {run['vctrl']} V")
        found.append((run["vctrl"], float(frequency)))
    return found


def decision(wave, start, vdd):
    """Comparator's decision at the last reference rise after start: 1 when the sensed tank is above vtarget."""
    t, cm_hi = wave["t"], wave["cm_hi"]
    rises = np.arange(np.ceil(start * FREF - 0.5) + 0.5, t[-1] * FREF) / FREF
    if rises.size < 2:
        raise ValueError(f"no two reference rises between {start:g} s and the run's end")
    # the latch holds each decision from shortly after its rise to the next rise
    level = np.interp(rises[-1] - 0.5e-9, t, cm_hi)
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"cm_hi at {level:.3f} V is neither high nor low")
    return int(level > 0.5 * vdd)


class Runs(dict):
    """Common-mode readings by code, with the last code's oscillator kept running.

    Each code runs in a session whose supply carries the pushing run's ripple from RIPPLE_START,
    so the trimmed code's pushing run goes on from its common-mode reading when that code was
    the last one read. Use it as a context manager, which ends the kept session.
    """

    def __init__(self):
        super().__init__()
        self.session, self.code = None, None

    def keep(self, session, code):
        self.drop()
        self.session, self.code = session, code

    def drop(self):
        if self.session is not None:
            self.session.close()
        self.session, self.code = None, None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.drop()
        elif self.session is not None:
            self.session.__exit__(kind, value, trace)


def controls(corner, run):
    """alter lines that set a run's band, cm code and vctrl in a deck of netlist()."""
    vdd = corner.vdd
    lines = [f"alter vb{bit} dc={vdd * level}" for bit, level in enumerate(bits(run["band"], 3))]
    after = bits(run.get("cm_next", run["cm"]), 5)
    for bit, level in enumerate(bits(run["cm"], 5)):
        lines.append(f"alter @vc{bit}[pulse] = [ {vdd * level} {vdd * after[bit]} 0 20e-12 20e-12 1 2 ]")
    level = run["vctrl"]
    later = level + run.get("vctrl_step", 0.0)
    when = run.get("step_time", 1.0)
    lines.append(f"alter @vtune[pwl] = [ 0 {level} {when} {level} {when + 0.2e-9} {later} 1 {later} ]")
    return lines


def wave_of(t, columns):
    names = NAMES + outputs.PHASES
    if len(columns) not in (len(NAMES), len(names)):
        raise ValueError(f"{len(columns)} columns, need {len(NAMES)} or {len(names)}")
    return dict(t=t, **dict(zip(names, columns)))


def common_mode(corner, code, runs=None):
    """Settled sensed common mode, vtarget and comparator decision at a code, oscillating at band 3.

    Results are kept in runs, a dict by code, so that one bench run never simulates a code twice.
    """
    if runs is not None and code in runs:
        return runs[code]
    stop = COMMON_MODE
    run = dict(band=BAND, cm=code, vctrl=0.526 * corner.vdd, stop=stop)
    if isinstance(runs, Runs):
        runs.drop()
        deck = netlist(corner, f"cm{code}", ripple_start=RIPPLE_START) + [".control", f"save {VECTORS}", ".endc",
                                                                           ".end"]
        session = Session("\n".join(deck) + "\n", corner.folder / f"cm{code}", f"cm{code}")
        try:
            for line in controls(corner, run):
                session(line)
            session.run_to(stop)
            wave = wave_of(*session.table(VECTORS.split()))
        except BaseException:
            session.__exit__(RuntimeError, None, None)
            raise
        runs.keep(session, code)
    else:
        wave = simulate(corner, [run], f"cm{code}")[0]
    found = dict(vsense=measure.mean(wave["t"], wave["vsense"], stop - 5e-9, stop),
                 vtarget=measure.mean(wave["t"], wave["vtarget"], stop - 5e-9, stop),
                 high=decision(wave, stop - 2 / FREF, corner.vdd))
    if runs is not None:
        runs[code] = found
    return found


def trim_search(corner, runs=None):
    """The logic's trim at band 3: five successive-approximation steps, then the half-LSB step.

    Returns the code left and the steps as (code, decision) pairs.
    """
    code, steps = 16, []
    for index in range(4, -1, -1):
        high = common_mode(corner, code, runs)["high"]
        steps.append((code, high))
        if high:
            code &= ~(1 << index)
        if index:
            code |= 1 << (index - 1)
    if code in (0, 31):
        raise ValueError(f"the trim search ends at code {code}, the end of its range")
    run = dict(band=BAND, cm=code, cm_next=code + 1, vctrl=0.526 * corner.vdd, stop=HALF_STEP)
    high = decision(simulate(corner, [run], "trim_half")[0], HALF_STEP - 2 / FREF, corner.vdd)
    steps.append((code + 1, high))
    return (code if high else code + 1), steps


def trim_code(corner):
    return trim_search(corner)[0]


def vctrl_capacitance(corner, band, cm, vctrl, step=0.01):
    """Small-signal capacitance on vctrl while oscillating, from the charge of a small vctrl step."""
    return vctrl_capacitances(corner, cm, [(band, vctrl)], step)[0]


def vctrl_capacitances(corner, cm, points, step=0.01):
    """vctrl capacitance at each (band, vctrl) of points, read in turn in one running oscillator.

    The first step comes SETTLE after start-up, each later one once the tank has settled at its
    band and vctrl. The source drives vctrl itself, so that its current is the varactors' charge.
    """
    vdd = corner.vdd
    # the comparator's kickback at each reference edge moves a few tenths of a femtocoulomb through
    # vctrl, against 2.5 fC for the step, so its reference is held low here
    lines = netlist(corner, "vctrl capacitance", direct=True, clocked=False) + [
        ".control", f"save {VECTORS}", ".endc", ".end"]
    tank = ["v(xclk.tank_p)", "v(xclk.tank_n)"]

    def read(t, columns, stop):
        frequency, drift = window_reading(t, columns[0], columns[1], stop)
        return dict(frequency=frequency, drift=drift)

    found = []
    with Session("\n".join(lines) + "\n", corner.folder / "vctrl_capacitance", "capacitance") as session:
        for bit, level in enumerate(bits(cm, 5)):
            session(f"alter @vc{bit}[pulse] = [ {vdd * level} {vdd * level} 0 20e-12 20e-12 1 2 ]")
        level = None
        for band, vctrl in points:
            for bit, value in enumerate(bits(band, 3)):
                session(f"alter vb{bit} dc={vdd * value}")
            low, high = vctrl - step / 2, vctrl + step / 2
            if level is None:
                when = SETTLE
            else:
                # a 1 ns ramp to the new level, then the usual settling judge
                now = session.time
                session(f"alter @vtune[pwl] = [ 0 {level} {now:.6e} {level} {now + 1e-9:.6e} {low} 1 {low} ]")
                settle(session, tank, read)
                when = session.time + 0.5e-9
            session(f"alter @vtune[pwl] = [ 0 {low} {when:.6e} {low} {when + 0.2e-9:.6e} {high} 1 {high} ]")
            session.run_to(when + 6e-9)
            t, (tank_p, tank_n, current) = session.table(tank + ["i(vtune)"])
            edges = measure.crossings(t, tank_p - tank_n, 0.0, 1)
            # the source's current flows out of vctrl
            charge = -step_charge(t, current, edges, when, 1e-9, 20)
            capacitance = charge / step
            if not 0 < capacitance < 10e-12:
                raise ValueError(f"vctrl capacitance {capacitance:g} F at band {band}, {vctrl:.3f} V is not plausible")
            found.append(capacitance)
            level = high
    return found


def pushing_run(corner, band, cm, vctrl, runs=None, clockgen=None):
    """Tank frequency and common mode against 20 mVpp at 20 MHz on vdd, once settled.

    When runs (a Runs) still holds this code's oscillator at band 3 and 0.526 vdd, it goes on
    from there, which is the same transient as a run of its own. With clockgen (see netlist) each
    output phase's delay from the tank is read as well, fitted with the ripple's second harmonic
    (delay_fits), and the phases' levels over the cycles after the ripple starts.
    """
    start = RIPPLE_START
    stop = start + (RIPPLE_PERIODS + 0.1) / RIPPLE_HZ
    run = dict(band=band, cm=cm, vctrl=vctrl, stop=stop)
    if (clockgen is None and isinstance(runs, Runs) and runs.code == cm and band == BAND
            and vctrl == 0.526 * corner.vdd and runs.session.time < start):
        runs.session.run_to(stop)
        wave = wave_of(*runs.session.table(VECTORS.split()))
        runs.drop()
    else:
        wave = simulate(corner, [run], "pushing", ripple_start=start, clockgen=clockgen)[0]
    t, differential = wave["t"], wave["tank_p"] - wave["tank_n"]
    middles, frequencies = cycle_frequency(t, differential)
    edges = measure.crossings(t, differential, 0.0, 1)
    centres, common = cycle_mean(t, 0.5 * (wave["tank_p"] + wave["tank_n"]), edges)
    amplitude = RIPPLE_VPP / 2
    found = dict(pushing=ripple_phasor(middles, frequencies, start, amplitude, start),
                 common_mode=ripple_phasor(centres, common, start, amplitude, start),
                 frequency=float(np.mean(frequencies[middles > start])),
                 mean_common_mode=float(np.mean(common[centres > start])),
                 swing=tank_swing(t, wave["tank_p"], wave["tank_n"], start))
    if clockgen is not None:
        found["phases"], found["delay_fits"] = {}, {}
        for name in outputs.PHASES:
            times, delays = outputs.tank_delays(edges, measure.crossings(t, wave[name], corner.vdd / 2, 1))
            fit = ripple_fit(times, delays, start, amplitude, start, harmonics=2)
            found["phases"][name], found["delay_fits"][name] = fit["phasors"][0], fit
        found["levels"] = outputs.phase_levels(t, wave, ripple_supply(corner, t, start), start)
    return found


def ripple_supply(corner, t, start):
    """vdd in a deck of netlist() whose ripple starts at start, at the times t."""
    t = np.asarray(t, dtype=float)
    ripple = RIPPLE_VPP / 2 * np.sin(2 * np.pi * RIPPLE_HZ * (t - start))
    return corner.vdd + np.where(t > start, ripple, 0.0)


def tank_swing(t, tank_p, tank_n, start):
    """Mean single-ended amplitude of the tank after start, half the differential's peak to peak a cycle."""
    t = np.asarray(t, dtype=float)
    differential = np.asarray(tank_p, dtype=float) - np.asarray(tank_n, dtype=float)
    if t.shape != differential.shape:
        raise ValueError("time and tank vectors differ in length")
    edges = measure.crossings(t, differential, 0.0, 1)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} tank cycles after {start:g} s, need at least 2")
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t < second)
        swings.append(np.ptp(differential[inside]))
    return float(np.mean(swings)) / 4


def vco_pushing(corner, band, cm, vctrl):
    return pushing_run(corner, band, cm, vctrl)["pushing"]


# one running oscillator, stopped, read and altered from Python

# a reading is judged settled as in the loop bench's calibration
WINDOW, CHECK, DRIFT_LIMIT, LONGEST = calibration.WINDOW, calibration.CHECK, calibration.DRIFT_LIMIT, calibration.LONGEST


class Session(calibration.Session):
    """The loop bench's pipe session, run on to given times with its own transient."""

    def __init__(self, deck, folder, name, step=STEP, longest=5e-6):
        super().__init__(deck, folder, name, step)
        self.tran = f"tran {step} {longest} 0 {step}"

    def run_to(self, stop, tran=None):
        if stop <= self.time:
            raise ValueError(f"stop at {stop:g} s is not after the session's time {self.time:g} s")
        super().run_to(stop, tran or self.tran)


window_reading = calibration.reading


def settle(session, vectors, read, settled=lambda result: abs(result["drift"]) <= DRIFT_LIMIT):
    """The loop bench's settle on the session's own transient.

    Returns read's result there, with the time it took as settled_ns.
    """
    start = session.time
    stop, result = calibration.settle(session, start, session.tran, vectors, read, settled)
    result["settled_ns"] = (stop - start) * 1e9
    return result

"""Phase detector, pump and filter at lock: zero-charge phase, detector gain, enable, reference spur and phase window."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from bench import measure, ngspice
from bench.calibration import oscillator_runs

FREF = 156.25e6
PERIOD = 1 / FREF
EDGE = 20e-12
START = 0.2e-9
# 50 ps moved the zero-charge phase by 2 ps and the ripple by 2x against 5 ps; at 10 ps the phase
# at vctrl 0.3 V still reads -9.16 ps against -7.61 ps at 5 and 2 ps (tt, schematic)
MAX_STEP = 10e-12

CODE = 5
WINDOW = (0.3, 0.45, 0.6, 0.75, 0.9)
LOCK_VCTRL = 0.6
LEADS = (-30e-12, -10e-12, 10e-12, 30e-12)

# charge is averaged over the cycles after the first two, which carry the start-up
CHARGE_CYCLES = 4

# the ripple's tone comes within 0.5 % of its final value after about six cycles at tt, as it
# does over 16 cycles from the fourth, so two cycles from the sixth are read
LOCK_CYCLES = 8
RIPPLE_CYCLES = 2

ENABLE_AT = 5e-9
ENABLE_SETTLE = 10e-9
ENABLE_STOP = 30e-9

# the oscillator at band 3 and the tt trim code
BAND = 3
CM_CODE = 15

# phase errors of the window run, cycle by cycle, as reference lead over lock
# A leading feedback edge is reset shortly after the reference, so late sees only the reference
# leading. The slip is two divider input edges lost at 2.5 GHz.
LATE_CYCLES = (("lock", 0.0), ("lock", 0.0), ("ref_lead", 1.2e-9), ("lock", 0.0),
               ("fb_lead", -1.2e-9), ("lock", 0.0), ("slip", 0.8e-9), ("lock", 0.0))
# The window run goes on from the lock run's transient, so its two opening locked cycles are the
# two that the ripple is read over.
WINDOW_FROM = LOCK_CYCLES - RIPPLE_CYCLES
# the logic's input flip-flop and its wire
LATE_LOAD = 3e-15


# measurements

def _pairs(xs, ys, minimum=2):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or xs.size < minimum:
        raise ValueError(f"need at least {minimum} matched points, got {xs.shape} and {ys.shape}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ValueError("points hold non-finite values")
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    if np.any(np.diff(xs) <= 0):
        raise ValueError("points repeat an abscissa")
    return xs, ys


def charge_slope(leads, charges):
    """Least-squares slope of net charge into the filter against the reference lead (C/s)."""
    leads, charges = _pairs(leads, charges)
    return float(np.polyfit(leads, charges, 1)[0])


def zero_charge_phase(leads, charges):
    """Reference lead at which the net charge into the filter crosses zero.

    The crossing is interpolated between the pair of leads that brackets it, and
    extrapolated from the least-squares line when no pair does.
    """
    leads, charges = _pairs(leads, charges)
    slope = charge_slope(leads, charges)
    if slope >= 0:
        raise ValueError("net charge does not fall as the reference leads")
    for index in range(leads.size - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            return float(leads[index])
        if low > 0 > high:
            return float(leads[index] + low / (low - high) * (leads[index + 1] - leads[index]))
    if charges[-1] == 0:
        return float(leads[-1])
    intercept = np.mean(charges) - slope * np.mean(leads)
    return float(-intercept / slope)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def tone_amplitude(t, v, frequency, start, stop, step=1e-12):
    """Peak amplitude of the component at frequency over [start, stop], a linear trend removed."""
    t, v = measure._waveform(t, v)
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"window holds {cycles:g} cycles, not a whole number")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} is not inside {t[0]:g} to {t[-1]:g}")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, t, v)
    # the drift comes from the first and last cycles' means, which a periodic ripple leaves alone
    period = 1 / frequency
    first = np.mean(samples[grid < start + period])
    last = np.mean(samples[grid >= stop - period])
    samples = samples - (first + (last - first) * (grid - start - period / 2) / (stop - start - period))
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid))))


def spur_dbc(kvco, amplitude, fref=FREF):
    """Sideband of a sine on vctrl at fref, narrow-band FM, against the carrier.

    This is the spur at the oscillator; the divided outputs carry it 6 dB lower.
    """
    deviation = abs(kvco) * amplitude
    if not math.isfinite(deviation) or deviation <= 0:
        raise ValueError(f"no spur from kvco {kvco!r} and amplitude {amplitude!r}")
    return 20 * math.log10(deviation / (2 * fref))


def tuning_slope(vctrl, frequency, at):
    """df/dvctrl at a point, from the neighbouring runs of a tuning curve."""
    vctrl, frequency = _pairs(vctrl, frequency)
    slopes = np.gradient(frequency, vctrl)
    if np.any(slopes >= 0):
        raise ValueError("tuning curve does not fall with vctrl everywhere")
    return float(np.interp(at, vctrl, slopes))


def pulses(t, v, level, polarity=1):
    """Start and end of every whole pulse above level, or below it for polarity -1."""
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be 1 or -1, got {polarity!r}")
    starts = measure.crossings(t, v, level, polarity)
    ends = measure.crossings(t, v, level, -polarity)
    pairs = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    return np.array(pairs, dtype=float).reshape(-1, 2)


def _one_pulse(pairs, centre, period, name):
    inside = pairs[(pairs[:, 0] >= centre - period / 2) & (pairs[:, 0] < centre + period / 2)]
    if inside.shape[0] != 1:
        raise ValueError(f"{inside.shape[0]} {name} pulses in the cycle at {centre:g} s, not one")
    return inside[0]


def logic_level(t, v, at, vdd):
    """0 or 1 for v at the time at; a level between 20 and 80 % of vdd is undecided and raises."""
    t, v = measure._waveform(t, v)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{at:g} s is outside the waveform")
    fraction = float(np.interp(at, t, v)) / vdd
    if 0.2 < fraction < 0.8:
        raise ValueError(f"undecided level {fraction:.2f} of vdd at {at:g} s")
    return int(fraction >= 0.8)


def late_cycles(t, waves, cycles, vdd, period=PERIOD):
    """Phase window of one detector against its locked pulses, and late cycle by cycle.

    waves holds ref, sample, up, dnb, state (high while up or dn is) and late. cycles is the
    sequence of (kind, error) that the run applied, one a reference edge. The first cycle carries
    the start-up and is skipped. Each cycle's late is read at the next reference edge, where the
    logic takes it. An error counts against the window only when it is beyond that cycle's window.
    """
    half = vdd / 2
    refs = measure.crossings(t, waves["ref"], half)
    if refs.size != len(cycles):
        raise ValueError(f"{refs.size} reference edges against {len(cycles)} cycles")
    samples = measure.crossings(t, waves["sample"], half)
    ups = pulses(t, waves["up"], half)
    downs = pulses(t, waves["dnb"], half, -1)
    states = pulses(t, waves["state"], half)

    windows, widths, clearances = [], [], []
    counts = {kind: [0, 0] for kind in ("lock", "ref_lead", "fb_lead", "slip")}
    for index, ((kind, error), ref) in enumerate(zip(cycles, refs)):
        if kind not in counts:
            raise ValueError(f"unknown cycle kind {kind!r}")
        following = samples[(samples > ref) & (samples < ref + period / 2)]
        if following.size != 1:
            raise ValueError(f"{following.size} sampling edges in the half period after {ref:g} s")
        window = following[0] - ref
        if index == 0:
            continue
        if kind == "lock":
            windows.append(window)
            for pairs, name in ((ups, "up"), (downs, "dn")):
                start, end = _one_pulse(pairs, ref, period, name)
                widths.append(end - start)
            clearances.append(following[0] - _one_pulse(states, ref, period, "state")[1])
        counted = kind in ("lock", "slip") or abs(error) > window
        if index + 1 < refs.size and counted:
            counts[kind][0] += logic_level(t, waves["late"], refs[index + 1], vdd)
            counts[kind][1] += 1
    if not windows:
        raise ValueError("no locked cycle after the first")
    return dict(window=min(windows), pulse=max(widths), clearance=min(clearances), counts=counts)


# decks

def includes(corner):
    return corner.includes()


def bias_line(name, ib_cp):
    # the unused outputs run into ground
    return (f"x{name} vdd 0 pd {ib_cp} 0 0 0 0 0 0 0 0 0 0 0 {name}_settle {name}_precharge {name}_ib_pc bias")


def code_sources(code, vdd):
    return [f"vicp{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def current_deck(corner, code):
    """Sink and source currents against vcp, switches held in place."""
    vdd = corner.vdd
    lines = ["pump currents", includes(corner), f"vsupply vdd 0 {vdd}", "vpd pd 0 0", "ven en 0 " + str(vdd),
             *code_sources(code, vdd), "vhold hold 0 0.6",
             bias_line("bsink", "ibsink"), bias_line("bsource", "ibsource"),
             "xsink vdd 0 vdd 0 0 vdd ibsink en icp0 icp1 icp2 icp3 pumpsink cp",
             "xsource vdd 0 0 vdd vdd 0 ibsource en icp0 icp1 icp2 icp3 pumpsource cp",
             "vsink pumpsink hold 0", "vsource pumpsource hold 0",
             ".control", f"dc vhold {WINDOW[0]} {WINDOW[-1]} 0.05",
             "wrdata currents.txt i(vsink) i(vsource)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(corner, folder, code):
    """vcp, sink and source currents (A, both positive) over the window."""
    ngspice.run(current_deck(corner, code), folder, "currents")
    table = measure.read_table(folder / "currents.txt")
    vcp, sink, source = table[:, 0], -table[:, 1], table[:, 3]
    if np.any(sink <= 0) or np.any(source <= 0):
        raise ValueError("pump current of the wrong sign")
    return vcp, sink, source


def stage_lines(index, vctrl, vdd):
    return [f"xp{index} vdd 0 ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} late{index} pfd",
            f".nodeset v(xp{index}.upn)={vdd} v(xp{index}.dnn)={vdd}",
            bias_line(f"b{index}", f"ib{index}"),
            f"xc{index} vdd 0 up{index} upb{index} dn{index} dnb{index} ib{index} en icp0 icp1 icp2 icp3"
            f" pump{index} cp",
            f"vq{index} pump{index} vcp{index} 0",
            f"xf{index} vcp{index} vctrl{index} 0 lf",
            f".ic v(vcp{index})={vctrl} v(xf{index}.n1)={vctrl} v(vctrl{index})={vctrl}", ""]


def lock_deck(corner, cases, code, cycles, name):
    """One pfd, pump, filter and bias an instance; ref leads fb by each case's lead."""
    vdd = corner.vdd
    lines = [f"pump at lock {name}", includes(corner), f"vsupply vdd 0 {vdd}", "vpd pd 0 0", f"ven en 0 {vdd}",
             *code_sources(code, vdd), ""]
    for index, case in enumerate(cases):
        lead = case["lead"]
        ref_at = START + max(-lead, 0.0)
        fb_at = START + max(lead, 0.0)
        lines += [f"vr{index} rs{index} 0 pulse(0 {vdd} {ref_at} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"rr{index} rs{index} ref{index} 100",
                  f"vf{index} fs{index} 0 pulse(0 {vdd} {fb_at} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
                  f"rf{index} fs{index} fb{index} 100",
                  *stage_lines(index, case["vctrl"], vdd)]
    stop = START + (cycles - 0.5) * PERIOD
    begin = START + 1.5 * PERIOD
    probes = [f"i(vq{index})" for index in range(len(cases))]
    lines += [".options method=trap", ".control", "save " + " ".join(probes), f"tran 2p {stop} 0 {MAX_STEP}"]
    for index in range(len(cases)):
        lines += [f"meas tran q{index} integ i(vq{index}) from={begin} to={stop}",
                  f"echo \"case{index}_fc = $&q{index}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", (stop - begin) / PERIOD


def lock_runs(corner, folder, cases, code, cycles, name):
    """Net charge into the filter a reference cycle for each case."""
    text, counted = lock_deck(corner, cases, code, cycles, name)
    log = ngspice.run(text, folder, name)
    names = [f"case{index}_fc" for index in range(len(cases))]
    # guard each measure: a failed one keeps its old value, or prints nothing
    found = measure.read_values(log, names)
    return [found[key] / counted for key in names]


def offsets(corner, folder, code, points):
    """Zero-charge phase and charge slope at each vctrl point."""
    results = []
    for vctrl in points:
        # The leads of a point share a run, because the time steps follow all their edges. One
        # run a lead moved the zero-charge phase at 0.3 V by about 1 ps.
        cases = [dict(vctrl=vctrl, lead=lead) for lead in LEADS]
        charges = lock_runs(corner, folder, cases, code, CHARGE_CYCLES, f"offset_{vctrl * 1e3:.0f}mv")
        results.append(dict(vctrl=vctrl, charges=charges, offset=zero_charge_phase(LEADS, charges),
                            slope=charge_slope(LEADS, charges)))
    return results


def window_deck(corner, point, code, name):
    """One detector at its zero-charge phase: the lock cycles, then the window's."""
    vdd = corner.vdd
    errors = [0.0] * WINDOW_FROM + [error for _, error in LATE_CYCLES]
    ref_at = START + max(-point["offset"], 0.0)
    edges = []
    for cycle, error in enumerate(errors):
        rise = ref_at + cycle * PERIOD + point["offset"] + error
        edges += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd}", f"{rise + PERIOD / 2:.6g} {vdd}",
                  f"{rise + PERIOD / 2 + EDGE:.6g} 0"]
    lines = [f"pump at lock and phase window {name}", includes(corner), f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             f"ven en 0 {vdd}", *code_sources(code, vdd), "",
             f"vr0 rs0 0 pulse(0 {vdd} {ref_at} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rr0 rs0 ref0 100",
             "vf0 fs0 0 pwl(0 0 " + " ".join(edges) + ")",
             "rf0 fs0 fb0 100",
             *stage_lines(0, point["vctrl"], vdd)[:-1],
             f"cl0 late0 0 {LATE_LOAD}", ""]
    stop = ref_at + (len(errors) - 0.5) * PERIOD
    probes = "v(vctrl0) v(ref0) v(xp0.sample) v(up0) v(dnb0) v(xp0.pulse) v(late0)"
    lines += [".options method=trap", ".control", "save " + probes, f"tran 2p {stop} 0 {MAX_STEP}",
              f"wrdata {name}.txt " + probes, ".endc", ".end"]
    return "\n".join(lines) + "\n", ref_at


def window_run(corner, folder, code, point):
    """Ripple on vctrl at lock and the phase window's cycles, from one run."""
    name = f"window_{point['vctrl'] * 1e3:.0f}mv"
    text, ref_at = window_deck(corner, point, code, name)
    ngspice.run(text, folder, name)
    t, (vctrl, *waves) = measure.wrdata(folder / f"{name}.txt", 7)
    names = ("ref", "sample", "up", "dnb", "state", "late")
    return lock_and_window(t, vctrl, dict(zip(names, waves)), ref_at, corner.vdd)


def lock_and_window(t, vctrl, waves, ref_at, vdd):
    """Ripple over the last cycles of the lock run, then late_cycles over the window's cycles.

    waves holds what late_cycles reads, over the whole run; ref_at is the first reference edge.
    """
    stop = START + (LOCK_CYCLES - 0.5) * PERIOD
    ripple = tone_amplitude(t, vctrl, FREF, stop - RIPPLE_CYCLES * PERIOD, stop)
    # the window's cycles are read from a quarter period after the reference edge before them
    after = t >= ref_at + (WINDOW_FROM - 0.75) * PERIOD
    late = late_cycles(t[after], {key: wave[after] for key, wave in waves.items()}, LATE_CYCLES, vdd)
    return ripple, late


def window_figures(results):
    """Window, longest locked pulse and late counts over the vctrl points."""
    window = min(result["window"] for result in results)
    pulse = max(result["pulse"] for result in results)
    figures = dict(late_window_ps=window * 1e12, locked_pulse_max_ps=pulse * 1e12,
                   late_margin_ps=(window - pulse) * 1e12,
                   late_clearance_ps=min(result["clearance"] for result in results) * 1e12)
    for kind, name in (("lock", "in_lock"), ("ref_lead", "on_error"), ("fb_lead", "on_fb_lead"), ("slip", "on_slip")):
        figures[f"late_{name}"] = sum(result["counts"][kind][0] for result in results)
        figures[f"late_{name}_cycles"] = sum(result["counts"][kind][1] for result in results)
    return figures


def enable_deck(corner):
    vdd = corner.vdd
    lines = ["pump enable", includes(corner), f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             *code_sources(CODE, vdd),
             f"vens ens 0 pulse(0 {vdd} {ENABLE_AT - 50e-12} 100p 100p 1 2)", "ren ens en 100",
             "vref ref 0 0", "vfb fb 0 0",
             "xp vdd 0 ref fb up upb dn dnb late pfd",
             f".nodeset v(xp.upn)={vdd} v(xp.dnn)={vdd}",
             bias_line("b", "ib"),
             "xc vdd 0 up upb dn dnb ib en icp0 icp1 icp2 icp3 vcp cp",
             "xf vcp vctrl 0 lf",
             f".ic v(vcp)={LOCK_VCTRL} v(xf.n1)={LOCK_VCTRL} v(vctrl)={LOCK_VCTRL}",
             ".options method=trap", ".control",
             "save v(en) v(vcp) v(xc.vd) v(vctrl) @n.xc.xmpsrc.nsg13_lv_pmos[ids] @n.xc.xmnsnk.nsg13_lv_nmos[ids]",
             f"tran 10p {ENABLE_STOP} 0 50p",
             "wrdata enable.txt v(en) v(vcp) v(xc.vd) v(vctrl) @n.xc.xmpsrc.nsg13_lv_pmos[ids]"
             " @n.xc.xmnsnk.nsg13_lv_nmos[ids]",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable(corner, folder):
    """Dummy-node error, current error and vctrl kick after en rises, idle phase detector."""
    ngspice.run(enable_deck(corner), folder, "enable")
    t, (en, vcp, vd, vctrl, source, sink) = measure.wrdata(folder / "enable.txt")
    rise = measure.crossings(t, en, corner.vdd / 2)
    if rise.size != 1:
        raise ValueError(f"en crosses half supply {rise.size} times")
    after = t >= rise[0] + ENABLE_SETTLE
    error = np.max(np.abs(vd[after] - vcp[after]))
    currents_pct = [np.max(np.abs(wave[after] / wave[-1] - 1)) * 100 for wave in (source, sink)]
    before = np.interp(rise[0], t, vctrl)
    kick = worst_signed(vctrl[t >= rise[0]] - before)
    return dict(enable_error_mv=error * 1e3, enable_current_pct=max(currents_pct), enable_kick_mv=kick * 1e3)


def kvco_curve(corner, points):
    runs = oscillator_runs(corner, [dict(band=BAND, cm=CM_CODE, vctrl=vctrl) for vctrl in points], "tuning")
    return [run["frequency"] for run in runs]


# interfaces

def capacitance_deck(corner, code):
    vdd = corner.vdd
    lines = ["pump output capacitance", includes(corner), f"vsupply vdd 0 {vdd}", "vpd pd 0 0", f"ven en 0 {vdd}",
             *code_sources(code, vdd), f"vhold hold 0 dc {LOCK_VCTRL} ac 1", "vsense hold vcp 0", bias_line("b", "ib"),
             "xc vdd 0 0 vdd 0 vdd ib en icp0 icp1 icp2 icp3 vcp cp",
             ".control", "ac lin 1 10meg 10meg", "let c_vcp = imag(i(vsense)) / (2 * pi * 10e6)",
             "echo \"c_vcp = $&c_vcp\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_capacitance(corner, folder, code):
    """Small-signal capacitance of the idle, enabled pump on vcp at 10 MHz (F)."""
    found = measure.read_values(ngspice.run(capacitance_deck(corner, code), folder, "capacitance"), "c_vcp")
    if not 0 < found["c_vcp"] < 10e-12:
        raise ValueError(f"pump output capacitance out of range: {found['c_vcp']!r}")
    return found["c_vcp"]


def characterise(corner, code):
    """Icp at vcp 0.6 V, detector gain and zero-charge phase there, for the loop model.

    c_vcp, the pump's own capacitance on vcp, lies across C2 as well.
    """
    folder = Path(corner.folder) / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    vcp, sink, source = currents(corner, folder, code)
    icp = 0.5 * float(np.interp(LOCK_VCTRL, vcp, sink) + np.interp(LOCK_VCTRL, vcp, source))
    found, = offsets(corner, folder, code, [LOCK_VCTRL])
    return dict(icp=icp, detector_gain=-found["slope"] / icp, offset_s=found["offset"],
                c_vcp=output_capacitance(corner, folder, code))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    arguments = parser.parse_args()
    started = time.monotonic()
    corner = ngspice.corner_from_environment("pump", arguments.corner)
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    folder = corner.folder

    vcp, sink, source = currents(corner, folder, CODE)
    icp = 0.5 * (np.interp(WINDOW, vcp, sink) + np.interp(WINDOW, vcp, source))
    print(f"icp_ua = {np.interp(LOCK_VCTRL, WINDOW, icp) * 1e6:.2f}")
    mismatch = (np.interp(WINDOW, vcp, sink) - np.interp(WINDOW, vcp, source)) / icp * 100
    print(f"mismatch_pct = {worst_signed(mismatch):.2f}")
    print(f"c_vcp_ff = {output_capacitance(corner, folder, CODE) * 1e15:.1f}")

    points = offsets(corner, folder, CODE, WINDOW)
    gains = []
    for point, current in zip(points, icp):
        gain = -point["slope"] / current
        gains.append(gain)
        label = f"{point['vctrl'] * 1e3:.0f}mv"
        print(f"offset_{label}_ps = {point['offset'] * 1e12:.2f}")
        print(f"gain_{label} = {gain:.4f}")
    print(f"offset_ps = {worst_signed([point['offset'] for point in points]) * 1e12:.2f}")
    print(f"detector_gain = {gains[WINDOW.index(LOCK_VCTRL)]:.4f}")
    print(f"detector_gain_worst = {1 + worst_signed(np.array(gains) - 1):.4f}")

    for key, value in enable(corner, folder).items():
        print(f"{key} = {value:.3f}")

    # at lock, each point sits at its own zero-charge phase; the varactors are left off
    # vctrl, which can only raise the ripple
    runs = [window_run(corner, folder, CODE, point) for point in points]
    for key, value in window_figures([late for _, late in runs]).items():
        print(f"{key} = {value:.1f}" if key.endswith("_ps") else f"{key} = {value}")

    frequencies = kvco_curve(corner, WINDOW)
    spurs = []
    for point, (ripple, _), frequency in zip(points, runs, frequencies):
        label = f"{point['vctrl'] * 1e3:.0f}mv"
        kvco = tuning_slope(WINDOW, frequencies, point["vctrl"])
        spurs.append(spur_dbc(kvco, ripple))
        print(f"f_{label}_ghz = {frequency / 1e9:.5f}")
        print(f"kvco_{label}_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"ripple_{label}_uv = {ripple * 1e6:.3f}")
        print(f"spur_{label}_dbc = {spurs[-1]:.2f}")
    print(f"ref_spur_dbc = {max(spurs):.2f}")
    ngspice.print_usage(started)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)

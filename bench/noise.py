"""Noise sources of the loop, measured on transistors for the model's jitter estimate.

Devices are silent in a transient, so the tank's phase noise comes from its impulse
sensitivity (small charge kicks in one oscillator transient) and from .noise of the
core forced to the cycle's bias points. The slow bias nodes reach the tank through
their frequency sensitivity, measured in the same transient, times their .noise spectra.
"""

import numpy as np

from bench import measure, ngspice
from bench.calibration import OSCILLATOR, levels as code_sources

STEP = 4e-12
KICKS = 16
KICK_SPACING = 9
KICK_CURRENT = 2.5e-3
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_CHARGE = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
BIAS_POINTS = 12
NOISE_SWEEP = "dec 5 1k 10g"

# slow bias nodes in the oscillator deck, by their schematic paths inside its oscillator xclk (node()
# names them in the netlist under test); vset reaches the tank only through vctl, so its noise is
# already in vctl's spectrum and it is not summed
SLOW_NODES = {"vset": "vset", "vctl": "vctl", "top_gate": "xvco.vbp",
              "varactor_bias": "xvco.xvar.vgb", "varactor_well": "xvco.xvar.well"}
SUMMED = ("vctl", "top_gate", "varactor_bias", "varactor_well")

# kicks while the oscillator settles, then tones in whole cycles of the window, 2.5 MHz apart from
# 2.5 to 40 MHz, none shared, so that one least-squares fit beside a linear drift separates every
# node's own response. a quadratic drift is nearly collinear with the one-cycle tone.
KICK_START = 25e-9
TONE_START = 70e-9
TONE_WINDOW = 400e-9
TONE_RISE = 10e-9
# the run ends a few cycles after the window, for the edge that closes its last cycle
TONE_TAIL = 1e-9
TONES = {"vctl": (1, 3, 8, 16), "top_gate": (2, 5, 10, 14), "varactor_bias": (4, 6, 11, 15),
         "varactor_well": (7, 9, 12, 13)}
# sixteen tones of 4 mV moved the oscillator's mean frequency by about 13 MHz at ss, so each is
# kept at 2 mV to hold down the products that fall on other tones
TONE_SWING = 2e-3

# a node stepped alone in a settled oscillator, for its DC reading: the varactor gates follow the
# tank's common mode through 10 kohm and the varactor bias recovers over about 100 ns, so the step
# is held 240 ns and read over its last 20 ns
STEP_START = 100e-9
STEP_HOLD = 240e-9
STEP_READ = 20e-9
STEP_SWING = {"varactor_well": 40e-3, "varactor_bias": 10e-3, "top_gate": 10e-3, "vctl": 10e-3, "vset": 10e-3}
STEP_PRECHARGE = 5e-9

# core nodes read in the oscillator deck and forced for .noise in the core deck, by their schematic
# paths inside xclk
CORE_NODES = {"tank_p": "tank_p", "tank_n": "tank_n", "top": "xvco.xcore.top",
              "foot": "xvco.xcore.foot", "vbp": "xvco.vbp", "vctl": "vctl"}

FREF = 156.25e6


def tone_frequencies(name):
    return np.array(TONES[name]) / TONE_WINDOW


def _oscillator(corner, band, cm, vctrl):
    vdd = corner.vdd
    return [corner.includes(),
            f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
            "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
            *OSCILLATOR,
            "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
            "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
            code_sources("b", band, 3, vdd), code_sources("c", cm, 5, vdd),
            f"vtune vtune 0 dc {vctrl} ac 1", "rtune vtune vcp 1", "xlf vcp vctrl 0 lf"]


def node(corner, path):
    """The oscillator deck's name for a net at its schematic path inside xclk, in the netlist under test.

    It raises where the net is missing, since ngspice takes a misspelt inner node as a new,
    unconnected one without a word.
    """
    return corner.net("xclk", "oscillator", path)


def check_inner_nodes(corner):
    """Raise unless the netlist under test still has every inner node these decks reach."""
    for path in list(SLOW_NODES.values()) + list(CORE_NODES.values()):
        node(corner, path)


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {value:.6e}" for t, value in points) + ")"


def node_impedances(corner, band, cm, vctrl, names=SUMMED):
    """Impedance of each named slow node to vss at the operating point: frequencies and |Z| (ohm)."""
    folder = corner.folder / "noise"
    lines = ["slow node impedance", *_oscillator(corner, band, cm, vctrl)]
    lines += [f"iz{index} 0 {node(corner, SLOW_NODES[name])} dc 0 ac 0" for index, name in enumerate(names)]
    lines.append(".control")
    for index, name in enumerate(names):
        lines += [f"alter @iz{index}[acmag]=1", "ac dec 10 1k 100meg",
                  f"wrdata impedance_{index}.txt v({node(corner, SLOW_NODES[name])})", f"alter @iz{index}[acmag]=0"]
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "impedance")
    found = {}
    for index, name in enumerate(names):
        table = measure.read_table(folder / f"impedance_{index}.txt")
        if table.shape[1] != 3:
            raise ValueError(f"impedance_{index}.txt holds {table.shape[1]} columns, not frequency, real and imaginary")
        magnitude = np.hypot(table[:, 1], table[:, 2])
        if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
            raise ValueError(f"node {name} has no finite impedance")
        found[name] = (table[:, 0], magnitude)
    return found


def _at(impedance, frequency):
    points, magnitude = impedance
    return float(np.exp(np.interp(np.log(frequency), np.log(points), np.log(magnitude))))


def step_drive(impedance, on, swing):
    """PWL points of a current that steps a node by swing at on and holds it there.

    A first pulse charges the node's capacitance, taken from its impedance at 40 MHz, so that a
    node with a long time constant (the varactor well's is about 1 us) settles within the hold.
    """
    resistance = _at(impedance, impedance[0][0])
    capacitance = 1 / (2 * np.pi * 40e6 * _at(impedance, 40e6))
    hold = swing / resistance
    tau = resistance * capacitance
    pulse = hold / (1 - np.exp(-STEP_PRECHARGE / tau)) if tau > STEP_PRECHARGE else hold
    return [(0.0, 0.0), (on, 0.0), (on + KICK_EDGE, pulse), (on + STEP_PRECHARGE, pulse),
            (on + STEP_PRECHARGE + KICK_EDGE, hold)]


def tone_drive(impedance, tones):
    """Current of a node's tones for a B source, each tone sized to move the node by TONE_SWING, ramped in.

    Each tone starts as a cosine, which leaves no charge behind on a capacitive node. A B source
    takes the place of a PWL source, whose breakpoint every 0.25 ns cost an extra, first-order step.
    """
    ramp = f"min(max((time - {TONE_START - TONE_RISE:.6e}) / {TONE_RISE:.6e}, 0), 1)"
    terms = [f"{TONE_SWING / _at(impedance, tone):.6e} * cos({2 * np.pi * tone:.9e} * (time - {TONE_START:.6e}))"
             for tone in tones]
    return f"{ramp} * ({' + '.join(terms)})"


def schedule(period):
    """Start of each kick and the run's end."""
    kicks = KICK_START + np.arange(KICKS) * KICK_SPACING * period + np.arange(KICKS) / KICKS * period
    if kicks[-1] + KICK_SPACING * period > TONE_START - TONE_RISE:
        raise ValueError("the kicks run into the tones")
    return kicks, TONE_START + TONE_WINDOW + TONE_TAIL


def sensitivity_deck(corner, band, cm, vctrl, period, impedances):
    """Charge kicks across the tank, then tones into each summed slow node."""
    kicks, stop = schedule(period)
    points = [(0.0, 0.0)]
    for start in kicks:
        points += [(start, 0.0), (start + KICK_EDGE, KICK_CURRENT), (start + KICK_EDGE + KICK_WIDTH, KICK_CURRENT),
                   (start + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    lines = ["oscillator slow-node sensitivity and impulse sensitivity", *_oscillator(corner, band, cm, vctrl),
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             # a current from tank_n into tank_p kicks the differential charge
             f"iisf xclk.tank_n xclk.tank_p {_pwl(points)}"]
    for name in SUMMED:
        lines.append(f"btone_{name} 0 {node(corner, SLOW_NODES[name])} "
                     f"i = {tone_drive(impedances[name], tone_frequencies(name))}")
    probes = [f"v({node(corner, path)})" for path in list(CORE_NODES.values()) + list(SLOW_NODES.values())]
    lines += [".options method=trap", ".control", f"save {' '.join(probes)}",
              f"tran {STEP} {stop} 0 {STEP}", f"wrdata sensitivity.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks


def _edge_fit(edges, groups):
    """An intercept per group of edge indices, one period and one drift term, by least squares."""
    rows, times = [], []
    origin = groups[0][-1]
    for group, indices in enumerate(groups):
        for index in indices:
            row = np.zeros(len(groups) + 2)
            row[group], row[-2], row[-1] = 1.0, index - origin, (index - origin) ** 2
            rows.append(row)
            times.append(edges[index] - edges[origin])
    solution = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)[0]
    return solution[:-2], solution[-2]


def impulse_sensitivity(t, differential, starts):
    """Phase of each kick (rad from the rising zero crossing) and phase shift per charge (rad/C)."""
    edges = measure.crossings(t, differential, 0.0)
    phases, sensitivity = [], []
    for start in starts:
        kick = start + KICK_EDGE + KICK_WIDTH / 2
        before = np.nonzero(edges < start)[0][-6:]
        after = np.nonzero(edges > kick)[0][3:9]
        if before.size < 6 or after.size < 6:
            raise ValueError(f"too few edges around the kick at {start:g} s")
        (early, late), period = _edge_fit(edges, [before, after])
        phases.append(2 * np.pi * ((kick - edges[before[-1]]) / period % 1))
        # later edges are a phase lag
        sensitivity.append(-2 * np.pi * (late - early) / period / KICK_CHARGE)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivity)[order], period


def cycle_means(t, v, edges):
    """Mean of v over each cycle between successive edges."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    return np.diff(np.interp(edges, t, area)) / np.diff(edges)


def tone_phasors(centres, traces, start, window, tones):
    """Phasor of each trace at each tone over whole cycles of the window, beside a linear drift."""
    inside = (centres >= start) & (centres <= start + window)
    if np.count_nonzero(inside) < 200:
        raise ValueError("too few cycles in the tone window")
    x = (centres[inside] - start) / window
    columns = [np.ones_like(x), x]
    for tone in tones:
        columns += [np.cos(2 * np.pi * tone * window * x), np.sin(2 * np.pi * tone * window * x)]
    solution = np.linalg.lstsq(np.column_stack(columns), np.array([trace[inside] for trace in traces]).T,
                               rcond=None)[0][2:]
    return (solution[0::2] + 1j * solution[1::2]).T


def slow_sensitivity(t, differential, voltages):
    """Each summed node's sensitivity (Hz/V) at its tones, and how far it moved.

    A sensitivity is the frequency's phasor over the node's own at the node's own tone: the
    node's whole effect, through whatever other node it moves.
    """
    edges = measure.crossings(t, differential, 0.0)
    if edges.size < 100:
        raise ValueError("too few cycles in the sensitivity run")
    centres = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1 / np.diff(edges)
    means = [cycle_means(t, voltages[name], edges) for name in SUMMED]
    tones = np.concatenate([tone_frequencies(name) for name in SUMMED])
    phasors = tone_phasors(centres, [frequency] + means, TONE_START, TONE_WINDOW, tones)
    found, swing, first = {}, {}, 0
    for index, name in enumerate(SUMMED):
        count = len(TONES[name])
        own = phasors[1 + index][first:first + count]
        if np.any(np.abs(own) < 0.5e-3):
            raise ValueError(f"node {name} moved less than 0.5 mV at a tone: {np.abs(own)}")
        found[name] = dict(frequency=tone_frequencies(name),
                           hertz_per_volt=np.abs(phasors[0][first:first + count] / own))
        swing[name] = np.abs(own)
        first += count
    return found, swing


def oscillator_run(corner, band, cm, vctrl, target):
    """Impulse sensitivity, bias points over a cycle and slow-node sensitivities, from one transient."""
    check_inner_nodes(corner)
    period = 1 / target
    folder = corner.folder / "noise"
    impedances = node_impedances(corner, band, cm, vctrl)
    deck, kicks = sensitivity_deck(corner, band, cm, vctrl, period, impedances)
    ngspice.run(deck, folder, "sensitivity")
    t, columns = measure.wrdata(folder / "sensitivity.txt", len(CORE_NODES) + len(SLOW_NODES))
    core = dict(zip(CORE_NODES, columns[:len(CORE_NODES)]))
    slow = dict(zip(SLOW_NODES, columns[len(CORE_NODES):]))
    differential = core["tank_p"] - core["tank_n"]

    phases, sensitivity, period = impulse_sensitivity(t, differential, kicks)

    # bias points over the last cycle before the tones, the kicks over
    edges = measure.crossings(t, differential, 0.0)
    edges = edges[edges < TONE_START - TONE_RISE]
    if edges.size < 2 or edges[-1] < kicks[-1] + KICK_SPACING * period:
        raise ValueError("no whole cycle between the kicks and the tones")
    times = edges[-2] + np.arange(BIAS_POINTS) / BIAS_POINTS * (edges[-1] - edges[-2])
    bias = {name: np.interp(times, t, wave) for name, wave in core.items()}

    sensitivities, swing = slow_sensitivity(t, differential, slow)
    return dict(phases=phases, sensitivity=sensitivity, carrier=1 / period, bias=bias,
                bias_phases=2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS,
                slow=sensitivities, slow_swing=swing)


def _spectra(folder, name, count):
    spectra = []
    for index in range(count):
        table = measure.read_table(folder / f"{name}_{index}.txt")
        spectra.append(table[:, 1] ** 2)
    return table[:, 0], np.array(spectra)


def core_noise(corner, band, cm, vctrl, bias, carrier):
    """Differential noise current of the tank at each bias point (A^2/Hz), the core forced there.

    Returns the frequencies, the white level at the carrier and the excess above it.
    The coil is run on its own and counted at the carrier only, because at low
    frequencies its series resistance sits across the two forced nodes, a noise current
    that the oscillating tank would shunt through the inductor.
    """
    folder = corner.folder / "noise"
    vdd = corner.vdd
    lines = ["tank noise current at the cycle's bias points", corner.includes(),
             f"vsupply vdd 0 {vdd}", "iib vdd ib 10u",
             # the whole block, its divider's tail off: the divider loads the tank by its gates alone
             "xlc vdd vdd 0 tank_p tank_n vctrl b0 b1 b2 ib vctl vrep vsense ib_div ip in qp qn 0 lcvco",
             "vdivoff ib_div 0 0",
             code_sources("b", band, 3, vdd), f"vtune vctrl 0 {vctrl}",
             "vtp ftp 0 0 ac 1", "vmp ftp tank_p 0", "vtn ftn 0 0", "vmn ftn tank_n 0",
             f"vtop {corner.net('xlc', 'lcvco', 'xcore.top')} 0 0",
             f"vfoot {corner.net('xlc', 'lcvco', 'xcore.foot')} 0 0",
             f"vbias {corner.net('xlc', 'lcvco', 'vbp')} 0 0", "vcmfb vctl 0 0",
             # half the difference of the two currents: the noise that moves the differential charge
             "hp sense mid vmp 0.5", "hn mid 0 vmn -0.5",
             ".control"]
    sources = dict(tank_p="vtp", tank_n="vtn", top="vtop", foot="vfoot", vbp="vbias", vctl="vcmfb")
    for index in range(BIAS_POINTS):
        for name, source in sources.items():
            lines.append(f"alter {source} dc={bias[name][index]:.6f}")
        lines += [f"noise v(sense) vtp {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata core_{index}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "core_noise")
    frequency, spectra = _spectra(folder, "core", BIAS_POINTS)

    lines = ["coil noise current", corner.includes(), "xcoil tank_p tank_n 0 coil",
             "vtp ftp 0 0 ac 1", "vmp ftp tank_p 0", "vtn ftn 0 0", "vmn ftn tank_n 0",
             "hp sense mid vmp 0.5", "hn mid 0 vmn -0.5",
             ".control", f"noise v(sense) vtp {NOISE_SWEEP}", "setplot noise1", "wrdata coil_0.txt onoise_spectrum",
             ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "coil_noise")
    coil_frequency, coil = _spectra(folder, "coil", 1)

    def at_carrier(x, y):
        return np.exp(np.interp(np.log(carrier), np.log(x), np.log(y)))

    white = np.array([at_carrier(frequency, row) for row in spectra])
    excess = spectra - white[:, None]
    return frequency, white + at_carrier(coil_frequency, coil[0]), excess


def slow_node_noise(corner, band, cm, vctrl):
    """Voltage noise of each summed slow node (V^2/Hz) at the oscillator's DC operating point."""
    folder = corner.folder / "noise"
    lines = ["slow bias node noise", *_oscillator(corner, band, cm, vctrl), ".control"]
    for index, name in enumerate(SUMMED):
        lines += [f"noise v({node(corner, SLOW_NODES[name])}) vtune {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata slow_{index}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "slow_noise")
    frequency, spectra = _spectra(folder, "slow", len(SUMMED))
    return frequency, dict(zip(SUMMED, spectra))


def reset_pulse(corner, code, vcp):
    """Longer of the up and down pulses (s) in lock, the detector driving the pump and filter."""
    vdd = corner.vdd
    period = 1 / FREF
    edge = 20e-12
    lines = ["detector reset pulse in lock", corner.includes(),
             f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             f"vref refsrc 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge} {period})", "rref refsrc ref 100",
             f"vfb fbsrc 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge} {period})", "rfb fbsrc fb 100",
             "xpfd vdd 0 ref fb up upb dn dnb late pfd", f".nodeset v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
             f"ven en 0 {vdd}", code_sources("icp", code, 4, vdd),
             "xcp vdd 0 up upb dn dnb ib_cp en icp0 icp1 icp2 icp3 vcp cp", "xlf vcp vctrl 0 lf",
             f".ic v(vcp)={vcp} v(vctrl)={vcp} v(xlf.n1)={vcp}",
             ".options method=trap", ".control", f"tran 5p {1e-9 + 2.5 * period} 0 5p",
             "wrdata pulse.txt v(up) v(dn)", ".endc", ".end"]
    folder = corner.folder / "noise"
    ngspice.run("\n".join(lines) + "\n", folder, "pulse")
    t, (up, dn) = measure.wrdata(folder / "pulse.txt", 2)
    widths = []
    for wave in (up, dn):
        rising = measure.crossings(t, wave, vdd / 2, 1)
        falling = measure.crossings(t, wave, vdd / 2, -1)
        # the second cycle's pulse
        start = 1e-9 + period - period / 4
        rise = rising[rising > start]
        if rise.size == 0:
            raise ValueError("no detector pulse in the second cycle")
        fall = falling[falling > rise[0]]
        if fall.size == 0 or fall[0] - rise[0] > period / 2:
            raise ValueError("the detector pulse does not end within half a period")
        widths.append(fall[0] - rise[0])
    return max(widths)


def pump_noise(corner, code, vcp):
    """Output current noise of the pump (A^2/Hz), both sources on, times the reset pulse's duty."""
    folder = corner.folder / "noise"
    vdd = corner.vdd
    lines = ["pump output current noise", corner.includes(),
             f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0", f"ven en 0 {vdd}",
             code_sources("icp", code, 4, vdd),
             "xcp vdd 0 up upb dn dnb ib_cp en icp0 icp1 icp2 icp3 vcp cp",
             f"vhold hold 0 {vcp} ac 1", "vmeas vcp hold 0", "hsense sense 0 vmeas 1",
             ".control", f"noise v(sense) vhold {NOISE_SWEEP}", "setplot noise1",
             "wrdata pump_0.txt onoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "pump_noise")
    frequency, spectra = _spectra(folder, "pump", 1)
    return frequency, spectra[0] * reset_pulse(corner, code, vcp) * FREF


def driven_run(corner, band, cm, vctrl, name, tones):
    """Sensitivity (Hz/V) of one slow node driven alone at the given tones, and vctl's phasor per volt."""
    tones = np.sort(np.asarray(tones, dtype=float))
    window = 1 / tones[0]
    if not np.allclose(tones * window, np.round(tones * window), atol=1e-6):
        raise ValueError("every tone must be a whole number of the lowest tone's cycles")
    impedance = node_impedances(corner, band, cm, vctrl, (name,))[name]
    driven = node(corner, SLOW_NODES[name])
    lines = [f"{name} driven alone", *_oscillator(corner, band, cm, vctrl),
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)"]
    # each tone starts as a cosine, 20 ns before the window, and runs to the end
    for index, tone in enumerate(tones):
        current = TONE_SWING / _at(impedance, tone)
        lines.append(f"itone{index} 0 {driven} sin(0 {current:.4e} {tone:.6e} {TONE_START - 20e-9:.6e} 0 90)")
    probes = f"v(xclk.tank_p) v(xclk.tank_n) v({driven}) v(xclk.vctl)"
    lines += [".options method=trap", ".control", f"save {probes}",
              f"tran {STEP} {TONE_START + window + 1e-9} 0 {STEP}", f"wrdata driven.txt {probes}", ".endc", ".end"]
    folder = corner.folder / "driven"
    ngspice.run("\n".join(lines) + "\n", folder, "driven")
    t, (tank_p, tank_n, own, vctl) = measure.wrdata(folder / "driven.txt", 4)
    edges = measure.crossings(t, tank_p - tank_n, 0.0)
    centres = 0.5 * (edges[1:] + edges[:-1])
    traces = [1 / np.diff(edges), cycle_means(t, own, edges), cycle_means(t, vctl, edges)]
    hertz, volts, follower = tone_phasors(centres, traces, TONE_START, window, tones)
    if np.any(np.abs(volts) < 1e-3):
        raise ValueError(f"node {name} moved less than 1 mV at a tone: {np.abs(volts)}")
    return tones, np.abs(hertz / volts), follower / volts


def step_run(corner, band, cm, vctrl, name):
    """DC sensitivity (Hz/V) of one slow node stepped alone in a settled oscillator, and its step (V)."""
    impedance = node_impedances(corner, band, cm, vctrl, (name,))[name]
    driven = node(corner, SLOW_NODES[name])
    stop = STEP_START + STEP_HOLD
    lines = [f"{name} stepped alone", *_oscillator(corner, band, cm, vctrl),
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             f"istep 0 {driven} {_pwl(step_drive(impedance, STEP_START, STEP_SWING[name]))}"]
    probes = f"v(xclk.tank_p) v(xclk.tank_n) v({driven})"
    lines += [".options method=trap", ".control", f"save {probes}",
              f"tran {STEP} {stop} 0 {STEP}", f"wrdata step.txt {probes}", ".endc", ".end"]
    folder = corner.folder / "step"
    ngspice.run("\n".join(lines) + "\n", folder, "step")
    t, (tank_p, tank_n, own) = measure.wrdata(folder / "step.txt", 3)
    edges = measure.crossings(t, tank_p - tank_n, 0.0)
    centres = 0.5 * (edges[1:] + edges[:-1])
    frequency, volts = 1 / np.diff(edges), cycle_means(t, own, edges)
    before = (centres >= STEP_START - STEP_READ) & (centres < STEP_START)
    after = (centres >= stop - STEP_READ) & (centres < stop)
    if np.count_nonzero(before) < 20 or np.count_nonzero(after) < 20:
        raise ValueError("too few cycles around the step")
    step = np.mean(volts[after]) - np.mean(volts[before])
    if abs(step) < 2e-3:
        raise ValueError(f"node {name} moved {step * 1e3:.2f} mV on its step")
    return abs((np.mean(frequency[after]) - np.mean(frequency[before])) / step), step


def foot_point(corner, band, cm, vctrl):
    """Mean drain voltage and current of the core's foot and the replica's, and vctl, in the running oscillator.

    The currents are read from the schematic's devices by name, so this runs on the schematic only.
    """
    if node(corner, "xvco.xcore.foot") != "xclk.xvco.xcore.foot":
        raise ValueError("the feet's currents are read from the schematic's devices; run this on the schematic")
    probes = ["v(xclk.xvco.xcore.foot)", "@n.xclk.xvco.xcore.xmf.nsg13_lv_nmos[ids]",
              "v(xclk.xvco.xrep.rfoot)", "@n.xclk.xvco.xrep.xrf.nsg13_lv_nmos[ids]", "v(xclk.vctl)",
              "v(xclk.tank_p)", "v(xclk.tank_n)"]
    lines = ["foot operating point", *_oscillator(corner, band, cm, vctrl),
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             ".options method=trap", ".control", f"save {' '.join(probes)}",
             f"tran {STEP} 100n 0 {STEP}", f"wrdata foot.txt {' '.join(probes)}", ".endc", ".end"]
    folder = corner.folder / "foot"
    ngspice.run("\n".join(lines) + "\n", folder, "foot")
    t, columns = measure.wrdata(folder / "foot.txt", len(probes))
    edges = measure.crossings(t, columns[-2] - columns[-1], 0.0)
    edges = edges[edges > 80e-9]
    if edges.size < 20:
        raise ValueError("the oscillator gave too few cycles from 80 to 100 ns")
    names = ("foot_v", "foot_ma", "replica_foot_v", "replica_foot_ma", "vctl_v")
    return {name: measure.mean(t, wave, edges[0], edges[-1]) for name, wave in zip(names, columns)}


def main():
    import argparse

    parser = argparse.ArgumentParser(description="one slow node driven or stepped alone, or the feet's operating point")
    parser.add_argument("part", choices=("driven", "step", "foot"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--cm", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--node", choices=tuple(SLOW_NODES), default="vctl")
    parser.add_argument("--tones", type=float, nargs="+", default=[2e6, 20e6])
    args = parser.parse_args()
    corner = ngspice.corner_from_environment(f"noise-{args.part}", args.corner)
    if args.part == "driven":
        tones, hertz_per_volt, follower = driven_run(corner, args.band, args.cm, args.vctrl, args.node, args.tones)
        for tone, value, ratio in zip(tones, hertz_per_volt, follower):
            print(f"sensitivity_{args.node}_{tone / 1e3:.0f}khz_mhz_per_v = {value / 1e6:.2f}")
            print(f"vctl_per_{args.node}_{tone / 1e3:.0f}khz = {abs(ratio):.4f}")
    elif args.part == "step":
        hertz_per_volt, step = step_run(corner, args.band, args.cm, args.vctrl, args.node)
        print(f"sensitivity_{args.node}_dc_mhz_per_v = {hertz_per_volt / 1e6:.2f}")
        print(f"step_{args.node}_mv = {step * 1e3:.2f}")
    else:
        for name, value in foot_point(corner, args.band, args.cm, args.vctrl).items():
            scale = 1e3 if name.endswith("_ma") else 1.0
            print(f"{name} = {value * scale:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        import sys

        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)

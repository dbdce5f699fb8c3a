"""Noise sources of the loop, measured on transistors for the model's jitter estimate.

Devices are silent in a transient, so the tank's phase noise comes from its impulse
sensitivity (small charge kicks in one oscillator transient) and from .noise of the
core forced to the cycle's bias points. The slow bias nodes reach the tank through
their frequency sensitivity, fitted in the same transient, times their .noise spectra.
"""

import numpy as np

from bench import measure, ngspice
from model.netlist import expanded, subcircuit
from bench.loop import OSCILLATOR, levels as code_sources

STEP = 4e-12
SINE_START = 30e-9
SINE_WINDOW = 80e-9
KICK_START = SINE_START + SINE_WINDOW + 10e-9
KICKS = 16
KICK_SPACING = 9
KICK_CURRENT = 2.5e-3
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_CHARGE = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
BIAS_POINTS = 12
NOISE_SWEEP = "dec 5 1k 10g"

# slow bias nodes, each driven by a sine current that moves it by a few mV, at its own
# whole number of cycles in the window so that the fits separate them
SLOW_NODES = {
    "vset": ("xclk.vset", 1e-6, 1),
    "vctl": ("xclk.vctl", 4.5e-6, 2),
    "top_gate": ("xclk.xvco.vbp", 20e-6, 3),
    "varactor_bias": ("xclk.xvco.xvar.vgb", 10e-6, 4),
    "varactor_well": ("xclk.xvco.xvar.well", 8e-6, 5),
}

# core nodes forced for .noise, as named in the oscillator deck and in the core deck
CORE_NODES = {"tank_p": "xclk.tank_p", "tank_n": "xclk.tank_n", "top": "xclk.xvco.xcore.top",
              "foot": "xclk.xvco.xcore.foot", "vbp": "xclk.xvco.vbp", "vctl": "xclk.vctl"}

FREF = 156.25e6


def _oscillator(corner, band, cm, vctrl):
    vdd = corner.vdd
    return [corner.includes(),
            f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
            "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
            *OSCILLATOR,
            "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
            "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
            code_sources("b", band, 3, vdd), code_sources("c", cm, 5, vdd),
            f"vtune vtune 0 dc {vctrl} ac 1", "rtune vtune vcp 1", "xlf vcp vctrl 0 lf"]


# inner nodes that the decks reach by name, and the subcircuit that must hold each
INNER_NODES = {"oscillator": ("vset", "vctl", "tank_p", "tank_n"), "lcvco": ("vbp",),
               "vco_core": ("top", "foot"), "varactor": ("vgb", "well")}


def check_inner_nodes(corner):
    """Raise unless the netlist under test still has the inner nodes these decks probe.

    ngspice takes a misspelt inner node as a new, unconnected one without a word.
    """
    text = corner.cells.read_text()
    if not all(f".subckt {name}" in text.lower() for name in INNER_NODES):
        text = expanded(corner.cells) + "\n" + expanded(corner.top)
    for name, nodes in INNER_NODES.items():
        ports, body = subcircuit(text, name)
        present = set(ports) | {token for line in body for token in line.split()[1:]}
        missing = [node for node in nodes if node not in present]
        if missing:
            raise ValueError(f"subcircuit {name} has no node {', '.join(missing)}")


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {value:.6e}" for t, value in points) + ")"


def kick_deck(corner, band, cm, vctrl, period):
    """Sine currents into the slow nodes, then charge kicks across the tank."""
    points = [(0.0, 0.0)]
    starts = []
    for index in range(KICKS):
        start = KICK_START + index * KICK_SPACING * period + index / KICKS * period
        starts.append(start)
        points += [(start, 0.0), (start + KICK_EDGE, KICK_CURRENT), (start + KICK_EDGE + KICK_WIDTH, KICK_CURRENT),
                   (start + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    lines = ["oscillator impulse sensitivity and slow-node sensitivity", *_oscillator(corner, band, cm, vctrl),
             "ikick 0 xclk.tank_p pulse(0 200u 0.1n 10p 10p 50p 1)",
             # a current from tank_n into tank_p kicks the differential charge
             f"iisf xclk.tank_n xclk.tank_p {_pwl(points)}"]
    for index, (node, current, cycles) in enumerate(SLOW_NODES.values()):
        frequency = cycles / SINE_WINDOW
        lines.append(f"islow{index} 0 {node} sin(0 {current:.3e} {frequency:.6e} {SINE_START:.6e} 0 0 {cycles})")
    stop = starts[-1] + KICK_SPACING * period
    probes = [f"v({node})" for node in CORE_NODES.values()] + [f"v({node})" for node, _, _ in SLOW_NODES.values()]
    lines += [".options method=trap", ".control", f"save {' '.join(probes)}",
              f"tran {STEP} {stop} 0 {STEP}", f"wrdata kicks.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", np.array(starts), stop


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


def slow_sensitivity(t, differential, nodes):
    """Hz per V of each slow node: the frequency's phasor at its drive over its own voltage's.

    This is the node's whole effect, through whatever other node it moves (vset reaches
    the tank only through vctl). A node's .noise spectrum also holds the noise of the
    nodes before it, so the sum over nodes counts some noise twice, on the safe side.
    """
    edges = measure.crossings(t, differential, 0.0)
    edges = edges[(edges >= SINE_START) & (edges <= SINE_START + SINE_WINDOW)]
    if edges.size < 100:
        raise ValueError("too few cycles in the slow nodes' window")
    centres = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1 / np.diff(edges)
    voltages = np.array([[measure.mean(t, node, first, last) for first, last in zip(edges[:-1], edges[1:])]
                         for node in nodes])

    # phasors at every drive frequency, beside a cubic for the oscillator's own drift
    x = (centres - centres[0]) / SINE_WINDOW
    drives = [cycles / SINE_WINDOW for _, _, cycles in SLOW_NODES.values()]
    columns = [x ** power for power in range(4)]
    for drive in drives:
        columns += [np.cos(2 * np.pi * drive * centres), np.sin(2 * np.pi * drive * centres)]
    basis = np.column_stack(columns)

    def phasors(trace):
        solution = np.linalg.lstsq(basis, trace, rcond=None)[0][4:]
        return solution[0::2] + 1j * solution[1::2]

    hertz = phasors(frequency)
    own = np.array([phasors(trace)[index] for index, trace in enumerate(voltages)])
    if np.any(np.abs(own) < 1e-3):
        raise ValueError(f"a slow node moved less than 1 mV at its drive: {np.abs(own)}")
    return np.abs(hertz / own), np.abs(own)


def oscillator_run(corner, band, cm, vctrl, target):
    """Impulse sensitivity, bias points over a cycle and slow-node sensitivities, from one transient."""
    check_inner_nodes(corner)
    period = 1 / target
    folder = corner.folder / "noise"
    deck, starts, stop = kick_deck(corner, band, cm, vctrl, period)
    ngspice.run(deck, folder, "kicks")
    t, columns = measure.wrdata(folder / "kicks.txt", len(CORE_NODES) + len(SLOW_NODES))
    core = dict(zip(CORE_NODES, columns[:len(CORE_NODES)]))
    slow = columns[len(CORE_NODES):]
    differential = core["tank_p"] - core["tank_n"]

    phases, sensitivity, period = impulse_sensitivity(t, differential, starts)

    # bias points over the last clean cycle before the first kick
    edges = measure.crossings(t, differential, 0.0)
    edges = edges[edges < starts[0]]
    if edges.size < 2:
        raise ValueError("no whole cycle before the first kick")
    times = edges[-2] + np.arange(BIAS_POINTS) / BIAS_POINTS * (edges[-1] - edges[-2])
    bias = {name: np.interp(times, t, wave) for name, wave in core.items()}

    hz_per_volt, swing = slow_sensitivity(t, differential, slow)
    return dict(phases=phases, sensitivity=sensitivity, carrier=1 / period, bias=bias,
                bias_phases=2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS,
                slow=dict(zip(SLOW_NODES, hz_per_volt)), slow_swing=dict(zip(SLOW_NODES, swing)))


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
             "xcore vdd 0 tank_p tank_n vctl ib vbp vbr vcas vco_core",
             "xvar vdd 0 tank_p tank_n vctrl vbr varactor",
             "xbank 0 tank_p tank_n b0 b1 b2 cap_bank",
             "xsense 0 tank_p tank_n vsense cm_sense",
             code_sources("b", band, 3, vdd), f"vtune vctrl 0 {vctrl}",
             "vtp ftp 0 0 ac 1", "vmp ftp tank_p 0", "vtn ftn 0 0", "vmn ftn tank_n 0",
             "vtop xcore.top 0 0", "vfoot xcore.foot 0 0", "vbias vbp 0 0", "vcmfb vctl 0 0",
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
    """Voltage noise of each slow node (V^2/Hz) at the oscillator's DC operating point."""
    folder = corner.folder / "noise"
    lines = ["slow bias node noise", *_oscillator(corner, band, cm, vctrl), ".control"]
    for index, (node, _, _) in enumerate(SLOW_NODES.values()):
        lines += [f"noise v({node}) vtune {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata slow_{index}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "slow_noise")
    frequency, spectra = _spectra(folder, "slow", len(SLOW_NODES))
    return frequency, dict(zip(SLOW_NODES, spectra))


def reset_pulse(corner, code, vcp):
    """Longer of the up and down pulses (s) in lock, the detector driving the pump and filter."""
    vdd = corner.vdd
    period = 1 / FREF
    edge = 20e-12
    lines = ["detector reset pulse in lock", corner.includes(),
             f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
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
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0", f"ven en 0 {vdd}",
             code_sources("icp", code, 4, vdd),
             "xcp vdd 0 up upb dn dnb ib_cp en icp0 icp1 icp2 icp3 vcp cp",
             f"vhold hold 0 {vcp} ac 1", "vmeas vcp hold 0", "hsense sense 0 vmeas 1",
             ".control", f"noise v(sense) vhold {NOISE_SWEEP}", "setplot noise1",
             "wrdata pump_0.txt onoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "pump_noise")
    frequency, spectra = _spectra(folder, "pump", 1)
    return frequency, spectra[0] * reset_pulse(corner, code, vcp) * FREF

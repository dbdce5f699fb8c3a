"""Cycle-by-cycle plant for the controller's testbench.

The oscillator, divider, preset, common-mode sense and charge-pump loop are stepped
once a reference cycle. Band curves, preset levels and the sensed common mode come
from a case file that bench/cases.py writes from transistor runs at one corner.
"""

import math
import random
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

DIVIDE = 32
R1, C1, C2, R3, C3 = 9e3, 28e-12, 0.6e-12, 20e3, 0.2e-12
ICP_BASE, ICP_STEP = 110e-6, 11e-6
VSET_POLE_HZ = 1e6
SELECTS = ("lo", "mid", "hi")
# the pump's window in the plan, held at every corner
COMPLIANCE = (0.3, 0.9)
LATE_WINDOW = 0.5e-9


@dataclass
class Controls:
    """The controller's outputs as the plant sees them in one reference cycle."""
    pd: int = 1
    cp_en: int = 0
    band: int = 3
    cm_code: int = 16
    icp: int = 5
    sel_lo: int = 0
    sel_mid: int = 0
    sel_hi: int = 0


class Case:
    """Band curves, preset and common-mode tables of one corner."""

    def __init__(self, path):
        path = Path(path)
        data = tomllib.loads(path.read_text())
        self.path = path
        self.corner = data["corner"]
        self.vdd = float(data["vdd"])
        self.vctrl = np.array(data["bands"]["vctrl"], dtype=float)
        self.frequency = np.array(data["bands"]["frequency"], dtype=float)
        if self.frequency.shape != (8, self.vctrl.size) or self.vctrl.size < 3:
            raise ValueError(f"{path}: band curves must give 8 bands at 3 or more vctrl points")
        if not np.all(np.diff(self.vctrl) > 0):
            raise ValueError(f"{path}: vctrl points are not increasing")
        self.preset = {name: float(data["preset"][name]) for name in SELECTS}
        self.preset_resistance = dict(zip(SELECTS, map(float, data["preset"]["resistance"])))
        common_mode = data["common_mode"]
        self.codes = np.array(common_mode["code"], dtype=int)
        self.vsense = np.array(common_mode["vsense"], dtype=float)
        self.vtarget = float(common_mode["vtarget"])
        if not np.array_equal(self.codes, np.arange(32)) or self.vsense.size != 32:
            raise ValueError(f"{path}: the common-mode table must hold codes 0 to 31")

    @classmethod
    def corner_file(cls, corner):
        return cls(CASES / f"plant_{corner}.toml")


class Oscillator:
    """VCO frequency against band and vctrl: a parabola through the band's points, straight beyond them."""

    def __init__(self, case, kvco_scale=1.0):
        self.low, self.high = float(case.vctrl[0]), float(case.vctrl[-1])
        self.centre = float(case.vctrl[len(case.vctrl) // 2])
        self.kvco_scale = kvco_scale
        self.fits = [np.polyfit(case.vctrl, row, 2) for row in case.frequency]

    def curve(self, band, vctrl):
        a, b, c = self.fits[band]
        clipped = min(max(vctrl, self.low), self.high)
        slope = 2 * a * clipped + b
        return a * clipped * clipped + b * clipped + c + slope * (vctrl - clipped)

    def frequency(self, band, vctrl):
        centre = self.curve(band, self.centre)
        return centre + self.kvco_scale * (self.curve(band, vctrl) - centre)

    def kvco(self, band, vctrl, dv=1e-3):
        return (self.frequency(band, vctrl + dv) - self.frequency(band, vctrl - dv)) / (2 * dv)


class Filter:
    """R1 C1 shunt, C2 on vcp, R3 C3 to vctrl; the preset drives vctrl through its own resistance.

    States are (v1, vcp, vctrl). The pump current u is held over each of SUBSTEPS equal
    parts of a reference period, and runs of equal current are stepped exactly by
    matrix exponentials of the state augmented with the preset level and u.

    The pump gives no current past the edge of its compliance, so the pump alone never
    takes a node outside it. A node that is already outside, as at power-up, is free to return.
    """

    SUBSTEPS = 32

    def __init__(self, period, preset_resistance, compliance=COMPLIANCE):
        self.period = period
        self.compliance = compliance
        self.substep = period / self.SUBSTEPS
        self.steps = {None: self._steps(None)}
        for name, resistance in preset_resistance.items():
            self.steps[name] = self._steps(resistance)

    def _steps(self, preset_resistance):
        g = 0.0 if preset_resistance is None else 1.0 / preset_resistance
        a = np.array([[-1 / (R1 * C1), 1 / (R1 * C1), 0, 0, 0],
                      [1 / (R1 * C2), -1 / (R1 * C2) - 1 / (R3 * C2), 1 / (R3 * C2), 0, -1 / C2],
                      [0, 1 / (R3 * C3), -1 / (R3 * C3) - g / C3, g / C3, 0],
                      [0, 0, 0, 0, 0],
                      [0, 0, 0, 0, 0]])
        one = expm(a * self.substep)
        powers, m = [None], np.eye(5)
        for _ in range(self.SUBSTEPS):
            m = one @ m
            powers.append(m[:3].tolist())
        return powers

    def step(self, state, preset_name, preset_level, runs):
        """Advance by runs of (substeps, pump current out of vcp) covering the period."""
        powers = self.steps[preset_name]
        low, high = self.compliance
        nodes = tuple(state)
        for count, current in runs:
            # pump current one substep at a time, so that it stops within a substep of the edge
            pieces = [(count, 0.0)] if current == 0.0 else [(1, current)] * count
            for length, level in pieces:
                vcp = nodes[1]
                if (level > 0 and vcp <= low) or (level < 0 and vcp >= high):
                    level = 0.0
                x = (*nodes, preset_level, level)
                moved = [sum(row[column] * x[column] for column in range(5)) for row in powers[length]]
                nodes = tuple(min(max(value, min(before, low)), max(before, high))
                              for value, before in zip(moved, nodes))
        return nodes


class Plant:
    """Oscillator, divider, preset, common-mode sense and charge-pump loop at one corner.

    Phase is counted in divider cycles. Each call to step() advances one reference
    period and returns the divider's rising edges in that period, as times after the
    reference edge, the comparator's decision for the next edge and the PFD's late flag
    for the period.
    """

    def __init__(self, case, fref, kvco_scale=1.0, icp_scale=1.0, detector_gain=1.0, jitter=2e-12,
                 comparator_offset=0.0, seed=1):
        self.case = case
        self.fref = fref
        self.period = 1.0 / fref
        self.oscillator = Oscillator(case, kvco_scale)
        self.filter = Filter(self.period, case.preset_resistance)
        self.icp_scale = icp_scale
        self.detector_gain = detector_gain
        self.jitter = jitter
        self.comparator_offset = comparator_offset
        self.random = random.Random(seed)
        self.vset_decay = math.exp(-2 * math.pi * VSET_POLE_HZ * self.period)

        self.nodes = (0.0, 0.0, 0.0)
        self.cycles = 0
        self.phase = 0.0
        self.pfd_state = 0
        self.vsense_table = [float(value) for value in case.vsense]
        self.vsense = self.vsense_table[16]

        # faults and disturbances for test cases
        self.comparator_stuck = None
        self.ripple = None
        self.railed = None
        self.preset_error_hz = {name: 0.0 for name in SELECTS}
        self.extra_edges = 0
        self.swallowed_edges = 0
        self.stopped = False

    @property
    def vctrl(self):
        return self.nodes[2]

    def pump_current(self, code):
        return (ICP_BASE + ICP_STEP * code) * self.icp_scale

    def vco_frequency(self, controls):
        if self.railed is not None and controls.cp_en:
            return DIVIDE * self.fref * (1 + self.railed)
        frequency = self.oscillator.frequency(controls.band, self.vctrl)
        for name in SELECTS:
            if getattr(controls, f"sel_{name}"):
                frequency += self.preset_error_hz[name]
        return frequency

    def set_ripple(self, amplitude, frequency, phase=0.0):
        """A sinusoid on the sensed common mode, as the comparator samples it at its reference-edge decisions."""
        if not (math.isfinite(amplitude) and amplitude >= 0 and math.isfinite(frequency) and frequency > 0
                and math.isfinite(phase)):
            raise ValueError(f"ripple of {amplitude} V at {frequency} Hz, phase {phase}")
        self.ripple = (amplitude, frequency, phase)

    def sensed(self, time):
        """Sensed common mode at time after the first step, with the ripple."""
        if self.ripple is None:
            return self.vsense
        amplitude, frequency, phase = self.ripple
        return self.vsense + amplitude * math.sin(2 * math.pi * frequency * time + phase)

    def add_edges(self, count):
        """The divider gives count extra edges, one a period in mid-period, as after an upset."""
        self.extra_edges += count

    def swallow_edges(self, count):
        """The divider loses its next count edges, one a period, and keeps its phase."""
        self.swallowed_edges += count

    def late(self, edges):
        """The PFD's window decision: up or down still set LATE_WINDOW after the reference edge.

        A feedback edge that lags by more than the window leaves up set. A leading edge has
        set down before the reference edge, which resets the PFD 80 to 130 ps later, so a
        leading cycle is never late.
        Down is still set only when a second feedback edge follows inside the window.
        """
        state = 0 if self.pfd_state == -1 else 1
        for edge in edges:
            if edge > LATE_WINDOW:
                break
            state = 0 if state == 1 else -1
        return int(state != 0)

    def _pump_runs(self, edges, current):
        """Runs of (substeps, current) over the period from the tri-state PFD, up while the reference leads."""
        substeps = self.filter.SUBSTEPS
        scale = substeps / self.period
        events = sorted([(0.0, 1)] + [(edge, -1) for edge in edges])
        share = {}
        time, state = 0.0, self.pfd_state
        for when, kind in events + [(self.period, 0)]:
            if state and when > time:
                start, stop = time * scale, when * scale
                first, last = min(int(start), substeps - 1), min(int(stop), substeps - 1)
                for index in range(first, last + 1):
                    overlap = min(stop, index + 1) - max(start, index)
                    if overlap > 0:
                        share[index] = share.get(index, 0.0) + state * overlap
            time = when
            if kind == 1:
                state = 0 if state == -1 else 1
            elif kind == -1:
                state = 0 if state == 1 else -1
        self.pfd_state = state

        runs, index = [], 0
        for busy in sorted(share):
            if busy > index:
                runs.append([busy - index, 0.0])
            level = share[busy] * current
            if runs and runs[-1][1] == level and level != 0.0:
                runs[-1][0] += 1
            else:
                runs.append([1, level])
            index = busy + 1
        if index < substeps:
            runs.append([substeps - index, 0.0])
        return runs

    def step(self, controls):
        edges = []
        if not controls.pd and not self.stopped:
            rate = self.vco_frequency(controls) / DIVIDE
            first = math.ceil(self.phase)
            advance = rate * self.period
            n = first
            while n < self.phase + advance:
                edges.append((n - self.phase) / rate)
                n += 1
            self.phase += advance
            if self.extra_edges and len(edges) < 2:
                edges = sorted(edges + [0.5 * self.period])
                self.extra_edges -= 1
            if self.swallowed_edges and edges:
                edges = edges[1:]
                self.swallowed_edges -= 1
            # keep the phase small; only its fraction sets the edge times
            whole = math.floor(self.phase)
            self.phase -= whole

        late = self.late(edges)

        # up pulls vctrl down, against the negative KVCO
        if controls.cp_en and not controls.pd:
            runs = self._pump_runs(edges, self.pump_current(controls.icp) * self.detector_gain)
        else:
            self._pump_runs(edges, 0.0)
            self.pfd_state = 0
            runs = [(self.filter.SUBSTEPS, 0.0)]

        select = None
        for name in SELECTS:
            if getattr(controls, f"sel_{name}"):
                select = name
        level = self.case.preset[select] if select else 0.0
        self.nodes = self.filter.step(self.nodes, select, level, runs)

        # sensed tank common mode behind the vset filter, decided at the period's closing edge
        target = self.vsense_table[controls.cm_code]
        self.vsense = target + (self.vsense - target) * self.vset_decay
        self.cycles += 1
        if self.comparator_stuck is not None:
            cm_hi = self.comparator_stuck
        else:
            cm_hi = int(self.sensed(self.cycles * self.period) > self.case.vtarget + self.comparator_offset)

        shown = [edge + self.random.gauss(0.0, self.jitter) for edge in edges] if self.jitter else edges
        return shown, cm_hi, late

    def count_error_hz(self, counts, window):
        """VCO frequency that moves a divider count over window reference cycles by counts."""
        return counts * DIVIDE * self.fref / window

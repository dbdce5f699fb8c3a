"""Closes the controller's loops around the plant, one reference cycle at a time."""

import json
import os
from pathlib import Path

from cocotb.triggers import FallingEdge

from model.plant import DIVIDE, Case, Controls, Plant

FB_WIDTH_PS = 100

CTRL, BAND, CMCODE, ICP, STATUS, LOCKCFG, WINDOWS, ID = range(8)
ENABLE, START, AUTO_RECAL, BAND_MANUAL, CM_MANUAL, ICP_MANUAL = (1 << bit for bit in range(6))
BUSY, DONE, LOCK, LOL, BAND_FAIL, CM_FAIL, GAIN_FAIL, TIMEOUT = (1 << bit for bit in range(8))

GAIN_TARGET = 46 * 8
GAIN_WINDOW = 1024
PAIR_WINDOW = 2048


def decode(word):
    return Controls(pd=word & 1, cp_en=(word >> 1) & 1, band=(word >> 2) & 7, cm_code=(word >> 5) & 31,
                    icp=(word >> 10) & 15, sel_lo=(word >> 14) & 1, sel_mid=(word >> 15) & 1,
                    sel_hi=(word >> 16) & 1), (word >> 17) & 1, (word >> 18) & 1


class Tally:
    """Checks and cases of the whole run, written out for bench/logic.py."""

    def __init__(self):
        self.checks = 0
        self.failures = []
        self.cases = []
        self.figures = {}

    def check(self, case, name, condition, detail=""):
        self.checks += 1
        if not condition:
            self.failures.append(f"{case}: {name} {detail}")
            print(f"FAILED {case}: {name} {detail}")
        return bool(condition)

    def save(self):
        path = os.environ.get("LOGIC_SUMMARY")
        if not path:
            raise RuntimeError("LOGIC_SUMMARY is not set")
        Path(path).write_text(json.dumps(dict(checks=self.checks, failures=self.failures, cases=self.cases,
                                              figures=self.figures), indent=1))


TALLY = Tally()


class Harness:
    """The plant runs two reference cycles ahead of the RTL, so that edges jittered across a
    reference edge can still be handed to the right cycle."""

    def __init__(self, dut, case, fref=156.25e6, **plant_options):
        self.dut = dut
        self.period_ps = round(1e12 / fref)
        self.fref = 1e12 / self.period_ps
        self.plant = Plant(case, self.fref, **plant_options)
        self.case = case
        self.cycle = 0
        self.plant_cycle = 0
        self.queue = []
        self.controls = Controls()
        self.lock = 0
        self.lol = 0
        self.decoded = {}
        self.near_edges = 0
        self.watchers = []
        self.late_by_cycle = {}
        # the plant's own record of the cycles handed to the RTL
        self.edges_driven = 0
        self.late_cycles = 0
        self.last_late = None

    async def reset(self):
        dut = self.dut
        dut.ref_period.value = self.period_ps
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.plant_drive.value = 0
        for _ in range(4):
            await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        await FallingEdge(dut.clk_ref)
        # the plant starts two cycles ahead
        self._plant_step()
        self._plant_step()

    def _plant_step(self):
        edges, cm_hi, late = self.plant.step(self.controls)
        start = self.plant_cycle * self.period_ps
        for edge in edges:
            self.queue.append(start + edge * 1e12)
        self.cm_hi = cm_hi
        self.late_by_cycle[self.plant_cycle] = late
        self.plant_cycle += 1

    def _drive(self):
        start = (self.cycle + 1) * self.period_ps
        stop = start + self.period_ps
        window = [time for time in self.queue if time < stop]
        self.queue = [time for time in self.queue if time >= stop]
        offsets = []
        for time in window:
            offset = round(time - start)
            if abs(offset) < 5 or abs(offset - self.period_ps) < 5:
                self.near_edges += 1
            offsets.append(min(max(offset, 1), self.period_ps - FB_WIDTH_PS - 1))
        if len(offsets) > 3:
            raise RuntimeError(f"{len(offsets)} divider edges in one reference cycle")
        if any(later - earlier <= FB_WIDTH_PS for earlier, later in zip(offsets, offsets[1:])):
            raise RuntimeError("two divider edges closer than the pulse width")
        times = offsets + [0] * (3 - len(offsets))
        late = self.late_by_cycle.pop(self.cycle + 1)
        self.edges_driven += len(offsets)
        if late:
            self.late_cycles += 1
            self.last_late = self.cycle + 1
        self.dut.plant_drive.value = ((late << 42) | (self.cm_hi << 41) | (len(offsets) << 39) | (times[2] << 26)
                                      | (times[1] << 13) | times[0])

    async def step(self):
        """One reference cycle: read the controller, step the plant, hand over the next cycle's edges."""
        await FallingEdge(self.dut.clk_ref)
        word = self.dut.controls.value.to_unsigned()
        decoded = self.decoded.get(word)
        if decoded is None:
            decoded = self.decoded[word] = decode(word)
        self.controls, self.lock, self.lol = decoded
        self._plant_step()
        self._drive()
        self.cycle += 1
        for watcher in self.watchers:
            watcher(self)

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles; return the cycle count at which until() held, else None."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return self.cycle
        return None

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.step()
        dut.reg_we.value = 0
        await self.step()

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        return self.dut.reg_rdata.value.to_unsigned()

    def microseconds(self, cycles):
        return cycles * self.period_ps * 1e-6

    # the plant's answers, for checks
    def band_error_hz(self, band):
        return abs(self.plant.oscillator.frequency(band, self.case.preset["mid"]) - DIVIDE * self.fref)

    def nearest_bands(self, tolerance_hz):
        errors = [self.band_error_hz(band) for band in range(8)]
        best = min(errors)
        return {band for band, error in enumerate(errors) if error <= best + tolerance_hz}

    def count_step_hz(self, window):
        return DIVIDE * self.fref / window


def load_case(corner):
    return Case.corner_file(corner)

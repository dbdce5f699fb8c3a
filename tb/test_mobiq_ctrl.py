"""Self-checking cases of mobiq_ctrl closed around the plant."""

import cocotb
import numpy as np

from harness import (AUTO_RECAL, BAND, BAND_FAIL, BAND_MANUAL, CM_FAIL, CM_MANUAL, CMCODE, CTRL, DONE,
                     ENABLE, GAIN_FAIL, GAIN_TARGET, GAIN_WINDOW, ICP, ICP_MANUAL, ID, LOCK, LOCKCFG, LOL,
                     PAIR_WINDOW, START, STATUS, TALLY, TIMEOUT, WINDOWS, Harness, load_case)

# 0.5 MHz steps from the bottom of the reference range, and its top
SWEEP = [*np.round(np.arange(153.1e6, 159.4e6, 0.5e6), -3), 159.4e6]
COLD_START_LIMIT = 40000
# the band search ends within about 7000 reference cycles with the default windows
FAIL_CYCLES = 9000
LOCK_WINDOW = 64
FAILS = BAND_FAIL | CM_FAIL | GAIN_FAIL | TIMEOUT


def tt_codes():
    """The tt case and the cm code nearest its comparator threshold."""
    case = load_case("tt")
    errors = [abs(case.vsense[code] - case.vtarget) for code in range(32)]
    return case, int(np.argmin(errors))


async def start(harness, control=0):
    await harness.reset()
    await harness.write(CTRL, ENABLE | START | control)
    return harness.cycle


async def manual_start(dut, case, cm_code):
    """Started at tt on the calibrated codes, set by hand."""
    harness = Harness(dut, case)
    await harness.reset()
    await harness.write(BAND, min(range(8), key=harness.band_error_hz))
    await harness.write(CMCODE, 0x40 | cm_code)
    await harness.write(ICP, 0x20 | 5)
    await harness.write(CTRL, ENABLE | START | BAND_MANUAL | CM_MANUAL | ICP_MANUAL)
    return harness


async def manual_lock(dut, case_name):
    """Locked at tt on the calibrated codes, for the lock-detect cases."""
    harness = await manual_start(dut, *tt_codes())
    locked = await harness.run(8000, until=lambda h: h.lock)
    TALLY.check(case_name, "locks on the manual codes", locked is not None)
    return harness


def finish(case_name):
    TALLY.cases.append(case_name)


def check_calibration(harness, case_name):
    """Band nearest the target at sel_mid, cm code nearest vtarget, pump code by the gain rule."""
    case, controls = harness.case, harness.controls
    nearest = harness.nearest_bands(2 * harness.count_step_hz(PAIR_WINDOW))
    TALLY.check(case_name, "band is the nearest", controls.band in nearest,
                f"band {controls.band}, nearest {sorted(nearest)}")
    check_cm_code(harness, case_name, controls.cm_code)
    ratio = loop_gain_ratio(harness, controls.icp)
    TALLY.check(case_name, "loop gain within 25 % of target", 0.75 <= ratio <= 1.25, f"ratio {ratio:.3f}")


def check_cm_code(harness, case_name, code, offset=0.0, label=""):
    """The code nearest the comparator's threshold, unless the two nearest are within 0.15 LSB of a tie."""
    case = harness.case
    step = float(np.mean(np.diff(case.vsense)))
    errors = np.abs(case.vsense - case.vtarget - offset)
    TALLY.check(case_name, f"cm code is the nearest for {offset * 1e3:+.0f} mV{label}",
                errors[code] <= errors.min() + 0.15 * step,
                f"code {code} leaves {errors[code] * 1e3:.1f} mV, best {errors.min() * 1e3:.1f} mV")


def loop_gain_ratio(harness, code):
    """(code + 10) x the plant's true count difference over the target."""
    oscillator, preset = harness.plant.oscillator, harness.case.preset
    band = harness.controls.band
    spread = oscillator.frequency(band, preset["lo"]) - oscillator.frequency(band, preset["hi"])
    return (code + 10) * spread / harness.count_step_hz(GAIN_WINDOW) / GAIN_TARGET


@cocotb.test()
async def registers(dut):
    case_name = "registers"
    case, _ = tt_codes()
    harness = Harness(dut, case)
    await harness.reset()
    TALLY.check(case_name, "ID", await harness.read(ID) == 0x51)
    TALLY.check(case_name, "STATUS idle", await harness.read(STATUS) == 0)
    TALLY.check(case_name, "CMCODE default", await harness.read(CMCODE) == 0x50)
    TALLY.check(case_name, "pd high when disabled", harness.controls.pd == 1)
    finish(case_name)


async def cold_start(dut, corner):
    case_name = f"cold_start_{corner}"
    harness = Harness(dut, load_case(corner))
    began = await start(harness)
    locked = await harness.run(COLD_START_LIMIT, until=lambda h: h.lock)
    status = await harness.read(STATUS)
    TALLY.check(case_name, "locks", locked is not None)
    TALLY.check(case_name, "no fail flag", status & FAILS == 0, f"STATUS {status:#04x}")
    TALLY.check(case_name, "no lol", not status & LOL, f"STATUS {status:#04x}")
    TALLY.check(case_name, "done", status & DONE, f"STATUS {status:#04x}")
    check_calibration(harness, case_name)
    if locked is not None:
        TALLY.figures[f"{case_name}_us"] = harness.microseconds(locked - began)
        dut._log.info(f"{case_name}: lock after {harness.microseconds(locked - began):.1f} us, band "
                      f"{harness.controls.band}, cm {harness.controls.cm_code}, icp {harness.controls.icp}")
    finish(case_name)


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start(dut, "ff")


def runs(values):
    """(value, length) of each run of equal values, in order."""
    found = []
    for value in values:
        if found and found[-1][0] == value:
            found[-1][1] += 1
        else:
            found.append([value, 1])
    return [tuple(run) for run in found]


@cocotb.test()
async def start_step_codes(dut):
    """The start step at the top cm code, then the trim from 16 with its first reading after two waits."""
    case_name = "start_step_codes"
    harness = Harness(dut, load_case("tt"))
    await harness.reset()
    trace = []
    harness.watchers.append(lambda h: trace.append((h.controls.pd, h.controls.cm_code)))
    await harness.write(CTRL, ENABLE | START)
    await harness.run(800)
    codes = runs([code for pd, code in trace if pd == 0])
    TALLY.check(case_name, "pd falls", len(codes) >= 3, f"code runs {codes[:4]}")
    if len(codes) >= 3:
        (first, first_cycles), (trial, trial_cycles), (_, second_cycles) = codes[:3]
        TALLY.check(case_name, "start step at code 31 for 256 cycles", first == 31 and abs(first_cycles - 256) <= 1,
                    f"code {first} for {first_cycles} cycles")
        TALLY.check(case_name, "first trial at code 16 for two step waits", trial == 16 and abs(trial_cycles - 256) <= 1,
                    f"code {trial} for {trial_cycles} cycles")
        TALLY.check(case_name, "next trial for one step wait", abs(second_cycles - 128) <= 1,
                    f"{second_cycles} cycles")
    finish(case_name)


@cocotb.test()
async def cm_trim_offsets(dut):
    """Comparator thresholds moved in fractions of a code, so the half-LSB step rounds both ways."""
    case_name = "cm_trim_offsets"
    case, _ = tt_codes()
    for offset in (-0.013, -0.006, 0.0, 0.004, 0.009, 0.016):
        harness = Harness(dut, case, comparator_offset=offset)
        await harness.reset()
        await harness.write(BAND, min(range(8), key=harness.band_error_hz))
        await harness.write(ICP, 0x20 | 5)
        await harness.write(CTRL, ENABLE | START | BAND_MANUAL | ICP_MANUAL)
        closed = await harness.run(6000, until=lambda h: h.controls.cp_en)
        TALLY.check(case_name, f"trim ends for {offset * 1e3:+.0f} mV", closed is not None)
        check_cm_code(harness, case_name, harness.controls.cm_code, offset)
    finish(case_name)


@cocotb.test()
async def cold_start_short_windows(dut):
    """Shortest count windows and preset wait, for the cold-start time they allow."""
    case_name = "cold_start_short_windows"
    harness = Harness(dut, load_case("tt"))
    await harness.reset()
    await harness.write(WINDOWS, 0x00)
    await harness.write(LOCKCFG, 0x2E)
    await harness.write(ICP, 0x05)
    began = harness.cycle
    await harness.write(CTRL, ENABLE | START)
    locked = await harness.run(COLD_START_LIMIT, until=lambda h: h.lock)
    status = await harness.read(STATUS)
    TALLY.check(case_name, "locks", locked is not None)
    TALLY.check(case_name, "no fail flag", status & FAILS == 0, f"STATUS {status:#04x}")
    nearest = harness.nearest_bands(2 * harness.count_step_hz(512))
    TALLY.check(case_name, "band is the nearest", harness.controls.band in nearest,
                f"band {harness.controls.band}, nearest {sorted(nearest)}")
    if locked is not None:
        TALLY.figures[f"{case_name}_us"] = harness.microseconds(locked - began)
    finish(case_name)


async def reference_sweep(dut, corner):
    case_name = f"reference_sweep_{corner}"
    case = load_case(corner)
    for fref in SWEEP:
        harness = Harness(dut, case, fref=fref)
        await start(harness)
        # the band is final once the gain trim moves the preset to sel_lo
        picked = await harness.run(20000, until=lambda h: h.controls.sel_lo)
        status = await harness.read(STATUS)
        label = f"at {fref / 1e6:.1f} MHz"
        TALLY.check(case_name, f"band search ends {label}", picked is not None)
        TALLY.check(case_name, f"no band_fail {label}", not status & BAND_FAIL, f"STATUS {status:#04x}")
        nearest = harness.nearest_bands(2 * harness.count_step_hz(PAIR_WINDOW))
        TALLY.check(case_name, f"nearest band {label}", harness.controls.band in nearest,
                    f"band {harness.controls.band}, nearest {sorted(nearest)}")
    finish(case_name)


@cocotb.test()
async def reference_sweep_tt(dut):
    await reference_sweep(dut, "tt")


@cocotb.test()
async def reference_sweep_ss(dut):
    await reference_sweep(dut, "ss")


@cocotb.test()
async def reference_sweep_ff(dut):
    await reference_sweep(dut, "ff")


async def railed(dut, offset):
    case_name = f"railed_{offset * 100:g}_pct"
    case, cm_code = tt_codes()
    harness = Harness(dut, case)
    harness.plant.railed = offset
    await harness.reset()
    band = min(range(8), key=harness.band_error_hz)
    await harness.write(BAND, band)
    await harness.write(CMCODE, 0x40 | cm_code)
    await harness.write(ICP, 0x20 | 5)
    await harness.write(CTRL, ENABLE | START | BAND_MANUAL | CM_MANUAL | ICP_MANUAL)
    seen = []
    harness.watchers.append(lambda h: seen.append(1) if h.lock else None)
    await harness.run(3000, until=lambda h: h.controls.cp_en)
    await harness.run(300 * LOCK_WINDOW)
    status = await harness.read(STATUS)
    TALLY.check(case_name, "lock never asserted", not seen)
    TALLY.check(case_name, "lock low", not status & LOCK, f"STATUS {status:#04x}")
    TALLY.check(case_name, "lol high", status & LOL, f"STATUS {status:#04x}")
    finish(case_name)


@cocotb.test()
async def railed_small(dut):
    await railed(dut, 0.002)


@cocotb.test()
async def railed_large(dut):
    await railed(dut, -0.01)


async def slip(dut, auto):
    case_name = "slip_recalibrate" if auto else "slip_requalify"
    case, cm_code = tt_codes()
    harness = Harness(dut, case)
    await harness.reset()
    await harness.write(ICP, 0x20 | 5)
    await harness.write(CTRL, ENABLE | START | (AUTO_RECAL if auto else 0))
    locked = await harness.run(COLD_START_LIMIT, until=lambda h: h.lock)
    TALLY.check(case_name, "locks first", locked is not None)
    await harness.run(20 * LOCK_WINDOW)

    # two extra divider edges, as after an upset
    harness.plant.add_edges(2)
    lost = await harness.run(4 * LOCK_WINDOW, until=lambda h: h.lol)
    TALLY.check(case_name, "lol within four windows", lost is not None)
    TALLY.check(case_name, "lock drops with lol", not harness.lock)
    if auto:
        restarted = await harness.run(100, until=lambda h: h.controls.sel_mid and not h.controls.cp_en)
        TALLY.check(case_name, "recalibration restarts with the preset", restarted is not None)
    relocked = await harness.run(COLD_START_LIMIT, until=lambda h: h.lock)
    TALLY.check(case_name, "locks again", relocked is not None)
    if relocked is not None and lost is not None and not auto:
        windows = (relocked - lost) / LOCK_WINDOW
        TALLY.check(case_name, "requalifies over 16 to 20 windows", 16 <= windows <= 20, f"{windows:.1f} windows")
    status = await harness.read(STATUS)
    TALLY.check(case_name, "lol sticky", status & LOL, f"STATUS {status:#04x}")
    await harness.write(STATUS, LOL)
    status = await harness.read(STATUS)
    TALLY.check(case_name, "lol cleared by writing 1", not status & LOL and status & LOCK, f"STATUS {status:#04x}")
    finish(case_name)


@cocotb.test()
async def slip_requalify(dut):
    await slip(dut, auto=False)


@cocotb.test()
async def slip_recalibrate(dut):
    await slip(dut, auto=True)


@cocotb.test()
async def locked_long(dut):
    case_name = "locked_10000_windows"
    harness = await manual_lock(dut, case_name)
    dropped = []
    harness.watchers.append(lambda h: dropped.append(h.cycle) if (h.lol or not h.lock) else None)
    near = harness.near_edges
    await harness.run(10000 * LOCK_WINDOW)
    TALLY.check(case_name, "no lol and lock held", not dropped, f"first drop at cycle {dropped[:1]}")
    # edges within 5 ps of the reference edge read either side of it
    TALLY.check(case_name, "readings on both sides of the edge", harness.near_edges - near > 10000,
                f"{harness.near_edges - near} edges near the reference edge")
    finish(case_name)


# lock-window cycle at which the disturbance is handed to the plant, two cycles ahead of the RTL
LOCKED_TIMINGS = (0, 16, 32, 48, 60, 61, 62, 63)
QUALIFYING_TIMINGS = (8, 63)
QUALIFY_WINDOWS = 16


def disturb(harness, kind, count):
    if kind == "swallowed":
        harness.plant.swallow_edges(count)
    else:
        harness.plant.add_edges(count)


async def at_window_cycle(harness, timing):
    await harness.run(2 * LOCK_WINDOW, until=lambda h: int(h.dut.dut.window_timer.value) == timing)


async def disturbed_in_lock(dut, kind, count):
    """Divider edges lost or added while locked: lol within two windows, with lock dropped, then
    requalification over 16 windows from the plant's last late cycle."""
    case_name = f"locked_{kind}_{count}"
    harness = await manual_lock(dut, case_name)
    for timing in LOCKED_TIMINGS:
        label = f"at window cycle {timing}"
        await harness.write(STATUS, LOL)
        await harness.run(4 * LOCK_WINDOW)
        TALLY.check(case_name, f"locked before the edges {label}", harness.lock and not harness.lol)
        await at_window_cycle(harness, timing)
        began, lates, edges = harness.cycle, harness.late_cycles, harness.edges_driven
        disturb(harness, kind, count)
        seen = []
        harness.watchers.append(lambda h: seen.append((h.cycle, h.lock)) if h.lol and not seen else None)
        await harness.run(2 * LOCK_WINDOW)
        TALLY.check(case_name, f"lol within two windows {label}", seen)
        TALLY.check(case_name, f"lock low with lol {label}", not seen or not seen[0][1])
        relocked = await harness.run(40 * LOCK_WINDOW, until=lambda h: h.lock)
        harness.watchers.pop()
        TALLY.check(case_name, f"locks again {label}", relocked is not None)
        if relocked is not None and seen:
            quiet = (relocked - harness.last_late) / LOCK_WINDOW
            TALLY.check(case_name, f"relocks 16 to 18 windows after the last late cycle {label}",
                        QUALIFY_WINDOWS <= quiet <= QUALIFY_WINDOWS + 2, f"{quiet:.1f} windows")
        dut._log.info(f"{case_name} {label}: lol at {seen[0][0] - began if seen else None}, "
                      f"late cycles {harness.late_cycles - lates}, "
                      f"edges less cycles {harness.edges_driven - edges - (harness.cycle - began)}, "
                      f"slip {dut.dut.slip.value.to_signed()}, drift {dut.dut.drift.value.to_signed()}")
    finish(case_name)


async def disturbed_in_qualification(dut, kind, count):
    """Divider edges lost or added while lock qualifies: lock no sooner than 16 windows after the
    plant's last late cycle and by 18; lol for three cycles, never for one."""
    case_name = f"qualifying_{kind}_{count}"
    case, cm_code = tt_codes()
    for timing in QUALIFYING_TIMINGS:
        label = f"at window cycle {timing}"
        harness = await manual_start(dut, case, cm_code)
        closed = await harness.run(8000, until=lambda h: h.controls.cp_en)
        TALLY.check(case_name, f"closes {label}", closed is not None)
        await harness.run(6 * LOCK_WINDOW)
        await at_window_cycle(harness, timing)
        TALLY.check(case_name, f"not locked before the edges {label}", not harness.lock)
        began, lates, edges = harness.cycle, harness.late_cycles, harness.edges_driven
        disturb(harness, kind, count)
        seen = []
        harness.watchers.append(lambda h: seen.append(h.cycle) if h.lol and not seen else None)
        locked = await harness.run((QUALIFY_WINDOWS + 20) * LOCK_WINDOW, until=lambda h: h.lock)
        harness.watchers.pop()
        TALLY.check(case_name, f"locks {label}", locked is not None)
        if locked is not None:
            quiet = (locked - harness.last_late) / LOCK_WINDOW if harness.last_late else float("inf")
            TALLY.check(case_name, f"locks 16 to 18 windows after the last late cycle {label}",
                        QUALIFY_WINDOWS <= quiet <= QUALIFY_WINDOWS + 2, f"{quiet:.1f} windows")
        if count == 1:
            TALLY.check(case_name, f"no lol {label}", not seen, f"lol at cycle {seen[:1]}")
        elif count == 3:
            TALLY.check(case_name, f"lol within two windows {label}", seen and seen[0] - began <= 2 * LOCK_WINDOW,
                        f"lol at {seen[0] - began if seen else None} cycles")
        dut._log.info(f"{case_name} {label}: lol at {seen[0] - began if seen else None}, "
                      f"lock at {locked - began if locked else None}, late cycles {harness.late_cycles - lates}, "
                      f"edges less cycles {harness.edges_driven - edges - (harness.cycle - began)}, "
                      f"slip {dut.dut.slip.value.to_signed()}, drift {dut.dut.drift.value.to_signed()}")
    finish(case_name)


@cocotb.test()
async def locked_swallowed_1(dut):
    await disturbed_in_lock(dut, "swallowed", 1)


@cocotb.test()
async def locked_swallowed_2(dut):
    await disturbed_in_lock(dut, "swallowed", 2)


@cocotb.test()
async def locked_swallowed_3(dut):
    await disturbed_in_lock(dut, "swallowed", 3)


@cocotb.test()
async def locked_added_1(dut):
    await disturbed_in_lock(dut, "added", 1)


@cocotb.test()
async def locked_added_2(dut):
    await disturbed_in_lock(dut, "added", 2)


@cocotb.test()
async def locked_added_3(dut):
    await disturbed_in_lock(dut, "added", 3)


@cocotb.test()
async def qualifying_swallowed_1(dut):
    await disturbed_in_qualification(dut, "swallowed", 1)


@cocotb.test()
async def qualifying_swallowed_2(dut):
    await disturbed_in_qualification(dut, "swallowed", 2)


@cocotb.test()
async def qualifying_swallowed_3(dut):
    await disturbed_in_qualification(dut, "swallowed", 3)


@cocotb.test()
async def qualifying_added_1(dut):
    await disturbed_in_qualification(dut, "added", 1)


@cocotb.test()
async def qualifying_added_2(dut):
    await disturbed_in_qualification(dut, "added", 2)


@cocotb.test()
async def qualifying_added_3(dut):
    await disturbed_in_qualification(dut, "added", 3)


async def cannot_calibrate(dut, case_name, flag, fref=156.25e6, stuck=None, stopped=False):
    case, _ = tt_codes()
    harness = Harness(dut, case, fref=fref)
    harness.plant.comparator_stuck = stuck
    harness.plant.stopped = stopped
    await start(harness)
    locked = await harness.run(FAIL_CYCLES, until=lambda h: h.lock)
    status = await harness.read(STATUS)
    TALLY.check(case_name, "fail flag set", status & flag, f"STATUS {status:#04x}")
    TALLY.check(case_name, "done without lock", status & DONE and not status & LOCK, f"STATUS {status:#04x}")
    TALLY.check(case_name, "never locks", locked is None)
    TALLY.check(case_name, "pump stays off", not harness.controls.cp_en)
    finish(case_name)


@cocotb.test()
async def reference_too_low(dut):
    await cannot_calibrate(dut, "reference_too_low", BAND_FAIL, fref=140e6)


@cocotb.test()
async def reference_too_high(dut):
    await cannot_calibrate(dut, "reference_too_high", BAND_FAIL, fref=175e6)


@cocotb.test()
async def comparator_stuck_high(dut):
    await cannot_calibrate(dut, "comparator_stuck_high", CM_FAIL, stuck=1)


@cocotb.test()
async def oscillator_stopped(dut):
    await cannot_calibrate(dut, "oscillator_stopped", TIMEOUT, stopped=True)


# sequencer states of the common-mode trim in the RTL's state_t
TRIM_STEP, TRIM_HALF = 2, 3
TRIM_STEPS = {"coarse": (1, 2, 3, 4, 5), "fine": (1, 2, 3, 4, 5, "half")}


def in_trim_step(dut, stage, step):
    state = int(dut.dut.state.value)
    if step == "half":
        return state == TRIM_HALF
    return (state == TRIM_STEP and int(dut.dut.cm_fine.value) == (stage == "fine")
            and int(dut.dut.bit_index.value) == 5 - step)


async def stuck_in_trim(dut, level, stage):
    """The comparator sticks as the given step of the trim begins, and stays stuck."""
    case, _ = tt_codes()
    for step in TRIM_STEPS[stage]:
        case_name = f"comparator_stuck_{'high' if level else 'low'}_from_{stage}_{step}"
        harness = Harness(dut, case)

        def stick(h, step=step):
            if h.plant.comparator_stuck is None and in_trim_step(h.dut, stage, step):
                h.plant.comparator_stuck = level

        harness.watchers.append(stick)
        await start(harness)
        closed = await harness.run(FAIL_CYCLES, until=lambda h: h.controls.cp_en)
        status = await harness.read(STATUS)
        TALLY.check(case_name, "comparator stuck during the trim", harness.plant.comparator_stuck == level)
        TALLY.check(case_name, "cm_fail set", status & CM_FAIL, f"STATUS {status:#04x}, cm code {harness.controls.cm_code}")
        TALLY.check(case_name, "done without lock", status & DONE and not status & LOCK, f"STATUS {status:#04x}")
        TALLY.check(case_name, "pump stays off", closed is None and not harness.controls.cp_en)
        finish(case_name)


@cocotb.test()
async def comparator_stuck_low_coarse(dut):
    await stuck_in_trim(dut, 0, "coarse")


@cocotb.test()
async def comparator_stuck_high_coarse(dut):
    await stuck_in_trim(dut, 1, "coarse")


@cocotb.test()
async def comparator_stuck_low_fine(dut):
    await stuck_in_trim(dut, 0, "fine")


@cocotb.test()
async def comparator_stuck_high_fine(dut):
    await stuck_in_trim(dut, 1, "fine")


@cocotb.test()
async def cm_trim_ripple(dut):
    """2 mV of 20 MHz on the sensed common mode at ss, with the threshold at its own place and half-way
    between its two nearest codes, where a neighbour of the kept code reads wrong on some reference edges."""
    case_name = "cm_trim_ripple_ss"
    case = load_case("ss")
    nearest = np.argsort(np.abs(case.vsense - case.vtarget))[:2]
    half_way = float(np.mean(case.vsense[nearest])) - case.vtarget
    for offset in (0.0, half_way):
        for degrees in range(0, 360, 45):
            harness = Harness(dut, case, comparator_offset=offset)
            harness.plant.set_ripple(2e-3, 20e6, np.radians(degrees))
            await harness.reset()
            await harness.write(BAND, min(range(8), key=harness.band_error_hz))
            await harness.write(ICP, 0x20 | 5)
            await harness.write(CTRL, ENABLE | START | BAND_MANUAL | ICP_MANUAL)
            closed = await harness.run(6000, until=lambda h: h.controls.cp_en)
            status = await harness.read(STATUS)
            label = f" at {offset * 1e3:+.2f} mV, ripple phase {degrees} deg"
            TALLY.check(case_name, f"trim ends{label}", closed is not None)
            TALLY.check(case_name, f"no cm_fail{label}", not status & CM_FAIL, f"STATUS {status:#04x}")
            check_cm_code(harness, case_name, harness.controls.cm_code, offset, f", ripple phase {degrees} deg")
            dut._log.info(f"{case_name}{label}: cm code {harness.controls.cm_code}")
    finish(case_name)


async def gain_trim(dut, kvco_scale, error_counts):
    case_name = f"gain_trim_kvco_{kvco_scale:g}_error_{error_counts:+d}"
    case, cm_code = tt_codes()
    harness = Harness(dut, case, kvco_scale=kvco_scale)
    # a count error at sel_lo, as the counts' quantisation could give
    harness.plant.preset_error_hz["lo"] = error_counts * harness.count_step_hz(GAIN_WINDOW)
    await harness.reset()
    band = min(range(8), key=harness.band_error_hz)
    await harness.write(BAND, band)
    await harness.write(CMCODE, 0x40 | cm_code)
    await harness.write(CTRL, ENABLE | START | BAND_MANUAL | CM_MANUAL)
    closed = await harness.run(20000, until=lambda h: h.controls.cp_en)
    status = await harness.read(STATUS)
    TALLY.check(case_name, "trim ends and closes the loop", closed is not None)
    TALLY.check(case_name, "no gain_fail", not status & GAIN_FAIL, f"STATUS {status:#04x}")

    oscillator, preset = harness.plant.oscillator, case.preset
    spread = (oscillator.frequency(band, preset["lo"]) - oscillator.frequency(band, preset["hi"])
              + harness.plant.preset_error_hz["lo"]) / harness.count_step_hz(GAIN_WINDOW)
    allowed = {min(range(16), key=lambda code: abs((code + 10) * difference - GAIN_TARGET))
               for difference in (np.floor(spread - 1), np.floor(spread), np.ceil(spread), np.ceil(spread + 1))}
    code = harness.controls.icp
    TALLY.check(case_name, "pump code by the rule", code in allowed, f"code {code}, allowed {sorted(allowed)}")
    ratio = loop_gain_ratio(harness, code)
    TALLY.check(case_name, "loop gain within 25 % of target", 0.75 <= ratio <= 1.25, f"ratio {ratio:.3f}")
    dut._log.info(f"{case_name}: icp code {code}, {harness.plant.pump_current(code) * 1e6:.0f} uA, "
                  f"loop gain {ratio:.3f} of target")
    finish(case_name)


@cocotb.test()
async def gain_trim_weak_plus(dut):
    await gain_trim(dut, 0.7, +1)


@cocotb.test()
async def gain_trim_weak_minus(dut):
    await gain_trim(dut, 0.7, -1)


@cocotb.test()
async def gain_trim_strong_plus(dut):
    await gain_trim(dut, 1.4, +1)


@cocotb.test()
async def gain_trim_strong_minus(dut):
    await gain_trim(dut, 1.4, -1)


@cocotb.test()
async def summary(dut):
    TALLY.save()

"""Common-mode trim of the oscillator at band 3, and its response to supply ripple.

The oscillator runs with the buffers' fronts on its divider, all that the divider sees of them.

The code sweep reads vset at every code from operating points of the bias and
cm_dac, and the oscillating tank at five codes across the range. The tank follows
vset through a continuous loop, so a monotonic vset and a slope of at least 0.5
between those five codes stand for a sweep of all 32 codes oscillating.

The sweep, the search steps and the half-LSB step read no frequency, so they run on steps of up to
READ_STEP. A code that can end the trim is read on the oscillator's own step in a session that the
pushing run goes on from. A search step is simulated only where the decisions read so far leave it
open, and the last step's code that the sweep predicts is read first.
"""

import sys
import time

import numpy as np

from bench import measure, ngspice, oscillator

SWEEP = (0, 8, 16, 24, 31)
SLOPE_MIN = 0.5

# against oscillator.STEP, 10 ps moved the sensed common mode by 0.13 mV at most over a 110 ns run
# at tt and halved its time
READ_STEP = 10e-12

# the half step's decision is the one held up to the reference rise at 17.5 cycles, so the run ends
# just past that rise
HALF_STOP = oscillator.HALF_STEP - 0.5 / oscillator.FREF + 0.1e-9


def dac_levels(corner):
    """vset and vtarget at every code, from operating points of the bias and cm_dac."""
    vdd = corner.vdd
    lines = ["cm_dac codes", corner.includes(), f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             "rcp ib_cp 0 10k", "rpre ib_pre 0 10k",
             "xdac vdd 0 ib_dac c0 c1 c2 c3 c4 vset vtarget settle precharge ib_pc cm_dac"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(5)]
    lines.append(".control")
    for code in range(32):
        lines += [f"alter vc{bit} dc={vdd * level}" for bit, level in enumerate(oscillator.bits(code, 5))]
        lines += ["op", f"echo vset_{code} = $&v(vset)", f"echo vtarget_{code} = $&v(vtarget)"]
    lines += [".endc", ".end"]
    found = ngspice.values(ngspice.run("\n".join(lines) + "\n", corner.folder / "dac", "dac"))
    missing = [f"{kind}_{code}" for code in range(32) for kind in ("vset", "vtarget") if f"{kind}_{code}" not in found]
    if missing:
        raise ValueError(f"operating points missing {missing[:3]}")
    return np.array([found[f"vset_{code}"] for code in range(32)]), np.array([found[f"vtarget_{code}"] for code in range(32)])


def transients(corner, runs, name):
    """Waves of oscillator runs (as oscillator.controls takes them, with stop) on READ_STEP, one deck."""
    saved = oscillator.VECTORS
    lines = oscillator.netlist(corner, name) + [".control", f"save {saved}"]
    for index, run in enumerate(runs):
        lines += oscillator.controls(corner, run)
        lines += [f"tran {READ_STEP} {run['stop']} 0 {READ_STEP}",
                  f"wrdata {name}_{index}.txt {saved}",
                  "destroy all"]
    lines += [".endc", ".end"]
    folder = corner.folder / name
    ngspice.run("\n".join(lines) + "\n", folder, name)
    return [oscillator.wave_of(*measure.wrdata(folder / f"{name}_{index}.txt", len(saved.split())))
            for index in range(len(runs))]


def sensed(wave, vdd, stop):
    """A common-mode run's readings, as oscillator.common_mode takes them, and its comparator's record.

    Beside vsense, vtarget and the decision, difference is vsense - vtarget at the rise whose decision
    is read, and rises holds (vsense - vtarget, decision) at every reference rise whose decision the
    run shows. A level between 20 and 80 % of vdd, as the latch shows while it starts, is no decision
    and is left out of rises.
    """
    t = np.asarray(wave["t"], dtype=float)
    found = dict(vsense=measure.mean(t, wave["vsense"], stop - 5e-9, stop),
                 vtarget=measure.mean(t, wave["vtarget"], stop - 5e-9, stop),
                 high=oscillator.decision(wave, stop - 2 / oscillator.FREF, vdd))
    difference = np.asarray(wave["vsense"], dtype=float) - np.asarray(wave["vtarget"], dtype=float)
    rises = np.arange(0.5, t[-1] * oscillator.FREF) / oscillator.FREF
    levels = np.interp(rises[1:] - 0.5e-9, t, wave["cm_hi"])
    at_rises = np.interp(rises[:-1], t, difference)
    found["difference"] = float(at_rises[-1])
    found["rises"] = [(float(value), int(level > 0.5 * vdd)) for value, level in zip(at_rises, levels)
                      if not 0.2 * vdd < level < 0.8 * vdd]
    return found


def likely_boundary(sweep):
    """The lowest code likely to read high, from the sweep's readings by code (see sensed), or None.

    The decisions at the sweep's reference rises bracket the comparator's threshold on vsense - vtarget.
    The difference at the rise that decides, interpolated between sweep codes, is taken to cross the
    middle of that bracket. The code stays above the sweep's highest low code and at or below its lowest
    high one. None when the sweep's decisions do not turn from low to high exactly once.
    """
    codes = sorted(sweep)
    decisions = [sweep[code]["high"] for code in codes]
    if decisions != sorted(decisions) or len(set(decisions)) != 2:
        return None
    differences = [measure._number(sweep[code]["difference"], f"difference at code {code}") for code in codes]
    pairs = [(measure._number(value, "difference at a rise"), high)
             for code in codes for value, high in sweep[code]["rises"]]
    lows = [value for value, high in pairs if not high]
    highs = [value for value, high in pairs if high]
    if not lows or not highs:
        raise ValueError("the sweep's rises hold no low or no high decision")
    threshold = 0.5 * (max(lows) + min(highs))
    low = max(code for code, high in zip(codes, decisions) if not high)
    high = min(code for code, high in zip(codes, decisions) if high)
    for code in range(low + 1, high):
        if np.interp(code, codes, differences) > threshold:
            return code
    return high


def implied(known, code):
    """The decision at code that the decisions read so far (code: 0 or 1) fix, or None.

    A high decision holds for every code above it and a low one for every code below, as long as the
    decisions read rise with the code, which the successive approximation itself relies on.
    """
    if code in known:
        return known[code]
    ordered = [known[key] for key in sorted(known)]
    if ordered != sorted(ordered):
        return None
    if any(known[key] for key in known if key < code):
        return 1
    if any(not known[key] for key in known if key > code):
        return 0
    return None


def search(decide):
    """The logic's five successive-approximation steps from code 16, a high decision clearing the trial bit.

    decide(code, index) gives the decision at the step that tries bit index, 4 first. Returns the code
    left and the steps as (code, decision) pairs.
    """
    code, steps = 16, []
    for index in range(4, -1, -1):
        high = decide(code, index)
        steps.append((code, high))
        if high:
            code &= ~(1 << index)
        if index:
            code |= 1 << (index - 1)
    return code, steps


def main():
    started = time.monotonic()
    corner = ngspice.corner_from_environment("cmfb")
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    vset, vtarget = dac_levels(corner)
    step = np.diff(vset)
    if np.any(step <= 0):
        raise SystemExit(f"vset falls between codes {np.nonzero(step <= 0)[0].tolist()}")
    print(f"vset_step_mv = {np.mean(step) * 1e3:.3f}")
    print(f"vset_step_min_mv = {np.min(step) * 1e3:.3f}")

    with oscillator.Runs() as runs:
        code = trim(corner, vset, runs)
    ngspice.print_usage(started)
    return code


def trim(corner, vset, runs):
    vdd, vctrl = corner.vdd, 0.526 * corner.vdd

    def run(code, stop=oscillator.COMMON_MODE, **change):
        return dict(band=oscillator.BAND, cm=code, vctrl=vctrl, stop=stop, **change)

    waves = transients(corner, [run(code) for code in SWEEP], "sweep")
    sweep = {code: sensed(wave, vdd, oscillator.COMMON_MODE) for code, wave in zip(SWEEP, waves)}
    sense = np.array([sweep[code]["vsense"] for code in SWEEP])
    slopes = np.diff(sense) / np.diff(vset[list(SWEEP)])
    for code, level in zip(SWEEP, sense):
        print(f"vsense_{code}_mv = {level * 1e3:.2f}")
    print(f"cm_slope_min = {np.min(slopes):.3f}")

    # search
    known = {code: found["high"] for code, found in sweep.items()}
    boundary = likely_boundary(sweep)
    if boundary is not None and (boundary - 1) | 1 not in known:
        # the last step's code, likely the trimmed one, so read on the oscillator's own step
        guess = (boundary - 1) | 1
        known[guess] = oscillator.common_mode(corner, guess, runs)["high"]
    read = set(known)

    def decide(code, index):
        high = implied(known, code)
        if high is None:
            if index == 0:
                high = oscillator.common_mode(corner, code, runs)["high"]
            else:
                wave = transients(corner, [run(code)], f"search{code}")[0]
                high = sensed(wave, vdd, oscillator.COMMON_MODE)["high"]
            known[code] = high
            read.add(code)
        return high

    code, steps = search(decide)
    if code in (0, 31):
        raise ValueError(f"the trim search ends at code {code}, the end of its range")
    wave = transients(corner, [run(code, stop=HALF_STOP, cm_next=code + 1)], "trim_half")[0]
    high = oscillator.decision(wave, oscillator.HALF_STEP - 2 / oscillator.FREF, vdd)
    steps.append((code + 1, high))
    code = code if high else code + 1

    implied_codes = [trial for trial, _ in steps[:-1] if trial not in read]
    if implied_codes:
        print(f"trim steps implied by the decisions read: codes {', '.join(map(str, implied_codes))}")
    for index, (trial, high) in enumerate(steps):
        print(f"trim_step{index}_code = {trial}")
        print(f"trim_step{index}_cm_hi = {high}")
    print(f"trim_code = {code}")
    final = oscillator.common_mode(corner, code, runs)
    print(f"cm_error_mv = {abs(final['vsense'] - final['vtarget']) * 1e3:.2f}")

    ripple = oscillator.pushing_run(corner, oscillator.BAND, code, vctrl, runs)
    print(f"cm_vdd_sensitivity = {abs(ripple['common_mode']):.4f}")
    print(f"vco_pushing_mhz_v = {abs(ripple['pushing']) / 1e6:.2f}")

    if np.min(slopes) < SLOPE_MIN:
        raise SystemExit(f"sensed common mode rises only {np.min(slopes):.3f} of vset between sweep codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

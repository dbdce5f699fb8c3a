"""Supply pushing of the output and feedback paths, and the retiming window of tspc16."""

import argparse
import sys

import numpy as np

from bench import measure, ngspice, oscillator
from bench.outputs import PHASES, receiver, tank_delays  # noqa: F401

RIPPLE_HZ = 20e6
RIPPLE_V = 0.01
RIPPLE_START = 10e-9
FIT_START = 15e-9

# ripple periods fitted; at tt (schematic) the feedback edge read 337.83 ps/V over 2 against 337.68 over 3
FEEDBACK_PERIODS = 2
# the feedback run holds no oscillator, so it takes 8 ps steps. Its edges are placed on a cubic through
# the samples, since a straight line between them moved the reading by 1 %
FEEDBACK_STEP = 8e-12

# tank-like clock for the feedback path's divider: common mode near vtarget, amplitude as the vco bench sees it.
# On the extracted lcvco with the 1.08 nH coil the vco bench reads 1.252 and 1.127 V differential pp at tt
# (band 3) and ss (band 4), vctrl 0.3 V, a quarter of which is each side's amplitude; at ss 0.2 V left the
# extracted divider's outputs at 0.15 V, too little for the feedback buffer
CLOCK_HZ = 5e9
CLOCK_CM = 0.55
CLOCK_AMPLITUDE = {"tt": 0.3, "ss": 0.28, "ff": 0.3}
# the clock drives the whole tank's capacitance, over 1 pF a side with the core off, so its source is stiff
CLOCK_SOURCE = 1

# the model bench's lock points at 5.00 GHz (band_5.00ghz, cm_code, vlock_5.00ghz_v) on the extracted lcvco
# (clean-clone CI run of commit 652d467); newer ones are passed with --band, --cm and --vctrl
LOCK = {"tt": (4, 17, 0.6600), "ss": (4, 22, 0.6982), "ff": (3, 15, 0.7213)}

BUFFERS = (("ib_buf0", "ip", "in", "ck0"), ("ib_buf1", "qp", "qn", "ck90"), ("ib_buf2", "in", "ip", "ck180"),
           ("ib_buf3", "qn", "qp", "ck270"), ("ib_buf4", "ip", "in", "div_in"), ("ib_buf5", "qp", "qn", "dummy_out"))


def ripple_phasor(edges, period, start, frequency=RIPPLE_HZ, amplitude=RIPPLE_V, origin=RIPPLE_START):
    """Delay phasor in s/V of a train of edges against the ripple amplitude * sin(w (t - origin)).

    Each edge's deviation from a grid of the given period is fitted by a quadratic trend plus the
    ripple's cosine and sine, so that d(t) = Im(phasor * amplitude * exp(j w (t - origin))).
    """
    edges = np.asarray(measure._vector(edges, "edges", minimum=2))
    period = measure._number(period, "period")
    amplitude = measure._number(amplitude, "amplitude")
    if period <= 0 or amplitude <= 0:
        raise ValueError("period and amplitude must be positive")
    measure._increasing(edges, "edges")
    edges = edges[edges >= start]
    cycles = (edges[-1] - edges[0]) * frequency if edges.size else 0.0
    if edges.size < 12 or cycles < 1.0:
        raise ValueError(f"{edges.size} edges over {cycles:.2f} ripple periods, need 12 over at least one")
    steps = np.round((edges - edges[0]) / period)
    if np.any(np.diff(steps) != 1):
        raise ValueError("edges are missing or doubled against the period")

    deviation = edges - edges[0] - steps * period
    phase = 2 * np.pi * frequency * (edges - origin)
    span = (edges - edges[0]) / (edges[-1] - edges[0])
    basis = np.column_stack([np.ones_like(span), span, span ** 2, np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return complex(fit[4], fit[3]) / amplitude


def cubic_crossings(t, v, level):
    """Rising crossings of level, each on the cubic through the two samples either side of it.

    A crossing in the first or last step of the trace keeps the straight line.
    """
    t, v = measure._waveform(t, v)
    level = measure._number(level, "level")
    below, above = v[:-1] - level, v[1:] - level
    index = np.nonzero((below < 0) & (above >= 0))[0]
    found = t[index] - below[index] / (above[index] - below[index]) * (t[index + 1] - t[index])
    inner = (index >= 1) & (index + 2 < t.size)
    first = index[inner] - 1
    times = t[first[:, None] + np.arange(4)]
    values = v[first[:, None] + np.arange(4)] - level

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            term = values[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - times[:, m]) / (times[:, j] - times[:, m])
            total += term
        return total

    # bisection inside the step, where the cubic passes from below level to above it
    low, high = times[:, 1].copy(), times[:, 2].copy()
    for _ in range(60):
        middle = 0.5 * (low + high)
        under = cubic(middle) < 0
        low, high = np.where(under, middle, low), np.where(under, high, middle)
    found[inner] = 0.5 * (low + high)
    return found


def retime_slack(t, clock, data, first, second, level, settle=0.2):
    """Setup and hold slack in s of one tspc flip-flop, the worst over every data change.

    setup: from the first latch node settling (to settle x swing from its rail) to the next clock rise.
    hold: from the second node's evaluation after the clock rise before the change to the data change.
    """
    t, clock = measure._waveform(t, clock)
    data = measure._vector(data, "data", length=t.size)
    first = measure._vector(first, "first", length=t.size)
    second = measure._vector(second, "second", length=t.size)
    level = measure._number(level, "level")
    rail = 2 * level
    clock_edges = measure.crossings(t, clock, level, 1)
    changes = np.sort(np.concatenate([measure.crossings(t, data, level, 1), measure.crossings(t, data, level, -1)]))

    # a dip of the data while its own flip-flop evaluates is no change, so the data must hold a quarter
    # period on each side of a change
    if clock_edges.size < 3:
        raise ValueError(f"{clock_edges.size} clock edges, need at least 3")
    quarter = np.median(np.diff(clock_edges)) / 4

    def lasting(change):
        if change - quarter < t[0] or change + quarter > t[-1]:
            return False
        before = np.interp(np.linspace(change - quarter, change, 9)[:-1], t, data) > level
        after = np.interp(np.linspace(change, change + quarter, 9)[1:], t, data) > level
        return bool(np.all(before == before[0]) and np.all(after == after[0]) and before[0] != after[0])

    changes = np.array([change for change in changes if lasting(change)])
    changes = changes[(changes > clock_edges[0]) & (changes < clock_edges[-1])] if changes.size else changes
    if changes.size < 2:
        raise ValueError(f"{changes.size} data changes between clock edges, need at least 2")

    # evaluation time of the second node, from each clock rise to its settling low
    half = np.median(np.diff(clock_edges)) / 2
    falls = measure.crossings(t, second, settle * rail, -1)
    evaluations = []
    for edge in clock_edges:
        following = falls[(falls > edge) & (falls < edge + half)]
        if following.size:
            evaluations.append(following[0] - edge)
    if not evaluations:
        raise ValueError("the second node never evaluates after a clock rise")
    evaluation = max(evaluations)

    setups, holds = [], []
    for change in changes:
        before = clock_edges[clock_edges < change][-1]
        after = clock_edges[clock_edges > change][0]
        rising = np.interp(change + 1e-15, t, data) > level
        # the first node inverts the data
        target = settle * rail if rising else (1 - settle) * rail
        settled = measure.crossings(t, first, target, -1 if rising else 1)
        settled = settled[settled > change]
        if settled.size == 0 or settled[0] > after + (after - before):
            raise ValueError(f"the first node never settles after the data change at {change:g} s")
        setups.append(after - settled[0])
        holds.append(change - before - evaluation)
    return float(min(setups)), float(min(holds))


def _supply(vdd):
    return [f"vsupply vdd 0 sin({vdd} {RIPPLE_V} {RIPPLE_HZ} {RIPPLE_START} 0 0)"]


def _clock(corner):
    vdd = corner.vdd
    amplitude = CLOCK_AMPLITUDE.get(corner.name, 0.3)
    return [f"vclkp sp 0 sin({CLOCK_CM} {amplitude} {CLOCK_HZ} 0 0 0)",
            f"vclkn sn 0 sin({CLOCK_CM} {amplitude} {CLOCK_HZ} 0 0 180)",
            f"rclkp sp clkp {CLOCK_SOURCE}", f"rclkn sn clkn {CLOCK_SOURCE}",
            f"vrx vrx 0 {vdd}"]


def _bias(supply):
    return [f"vpd pd 0 0",
            f"xbias {supply} 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 "
            "ib_buf5 settle precharge ib_pc bias"]


def feedback_deck(corner, stop):
    """The divider and its bias on a quiet supply drive the feedback buffer, whose bias, buffer and tspc16 ripple."""
    vdd = corner.vdd
    lines = ["feedback path pushing", corner.includes(), *_supply(vdd), f"vquiet quiet 0 {vdd}"]
    lines += _clock(corner) + _bias("vdd")
    lines += ["xbiasq quiet 0 pd qib_cp qib_pre qib_amp qib_dac qib_vco ib_div qib_buf0 qib_buf1 qib_buf2 qib_buf3 "
              "qib_buf4 qib_buf5 qsettle qprecharge qib_pc bias",
              # the whole block on the quiet supply, its core off (no top-source bias, foot off), its
              # tank driven by the clock; the divide-by-2 is all of it that runs
              "xlc quiet quiet 0 clkp clkn quiet 0 0 0 novco 0 vrep vsense ib_div ip in qp qn 0 lcvco",
              "vnovco novco 0 0"]
    # the quiet buffers only load the divider, which sees no more of them than their fronts
    for index, (ib, p, n, out) in enumerate(BUFFERS):
        if out == "div_in":
            lines.append(f"xbuf{index} vdd 0 {ib} {p} {n} {out} cml2cmos")
        else:
            lines.append(f"xfront{index} quiet 0 q{ib} {p} {n} g3_{index} g4_{index} cml2cmos_front")
    lines += ["xtspc vdd 0 div_in fb_clk tspc16", "cw_fb fb_clk 0 6f", "cw_div div_in 0 3f",
              "xpfdn 0 fb_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u",
              "xpfdp vdd fb_clk vdd vdd sg13_lv_pmos w=1u l=0.13u"]
    for node in ("ip", "in", "qp", "qn"):
        lines.append(f"cw_{node} {node} 0 4f")
    step = FEEDBACK_STEP
    lines += [".options method=trap", ".control", "save v(clkp) v(clkn) v(fb_clk)", f"tran {step} {stop} 0 {step}",
              "wrdata feedback.txt v(clkp) v(clkn) v(fb_clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_path(corner, band, cm, vctrl, clockgen="gates"):
    """The oscillator's pushing run with the whole clockgen, its phases' delay phasors (s/V) from the tank among its figures."""
    return oscillator.pushing_run(corner, band, cm, vctrl, clockgen=clockgen)


def worst_phase(found):
    """The output phase whose delay phasor is the largest in a pushing run with clockgen."""
    phases = found.get("phases")
    if not phases:
        raise ValueError("the pushing run holds no output phases")
    return max(phases, key=lambda name: abs(phases[name]))


def output_pushing(found):
    """The largest of the output phases' delay phasors in a pushing run with clockgen, s/V."""
    return found["phases"][worst_phase(found)]


def output_figures(found):
    """The output path's figures from a pushing run with clockgen, by name.

    The residual and the second harmonic are those of the phase that output_pushing takes, from the
    fit that gives its phasor.
    """
    name = worst_phase(found)
    for key in ("delay_fits", "levels"):
        if key not in found:
            raise ValueError(f"the pushing run holds no {key}")
    fit = found["delay_fits"][name]
    fundamental, harmonic = fit["phasors"][:2]
    if fundamental == 0:
        raise ValueError(f"{name} shows no delay response to the ripple")
    levels = found["levels"]
    return {"output_pushing_ps_per_v": abs(found["phases"][name]) * 1e12,
            "output_pushing_residual_ps": fit["residual"] * 1e12,
            "output_pushing_h2_pct": 100 * abs(harmonic) / abs(fundamental),
            "phase_low_pct": levels["low_pct"],
            "phase_high_pct": levels["high_pct"],
            "phase_low_v": levels["low_v"],
            "phase_high_v": levels["high_v"]}


def feedback_pushing(corner):
    """The feedback edge's delay response at fb_clk to 20 MHz on the buffer's and tspc16's supply, s/V."""
    folder = corner.folder / "feedback_path"
    stop = FIT_START + FEEDBACK_PERIODS / RIPPLE_HZ
    ngspice.run(feedback_deck(corner, stop), folder, "feedback")
    t, (clkp, clkn, fb) = measure.wrdata(folder / "feedback.txt")
    return ripple_phasor(cubic_crossings(t, fb, corner.vdd / 2), 32 / CLOCK_HZ, FIT_START)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int)
    parser.add_argument("--cm", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--tspc16", action="store_true", help="tspc16 itself on div_in, not its input gates")
    args = parser.parse_args()
    corner = ngspice.corner_from_environment("paths")
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    band, cm, vctrl = LOCK[corner.name]
    band = band if args.band is None else args.band
    cm = cm if args.cm is None else args.cm
    vctrl = vctrl if args.vctrl is None else args.vctrl

    found = output_path(corner, band, cm, vctrl, "tspc16" if args.tspc16 else "gates")
    print(f"tank_swing_v = {found['swing']:.4f}")
    print(f"tank_cm_v = {found['mean_common_mode']:.4f}")
    print(f"tank_cm_response = {abs(found['common_mode']):.4f}")
    print(f"tank_cm_response_deg = {np.degrees(np.angle(found['common_mode'])):.1f}")
    print(f"vco_pushing_mhz_v = {abs(found['pushing']) / 1e6:.2f}")
    for name, phasor in found["phases"].items():
        fit = found["delay_fits"][name]
        levels = found["levels"]["phases"][name]
        print(f"{name}_pushing_ps_per_v = {abs(phasor) * 1e12:.3f}")
        print(f"{name}_pushing_deg = {np.degrees(np.angle(phasor)):.1f}")
        print(f"{name}_pushing_h2_pct = {100 * abs(fit['phasors'][1]) / abs(fit['phasors'][0]):.2f}")
        print(f"{name}_pushing_residual_ps = {fit['residual'] * 1e12:.3f}")
        print(f"{name}_low_v = {levels['low_v']:.4f}")
        print(f"{name}_high_v = {levels['high_v']:.4f}")
    print(f"worst phase: {worst_phase(found)}")
    for name, value in output_figures(found).items():
        print(f"{name} = {value:.3f}")
    feedback = feedback_pushing(corner)
    print(f"feedback_pushing_ps_per_v = {abs(feedback) * 1e12:.3f}")
    print(f"feedback_pushing_deg = {np.degrees(np.angle(feedback)):.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"paths bench failed: {error}", file=sys.stderr)
        sys.exit(1)

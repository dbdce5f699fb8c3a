import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import div2, measure, outputs, paths, tspc16  # noqa: E402

RIPPLE = 20e6
AMPLITUDE = 0.01
ORIGIN = 10e-9


# delay phasor against the supply ripple

def edge_train(phasor, period=400e-12, start=12e-9, count=400, trend=2e-12):
    k = np.arange(count)
    ideal = start + k * period
    span = (ideal - ideal[0]) / (ideal[-1] - ideal[0])
    wobble = np.imag(phasor * AMPLITUDE * np.exp(2j * np.pi * RIPPLE * (ideal - ORIGIN)))
    return ideal + trend * span ** 2 + wobble, period


@pytest.mark.parametrize("phasor", [30e-12 * np.exp(1j * np.pi / 3), 120e-12 * np.exp(-2j * np.pi / 3), -75e-12])
def test_ripple_phasor_recovers_magnitude_and_phase(phasor):
    edges, period = edge_train(phasor)
    found = paths.ripple_phasor(edges, period, 12e-9, RIPPLE, AMPLITUDE, ORIGIN)
    assert abs(found) == pytest.approx(abs(phasor), rel=2e-3)
    assert np.angle(found / phasor) == pytest.approx(0.0, abs=2e-3)


def test_ripple_phasor_ignores_edges_before_start():
    edges, period = edge_train(50e-12)
    early = np.concatenate([[edges[0] - 3 * period + 7e-12], edges])
    found = paths.ripple_phasor(early, period, edges[0] - 1e-12, RIPPLE, AMPLITUDE, ORIGIN)
    assert found == pytest.approx(50e-12, rel=2e-3, abs=1e-14)


def test_ripple_phasor_rejects_a_missing_edge():
    edges, period = edge_train(50e-12)
    with pytest.raises(ValueError):
        paths.ripple_phasor(np.delete(edges, 100), period, 0.0, RIPPLE, AMPLITUDE, ORIGIN)


def test_ripple_phasor_rejects_short_or_garbled_input():
    edges, period = edge_train(50e-12, count=40)
    with pytest.raises(ValueError):
        paths.ripple_phasor(edges, period, 0.0, RIPPLE, AMPLITUDE, ORIGIN)
    with pytest.raises(ValueError):
        paths.ripple_phasor([1e-9, np.nan, 2e-9], period, 0.0)
    with pytest.raises(ValueError):
        paths.ripple_phasor([], period, 0.0)
    with pytest.raises(ValueError):
        paths.ripple_phasor(edge_train(50e-12)[0], -period, 0.0)


# edges on a cubic through the samples

def sampled_edges(step, offset, rise=25e-12, period=640e-12, count=12):
    """Pulses whose edges bend at mid-rail, sampled every step, and the exact times of their rises through it."""
    starts = 100e-12 + np.arange(count) * period + offset * np.arange(count) / count
    t = np.arange(0, starts[-1] + period, step)
    shape = np.zeros_like(t)
    for start in starts:
        shape += 0.5 * (np.tanh((t - start) / rise) - np.tanh((t - start - period / 2) / rise))
    return t, 1.2 * shape ** 2, starts + rise * np.arctanh(np.sqrt(2) - 1)


@pytest.mark.parametrize("offset", [2e-12, 3e-12, 5.5e-12])
def test_cubic_crossings_of_coarse_edges(offset):
    t, v, rises = sampled_edges(8e-12, offset)
    found = paths.cubic_crossings(t, v, 0.6)
    straight = measure.crossings(t, v, 0.6, 1)
    assert found.size == rises.size
    assert found == pytest.approx(rises, abs=0.025e-12)
    # the straight line is off by far more, which is why the cubic is there
    assert np.max(np.abs(found - rises)) < 0.4 * np.max(np.abs(straight - rises))


def test_cubic_crossings_of_a_ramp_rise_only():
    t = np.arange(0, 1e-9, 10e-12)
    v = np.where(t < 0.5e-9, t / 1e-9, 1.0 - t / 1e-9)
    assert paths.cubic_crossings(t, v, 0.2) == pytest.approx([0.2e-9], abs=1e-18)
    assert paths.cubic_crossings(t, -v, -0.2) == pytest.approx([0.8e-9], abs=1e-18)
    assert paths.cubic_crossings(t, v, 0.6).size == 0


def test_cubic_crossings_at_the_ends_keep_the_line():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert paths.cubic_crossings(t, np.array([0.0, 1.0, 1.0, 1.0]), 0.25) == pytest.approx([0.25])
    assert paths.cubic_crossings(t, np.array([0.0, 0.0, 0.0, 1.0]), 0.75) == pytest.approx([2.75])


def test_cubic_crossings_reject_garbled_input():
    t, v, _ = sampled_edges(8e-12, 0.0)
    with pytest.raises(ValueError):
        paths.cubic_crossings(t, np.where(t > 1e-9, np.nan, v), 0.6)
    with pytest.raises(ValueError):
        paths.cubic_crossings(t[::-1], v, 0.6)
    with pytest.raises(ValueError):
        paths.cubic_crossings(t, v[:-1], 0.6)
    with pytest.raises(ValueError):
        paths.cubic_crossings(t, v, "mid")


# delay from the tank's own edges

TANK = 200e-12


def tank_and_phase(lag, wobble=2e-12, count=600, skip=0, fm=5e-12):
    """Tank edges whose period wanders, and an output edge every second tank edge, lag plus a slow wobble late."""
    k = np.arange(count)
    tank = 1e-9 + k * TANK + fm * np.sin(2 * np.pi * k / 250)
    clocked = tank[skip::2]
    delay = lag + wobble * np.sin(2 * np.pi * clocked / 50e-9)
    return tank, clocked + delay, delay


@pytest.mark.parametrize("lag", [35e-12, 120e-12, 199.5e-12, 270e-12])
def test_tank_delays_follow_the_tank_not_a_grid(lag):
    tank, edges, delay = tank_and_phase(lag)
    times, found = paths.tank_delays(tank, edges)
    inside = (edges > tank[0] + TANK) & (edges < tank[-1])
    assert times == pytest.approx(edges[inside], abs=1e-18)
    # known modulo the tank period: a lag over one period is taken from the next tank edge
    index = 2 * np.arange(edges.size) + int(lag // TANK)
    assert found == pytest.approx((edges - tank[index])[inside], abs=1e-16)
    if lag < TANK:
        assert found == pytest.approx(delay[inside], abs=1e-16)


def test_tank_delays_keep_the_sign_of_a_later_edge():
    tank, edges, delay = tank_and_phase(120e-12, wobble=0.0)
    later = edges + 3e-12 * (np.arange(edges.size) > 100)
    base = paths.tank_delays(tank, edges)[1]
    moved = paths.tank_delays(tank, later)[1]
    assert moved[150] - base[150] == pytest.approx(3e-12, abs=1e-16)
    assert moved[50] - base[50] == pytest.approx(0, abs=1e-16)


def test_tank_delays_reject_missing_doubled_or_garbled_edges():
    tank, edges, _ = tank_and_phase(120e-12)
    with pytest.raises(ValueError):
        paths.tank_delays(tank, np.delete(edges, 40))
    with pytest.raises(ValueError):
        paths.tank_delays(tank, np.sort(np.append(edges, edges[40] + 100e-12)))
    with pytest.raises(ValueError):
        paths.tank_delays(tank, tank[5:-5] + 50e-12)
    with pytest.raises(ValueError):
        paths.tank_delays(tank, tank[::2] + np.random.default_rng(1).uniform(0, TANK, tank[::2].size))
    with pytest.raises(ValueError):
        paths.tank_delays(tank, [edges[0], np.nan, edges[2]])
    with pytest.raises(ValueError):
        paths.tank_delays(tank[:2], edges)
    with pytest.raises(ValueError):
        paths.tank_delays(tank, [])


def test_output_pushing_takes_the_largest_phase_in_either_order():
    small, large = 150e-12 * np.exp(0.3j), -210e-12
    for order in ((small, large), (large, small)):
        found = {"phases": dict(zip(("ck0", "ck90"), order))}
        assert paths.output_pushing(found) == large


def pushing_result(order):
    """A pushing run's result whose phases ck0 and ck90 take the given phasors, with their fits and levels."""
    phases = dict(zip(("ck0", "ck90"), order))
    fits = {name: dict(phasors=[phasor, 0.12 * phasor * 1j], residual=0.8e-12 * abs(phasor) / 210e-12)
            for name, phasor in phases.items()}
    levels = dict(low_v=0.3203, high_v=1.101, low_pct=28.1, high_pct=3.4, phases={})
    return dict(phases=phases, delay_fits=fits, levels=levels)


def test_output_figures_take_the_largest_phase_in_either_order():
    for order in ((150e-12 * np.exp(0.3j), -210e-12), (-210e-12, 150e-12 * np.exp(0.3j))):
        figures = paths.output_figures(pushing_result(order))
        assert figures == pytest.approx({"output_pushing_ps_per_v": 210.0, "output_pushing_residual_ps": 0.8,
                                         "output_pushing_h2_pct": 12.0, "phase_low_pct": 28.1,
                                         "phase_high_pct": 3.4, "phase_low_v": 0.3203, "phase_high_v": 1.101},
                                        rel=1e-9)


def test_output_figures_fail_on_a_partial_result():
    found = pushing_result((150e-12, -210e-12))
    for key in ("phases", "delay_fits", "levels"):
        partial = dict(found)
        del partial[key]
        with pytest.raises(ValueError):
            paths.output_figures(partial)
    found["delay_fits"]["ck90"]["phasors"][0] = 0j
    with pytest.raises(ValueError):
        paths.output_figures(found)


# the phases' levels

LEVEL_T = np.arange(0, 20e-9, 2e-12)


def phase_wave(low, high, period=400e-12, delay=0.0, t=LEVEL_T):
    """A square wave from low to high with 20 ps ramps, rising through the middle at delay + k period."""
    where = ((t - delay + period / 4) % period) / period - 0.25
    shape = np.clip(np.minimum(where, 0.5 - where) * period / 20e-12 + 0.5, 0.0, 1.0)
    return low + (high - low) * shape


def test_cycle_levels_of_a_clipped_sine():
    wave = np.clip(0.6 + 0.9 * np.sin(2 * np.pi * 2.5e9 * LEVEL_T), 0.05, 1.17)
    found = outputs.cycle_levels(LEVEL_T, wave, 1.2, 1e-9)
    assert found["low"].size >= 45 and found["high"].size >= 45
    assert found["low"] == pytest.approx(0.05, abs=1e-12)
    assert found["high"] == pytest.approx(1.17, abs=1e-12)
    assert found["low_share"] == pytest.approx(0.05 / 1.2, abs=1e-12)
    assert found["high_share"] == pytest.approx(0.03 / 1.2, abs=1e-12)


def test_cycle_levels_of_an_unclipped_sine_reach_its_peaks():
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 2.5e9 * LEVEL_T)
    found = outputs.cycle_levels(LEVEL_T, wave, 1.2)
    assert found["low"] == pytest.approx(0.1, abs=1e-6)
    assert found["high"] == pytest.approx(1.1, abs=1e-6)


def test_cycle_levels_keep_each_cycle_after_start():
    wave = phase_wave(0.0, 1.2)
    # the fourth low after 4 ns sits at 0.32 V, and one before 4 ns at 0.5 V
    for centre, level in ((1.5e-9, 0.5), (5.5e-9, 0.32)):
        inside = np.abs(LEVEL_T - centre) < 150e-12
        wave[inside] = np.maximum(wave[inside], level)
    found = outputs.cycle_levels(LEVEL_T, wave, 1.2, 4e-9)
    assert found["low"].max() == pytest.approx(0.32, abs=1e-12)
    assert np.count_nonzero(found["low"] > 1e-9) == 1


def test_cycle_levels_against_a_moving_rail():
    rail = 1.2 + 0.01 * np.sin(2 * np.pi * 200e6 * LEVEL_T)
    wave = np.minimum(phase_wave(0.1, 1.3), rail - 0.06)
    found = outputs.cycle_levels(LEVEL_T, wave, rail)
    # each high is taken against the rail at its own instant
    assert found["high_share"] == pytest.approx(0.06 / (found["high"] + 0.06), rel=1e-12)
    assert found["high_share"].max() == pytest.approx(0.06 / 1.19, rel=2e-3)
    assert found["low_share"].max() == pytest.approx(0.1 / 1.19, rel=2e-3)


@pytest.mark.parametrize("worse", ["ck0", "ck270"])
def test_phase_levels_take_the_worst_phase(worse):
    waves = {name: phase_wave(0.02, 1.19, delay=index * 100e-12) for index, name in enumerate(outputs.PHASES)}
    # one cycle of the worse phase stays at 0.32 V, and one high of the other reaches only 1.05 V
    other = "ck90" if worse == "ck0" else "ck180"
    waves[worse] = phase_wave(0.02, 1.19, delay=30e-12)
    waves[other] = phase_wave(0.02, 1.19, delay=30e-12)
    low_cycle, high_cycle = np.abs(LEVEL_T - 4.33e-9) < 150e-12, np.abs(LEVEL_T - 8.13e-9) < 150e-12
    waves[worse][low_cycle] = np.maximum(waves[worse][low_cycle], 0.32)
    waves[other][high_cycle] = np.minimum(waves[other][high_cycle], 1.05)
    found = outputs.phase_levels(LEVEL_T, waves, 1.2, 1e-9)
    assert found["low_v"] == pytest.approx(0.32, abs=1e-12)
    assert found["high_v"] == pytest.approx(1.05, abs=1e-12)
    assert found["low_pct"] == pytest.approx(100 * 0.32 / 1.2, abs=1e-9)
    assert found["high_pct"] == pytest.approx(100 * 0.15 / 1.2, abs=1e-9)
    assert found["phases"][worse]["low_v"] == pytest.approx(0.32, abs=1e-12)
    assert found["phases"][other]["high_v"] == pytest.approx(1.05, abs=1e-12)


@pytest.mark.parametrize("worse", ["ck0", "ck270"])
def test_phase_levels_keep_the_sign_of_the_farthest_level(worse):
    # one phase undershoots vss by 0.15 V and overshoots the rail by 0.06 V, the others sit 0.02 V inside
    waves = {name: phase_wave(0.02, 1.18) for name in outputs.PHASES}
    other = "ck90" if worse == "ck0" else "ck180"
    waves[worse] = phase_wave(-0.15, 1.26)
    waves[other] = phase_wave(0.1, 1.18)
    found = outputs.phase_levels(LEVEL_T, waves, 1.2, 1e-9)
    assert found["low_v"] == pytest.approx(-0.15, abs=1e-12)
    assert found["low_pct"] == pytest.approx(-100 * 0.15 / 1.2, abs=1e-9)
    assert found["high_v"] == pytest.approx(1.26, abs=1e-12)
    assert found["high_pct"] == pytest.approx(-100 * 0.06 / 1.2, abs=1e-9)
    assert found["phases"][other]["low_pct"] == pytest.approx(100 * 0.1 / 1.2, abs=1e-9)


def test_phase_levels_fail_on_a_missing_phase_or_a_flat_trace():
    waves = {name: phase_wave(0.02, 1.19) for name in outputs.PHASES}
    missing = dict(waves)
    del missing["ck180"]
    with pytest.raises(ValueError):
        outputs.phase_levels(LEVEL_T, missing, 1.2)
    for flat in (np.full_like(LEVEL_T, 0.32), np.full_like(LEVEL_T, 1.2), phase_wave(0.32, 0.55)):
        with pytest.raises(ValueError):
            outputs.phase_levels(LEVEL_T, dict(waves, ck90=flat), 1.2)


def test_cycle_levels_reject_garbled_input():
    wave = phase_wave(0.02, 1.19)
    with pytest.raises(ValueError):
        outputs.cycle_levels(LEVEL_T, wave[:-1], 1.2)
    with pytest.raises(ValueError):
        outputs.cycle_levels(LEVEL_T, np.where(LEVEL_T > 5e-9, np.nan, wave), 1.2)
    with pytest.raises(ValueError):
        outputs.cycle_levels(LEVEL_T, wave, 0.0)
    with pytest.raises(ValueError):
        outputs.cycle_levels(LEVEL_T, wave, np.full(3, 1.2))
    with pytest.raises(ValueError):
        outputs.cycle_levels(LEVEL_T, wave, 1.2, start=19.5e-9)


# retiming window of a tspc flip-flop

PERIOD = 400e-12
RAIL = 1.2


def flop_waves(changes):
    """Clock rising at k x PERIOD + 100 ps; each change (index, delay, rising) moves the data after that rise."""
    clock_times, clock_levels = [0.0], [0.0]
    second_times, second_levels = [0.0], [RAIL]
    for k in range(12):
        rise = 100e-12 + k * PERIOD
        clock_times += [rise - 10e-12, rise + 10e-12, rise + PERIOD / 2 - 10e-12, rise + PERIOD / 2 + 10e-12]
        clock_levels += [0.0, RAIL, RAIL, 0.0]
        # evaluates 21 ps after the rise to 20 % of the rail, precharges in the low phase
        second_times += [rise + 5e-12, rise + 25e-12, rise + PERIOD / 2, rise + PERIOD / 2 + 20e-12]
        second_levels += [RAIL, 0.0, 0.0, RAIL]
    data_times, data_levels = [0.0], [0.0]
    first_times, first_levels = [0.0], [RAIL]
    level = 0.0
    for index, delay, rising in sorted(changes):
        change = 100e-12 + index * PERIOD + delay
        data_times += [change - 5e-12, change + 5e-12]
        data_levels += [level, RAIL if rising else 0.0]
        level = RAIL if rising else 0.0
        if rising:
            # falls at once, reaching 20 % of the rail 34 ps after the change
            first_times += [change + 10e-12, change + 40e-12]
            first_levels += [RAIL, 0.0]
        else:
            # rises once the clock falls, reaching 80 % 40 ps after the fall
            fall = 100e-12 + index * PERIOD + PERIOD / 2
            first_times += [fall, fall + 50e-12]
            first_levels += [0.0, RAIL]
    t = np.arange(0.0, 12 * PERIOD, 0.5e-12)
    return (t, np.interp(t, clock_times, clock_levels), np.interp(t, data_times, data_levels),
            np.interp(t, first_times, first_levels), np.interp(t, second_times, second_levels))


def expected(changes):
    setups, holds = [], []
    for index, delay, rising in changes:
        settled = delay + 34e-12 if rising else PERIOD / 2 + 40e-12
        setups.append(PERIOD - settled)
        holds.append(delay - 21e-12)
    return min(setups), min(holds)


@pytest.mark.parametrize("changes", [[(2, 150e-12, True), (6, 100e-12, False)],
                                     [(2, 100e-12, True), (6, 150e-12, False)],
                                     [(2, 90e-12, True), (6, 170e-12, False), (9, 120e-12, True)]])
def test_retime_slack_takes_the_worst_change(changes):
    t, clock, data, first, second = flop_waves(changes)
    setup, hold = paths.retime_slack(t, clock, data, first, second, RAIL / 2)
    want_setup, want_hold = expected(changes)
    assert setup == pytest.approx(want_setup, abs=0.5e-12)
    assert hold == pytest.approx(want_hold, abs=0.5e-12)


def test_retime_slack_ignores_a_dip_while_the_data_flop_evaluates():
    changes = [(2, 150e-12, True), (6, 100e-12, False)]
    t, clock, data, first, second = flop_waves(changes)
    dip = (t > 100e-12 + 4 * PERIOD + 60e-12) & (t < 100e-12 + 4 * PERIOD + 90e-12)
    data = np.where(dip, 0.3, data)
    assert paths.retime_slack(t, clock, data, first, second, RAIL / 2) == pytest.approx(expected(changes), abs=0.5e-12)


def test_retime_slack_fails_without_changes_or_settling():
    t, clock, data, first, second = flop_waves([(2, 150e-12, True), (6, 100e-12, False)])
    with pytest.raises(ValueError):
        paths.retime_slack(t, clock, np.zeros_like(t), first, second, RAIL / 2)
    with pytest.raises(ValueError):
        paths.retime_slack(t, clock, data, np.full_like(t, RAIL), second, RAIL / 2)
    with pytest.raises(ValueError):
        paths.retime_slack(t, clock, data, first, np.full_like(t, RAIL), RAIL / 2)
    with pytest.raises(ValueError):
        paths.retime_slack(t, clock, data[:-1], first, second, RAIL / 2)


# quadrature of four edge trains

def trains(offsets, cycles=30, drift=0.0):
    periods = 400e-12 * (1 + drift * np.arange(cycles) / cycles)
    starts = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods[:-1])])
    return [starts + (90 * index + offset) / 360 * periods for index, offset in enumerate([0.0, *offsets])]


@pytest.mark.parametrize("offsets", [(1.5, -0.5, 0.7), (-0.7, 0.5, -1.5)])
def test_quadrature_spacing(offsets):
    a, b, c = offsets
    spacing = div2.quadrature(trains(offsets))
    assert spacing == pytest.approx([a, b - a, c - b, -c], abs=1e-6)


def test_quadrature_follows_a_drifting_period():
    spacing = div2.quadrature(trains((2.0, 0.0, 0.0), drift=0.01))
    assert spacing == pytest.approx([2.0, -2.0, 0.0, 0.0], abs=0.02)


def test_quadrature_rejects_missing_phases():
    edges = trains((0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        div2.quadrature(edges[:3])
    with pytest.raises(ValueError):
        div2.quadrature([edges[0], edges[1][:1], edges[2], edges[3]])
    with pytest.raises(ValueError):
        div2.quadrature([edges[0], [], edges[2], edges[3]])


def square(t, period, delay):
    return np.where(((t - delay) % period) < period / 2, 1.2, 0.0)


def test_late_edges_keep_the_last_window_only():
    t = np.arange(0, div2.STOP + div2.STEP / 2, 1e-12)
    waves = [square(t, 400e-12, 100e-12 * index + 50e-12) for index in range(4)]
    edges = div2.late_edges(t, waves, 0.6)
    for index, found in enumerate(edges):
        assert found.min() > div2.STOP - div2.WINDOW
        assert found.max() <= div2.STOP
        assert np.diff(found) == pytest.approx(400e-12, abs=2e-12)
        phase = (found[0] - 100e-12 * index - 50e-12 + 200e-12) % 400e-12 - 200e-12
        assert phase == pytest.approx(0, abs=2e-12)
    assert div2.quadrature(edges) == pytest.approx([0, 0, 0, 0], abs=0.5)


def test_late_edges_of_a_short_run_fail():
    t = np.arange(0, div2.STOP - 1e-9, 1e-12)
    with pytest.raises(ValueError):
        div2.late_edges(t, [square(t, 400e-12, 0)] * 4, 0.6)
    with pytest.raises(ValueError):
        div2.late_edges([], [], 0.6)


def test_quadrature_deck_loads_the_feedback_buffer_with_tspc16s_gates():
    deck = div2.deck(type("Corner", (), {"vdd": 1.2, "includes": lambda self: ""})())
    instances = [line.split() for line in deck.splitlines() if line.lower().startswith("x")]
    loads = [words for words in instances if "div_in" in words[1:-1]]
    assert [words[-1] for words in loads if words[0] != "xclk"] == ["tspc16_gates"]
    assert not any(words[-1] == "tspc16" for words in instances)


# feedback edge

def test_rise_time_of_linear_edges():
    t = np.linspace(0, 4e-9, 40001)
    v = np.clip((t % 1e-9 - 0.3e-9) / 50e-12, 0, 1) * RAIL * (t % 1e-9 < 0.8e-9)
    assert tspc16.rise_time(t, v, RAIL, 0.0) == pytest.approx(30e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        tspc16.rise_time(t, np.zeros_like(t), RAIL, 0.0)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import pump  # noqa: E402

LEADS = [-30e-12, -10e-12, 10e-12, 30e-12]


def line(slope, zero):
    return [slope * (lead - zero) for lead in LEADS]


# zero-charge phase and charge slope

def test_zero_inside_the_leads():
    charges = line(-150e-6, 4e-12)
    assert pump.zero_charge_phase(LEADS, charges) == pytest.approx(4e-12, abs=1e-16)
    assert pump.charge_slope(LEADS, charges) == pytest.approx(-150e-6)


def test_zero_of_the_other_sign():
    assert pump.zero_charge_phase(LEADS, line(-150e-6, -22e-12)) == pytest.approx(-22e-12, abs=1e-16)


def test_zero_outside_the_leads_is_extrapolated():
    assert pump.zero_charge_phase(LEADS, line(-150e-6, 45e-12)) == pytest.approx(45e-12, abs=1e-16)
    assert pump.zero_charge_phase(LEADS, line(-150e-6, -60e-12)) == pytest.approx(-60e-12, abs=1e-16)


def test_zero_interpolates_the_bracketing_pair():
    # a bend away from the crossing must not move it
    charges = [9e-15, 2e-15, -2e-15, -20e-15]
    assert pump.zero_charge_phase(LEADS, charges) == pytest.approx(0.0, abs=1e-18)


def test_unsorted_leads_give_the_same_zero():
    charges = line(-150e-6, 7e-12)
    order = [2, 0, 3, 1]
    shuffled = pump.zero_charge_phase([LEADS[i] for i in order], [charges[i] for i in order])
    assert shuffled == pytest.approx(7e-12, abs=1e-16)


def test_charge_rising_with_lead_is_refused():
    with pytest.raises(ValueError):
        pump.zero_charge_phase(LEADS, line(150e-6, 0.0))


@pytest.mark.parametrize("leads, charges", [
    ([0.0], [1e-15]),
    (LEADS, [1e-15, 0.0, -1e-15]),
    (LEADS, [1e-15, float("nan"), 0.0, -1e-15]),
    ([0.0, 0.0, 1e-12], [1e-15, 0.0, -1e-15]),
])
def test_bad_points_are_refused(leads, charges):
    with pytest.raises(ValueError):
        pump.zero_charge_phase(leads, charges)


# worst of a set

def test_worst_keeps_the_sign_in_both_orders():
    assert pump.worst_signed([3.0, -8.0, 5.0]) == -8.0
    assert pump.worst_signed([5.0, -8.0, 3.0][::-1]) == -8.0
    assert pump.worst_signed([-2.0, 9.0]) == 9.0
    assert pump.worst_signed([9.0, -2.0]) == 9.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        pump.worst_signed([])
    with pytest.raises(ValueError):
        pump.worst_signed([1.0, float("nan")])


# ripple tone

def ripple(amplitude, frequency, cycles=16, points=4000, ramp=0.0, phase=0.3):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    v = (0.6 + amplitude * np.sin(2 * np.pi * frequency * t + phase)
         + 0.5 * amplitude * np.sin(4 * np.pi * frequency * t) + ramp * t)
    return t, v


def test_tone_amplitude_of_a_sine():
    t, v = ripple(1e-3, pump.FREF)
    assert pump.tone_amplitude(t, v, pump.FREF, 0.0, 16 / pump.FREF) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_ignores_a_ramp():
    t, v = ripple(1e-4, pump.FREF, ramp=2e4)
    assert pump.tone_amplitude(t, v, pump.FREF, 0.0, 16 / pump.FREF) == pytest.approx(1e-4, rel=1e-2)


def test_tone_window_must_hold_whole_cycles():
    t, v = ripple(1e-3, pump.FREF)
    with pytest.raises(ValueError):
        pump.tone_amplitude(t, v, pump.FREF, 0.0, 15.5 / pump.FREF)
    with pytest.raises(ValueError):
        pump.tone_amplitude(t, v, pump.FREF, 1 / pump.FREF, 17 / pump.FREF)


# spur and tuning slope

def test_spur_of_a_known_deviation():
    # 300 MHz/V and 1 mV peak: beta = 1.92e-3, sideband beta / 2
    expected = 20 * math.log10(300e6 * 1e-3 / (2 * pump.FREF))
    assert pump.spur_dbc(-300e6, 1e-3) == pytest.approx(expected)
    assert pump.spur_dbc(-300e6, 1e-3) == pytest.approx(-60.35, abs=0.01)
    assert pump.spur_dbc(-600e6, 1e-3) - pump.spur_dbc(-300e6, 1e-3) == pytest.approx(6.02, abs=0.01)


def test_spur_without_ripple_fails():
    with pytest.raises(ValueError):
        pump.spur_dbc(-300e6, 0.0)
    with pytest.raises(ValueError):
        pump.spur_dbc(float("nan"), 1e-3)


def test_tuning_slope_of_a_falling_curve():
    vctrl = [0.3, 0.45, 0.6, 0.75, 0.9]
    frequency = [5.1e9 - 300e6 * v - 100e6 * v ** 2 for v in vctrl]
    assert pump.tuning_slope(vctrl, frequency, 0.6) == pytest.approx(-300e6 - 200e6 * 0.6, rel=1e-9)
    assert pump.tuning_slope(vctrl[::-1], frequency[::-1], 0.6) == pytest.approx(-420e6, rel=1e-9)


def test_tuning_slope_of_a_rising_curve_fails():
    with pytest.raises(ValueError):
        pump.tuning_slope([0.3, 0.6, 0.9], [4.9e9, 5.0e9, 5.1e9], 0.6)


# pulses and logic levels

def square(t, edges, vdd=1.2, rise=10e-12):
    """A wave that starts low and toggles at each edge, with linear edges."""
    v = np.zeros_like(t)
    for index, edge in enumerate(edges):
        step = np.clip((t - edge) / rise, 0.0, 1.0) * vdd
        v = v + step if index % 2 == 0 else v - step
    return v


def test_pulses_high_and_low():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, [1e-9, 1.3e-9, 5e-9, 5.2e-9])
    highs = pump.pulses(t, v, 0.6)
    assert highs[:, 1] - highs[:, 0] == pytest.approx([0.3e-9, 0.2e-9], abs=1e-13)
    lows = pump.pulses(t, 1.2 - v, 0.6, -1)
    assert lows == pytest.approx(highs, abs=1e-13)


def test_pulses_skip_an_unfinished_one():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, [1e-9, 1.3e-9, 9e-9])
    assert pump.pulses(t, v, 0.6).shape == (1, 2)
    with pytest.raises(ValueError):
        pump.pulses(t, v, 0.6, 0)


def test_logic_level():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, [2e-9, 6e-9])
    assert pump.logic_level(t, v, 1e-9, 1.2) == 0
    assert pump.logic_level(t, v, 4e-9, 1.2) == 1
    with pytest.raises(ValueError):
        pump.logic_level(t, v, 2.005e-9, 1.2)
    with pytest.raises(ValueError):
        pump.logic_level(t, v, 11e-9, 1.2)


# phase window

CYCLES = (("lock", 0.0), ("lock", 0.0), ("ref_lead", 1.2e-9), ("lock", 0.0),
          ("fb_lead", -1.2e-9), ("lock", 0.0), ("slip", 0.8e-9), ("lock", 0.0))


def detector(window=500e-12, up=150e-12, down=170e-12, state=300e-12, late_bits=None, period=pump.PERIOD,
             cycles=CYCLES):
    """Waves of a detector whose reference rises at 1 ns each period, as late_cycles reads them."""
    t = np.linspace(0, len(cycles) * period + 1e-9, 400001)
    refs = [1e-9 + index * period for index in range(len(cycles))]
    if late_bits is None:
        late_bits = [int(kind in ("ref_lead", "slip")) for kind, _ in cycles]
    late_edges, level = [], 0
    for ref, bit in zip(refs, late_bits):
        if bit != level:
            late_edges.append(ref + window + 50e-12)
            level = bit
    up_edges, down_edges, state_edges = [], [], []
    for ref, (kind, error) in zip(refs, cycles):
        up_end = ref + max(error, 0.0) + up
        down_end = ref + down
        up_edges += [ref, up_end]
        down_edges += [ref + min(error, 0.0), down_end]
        state_edges += [ref + min(error, 0.0), max(up_end, down_end) + state - down]
    waves = dict(ref=square(t, [edge for ref in refs for edge in (ref, ref + period / 2)]),
                 sample=square(t, [edge for ref in refs for edge in (ref + window, ref + period / 2 + window)]),
                 up=square(t, up_edges), dnb=1.2 - square(t, down_edges), state=square(t, state_edges),
                 late=square(t, late_edges))
    return t, waves


def test_window_and_counts_of_a_known_detector():
    t, waves = detector()
    found = pump.late_cycles(t, waves, CYCLES, 1.2)
    assert found["window"] == pytest.approx(500e-12, abs=1e-13)
    assert found["pulse"] == pytest.approx(170e-12, abs=1e-13)
    assert found["clearance"] == pytest.approx(200e-12, abs=1e-13)
    assert found["counts"] == {"lock": [0, 3], "ref_lead": [1, 1], "fb_lead": [0, 1], "slip": [1, 1]}


def test_longest_pulse_either_way():
    t, waves = detector(up=190e-12, down=120e-12)
    assert pump.late_cycles(t, waves, CYCLES, 1.2)["pulse"] == pytest.approx(190e-12, abs=1e-13)
    t, waves = detector(up=120e-12, down=190e-12)
    assert pump.late_cycles(t, waves, CYCLES, 1.2)["pulse"] == pytest.approx(190e-12, abs=1e-13)


def test_late_in_lock_and_missed_errors_are_counted():
    bits = [0, 1, 0, 0, 1, 0, 0, 0]
    t, waves = detector(late_bits=bits)
    counts = pump.late_cycles(t, waves, CYCLES, 1.2)["counts"]
    assert counts == {"lock": [1, 3], "ref_lead": [0, 1], "fb_lead": [1, 1], "slip": [0, 1]}


def test_error_inside_the_window_is_not_counted():
    t, waves = detector(window=1.5e-9)
    counts = pump.late_cycles(t, waves, CYCLES, 1.2)["counts"]
    assert counts["ref_lead"] == [0, 0]
    assert counts["fb_lead"] == [0, 0]


def test_garbled_detector_waves_fail():
    t, waves = detector()
    flat = dict(waves, sample=np.zeros_like(t))
    with pytest.raises(ValueError):
        pump.late_cycles(t, flat, CYCLES, 1.2)
    with pytest.raises(ValueError):
        pump.late_cycles(t, waves, CYCLES[:-1], 1.2)
    with pytest.raises(ValueError):
        pump.late_cycles(t, dict(waves, late=np.full_like(t, 0.6)), CYCLES, 1.2)
    with pytest.raises(ValueError):
        pump.late_cycles(t, dict(waves, up=np.zeros_like(t)), CYCLES, 1.2)
    with pytest.raises(ValueError):
        pump.late_cycles(t, waves, (("drift", 0.0),) + CYCLES[1:], 1.2)


# lock run and window in one transient

LOCKED = (("lock", 0.0),) * pump.WINDOW_FROM + CYCLES


def test_ripple_and_window_of_one_run():
    t, waves = detector(window=600e-12, cycles=LOCKED)
    vctrl = 0.6 + 30e-6 * np.sin(2 * np.pi * pump.FREF * t + 0.3) + 2e3 * t
    ripple, late = pump.lock_and_window(t, vctrl, waves, 1e-9, 1.2)
    assert ripple == pytest.approx(30e-6, rel=1e-2)
    assert late["window"] == pytest.approx(600e-12, abs=1e-13)
    assert late["pulse"] == pytest.approx(170e-12, abs=1e-13)
    assert late["counts"] == {"lock": [0, 3], "ref_lead": [1, 1], "fb_lead": [0, 1], "slip": [1, 1]}


def test_run_cut_short_fails():
    t, waves = detector(cycles=LOCKED)
    vctrl = 0.6 + 1e-5 * np.sin(2 * np.pi * pump.FREF * t)
    for stop in (1e-9 + (len(LOCKED) - 1.5) * pump.PERIOD, 1e-9 + 5 * pump.PERIOD):
        short = t < stop
        with pytest.raises(ValueError):
            pump.lock_and_window(t[short], vctrl[short], {key: wave[short] for key, wave in waves.items()},
                                 1e-9, 1.2)


def test_window_before_the_lock_cycles_fails():
    # the eight window cycles alone leave two reference edges for the window
    t, waves = detector()
    vctrl = 0.6 + 1e-5 * np.sin(2 * np.pi * pump.FREF * t)
    with pytest.raises(ValueError):
        pump.lock_and_window(t, vctrl, waves, 1e-9, 1.2)


def point(window, pulse, clearance, late_in_lock=0):
    return dict(window=window, pulse=pulse, clearance=clearance,
                counts={"lock": [late_in_lock, 3], "ref_lead": [1, 1], "fb_lead": [0, 1], "slip": [1, 1]})


def test_window_figures_take_the_worst_point_in_both_orders():
    first = point(680e-12, 170e-12, 220e-12)
    second = point(650e-12, 190e-12, 200e-12, late_in_lock=1)
    for results in ([first, second], [second, first]):
        figures = pump.window_figures(results)
        assert figures["late_window_ps"] == pytest.approx(650.0)
        assert figures["locked_pulse_max_ps"] == pytest.approx(190.0)
        assert figures["late_margin_ps"] == pytest.approx(460.0)
        assert figures["late_clearance_ps"] == pytest.approx(200.0)
        assert figures["late_in_lock"] == 1 and figures["late_in_lock_cycles"] == 6
        assert figures["late_on_error"] == 2 and figures["late_on_slip_cycles"] == 2


def test_window_figures_of_nothing_fail():
    with pytest.raises(ValueError):
        pump.window_figures([])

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

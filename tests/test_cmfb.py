import numpy as np
import pytest

from bench import cmfb, oscillator

VDD = 1.2


def comparator_wave(levels, difference, stop=30e-9, vdd=VDD):
    """cm_hi holding each level from 0.3 ns after a reference rise to the next, vsense - vtarget as given."""
    t = np.linspace(0, stop, 30001)
    rises = (np.arange(len(levels)) + 0.5) / oscillator.FREF
    cm_hi = np.zeros_like(t)
    for rise, level in zip(rises, levels):
        cm_hi[t > rise + 0.3e-9] = vdd * level
    vtarget = np.full_like(t, 0.55)
    return dict(t=t, cm_hi=cm_hi, vtarget=vtarget, vsense=vtarget + difference(t))


# successive approximation

@pytest.mark.parametrize("boundary, path, left", [
    (17, [(16, 0), (24, 1), (20, 1), (18, 1), (17, 1)], 16),
    (19, [(16, 0), (24, 1), (20, 1), (18, 0), (19, 1)], 18),
    (15, [(16, 1), (8, 0), (12, 0), (14, 0), (15, 1)], 14),
])
def test_search_path_of_a_known_boundary(boundary, path, left):
    code, steps = cmfb.search(lambda code, index: int(code >= boundary))
    assert steps == path
    assert code == left


def test_search_takes_the_oscillator_benches_path(monkeypatch):
    class Corner:
        vdd = VDD

    for boundary in range(0, 33):
        monkeypatch.setattr(oscillator, "common_mode", lambda corner, code, runs=None: dict(high=int(code >= boundary)))
        monkeypatch.setattr(oscillator, "simulate", lambda corner, runs, name: [None])
        monkeypatch.setattr(oscillator, "decision", lambda wave, start, vdd: 1)
        if boundary in (0, 1, 32):
            with pytest.raises(ValueError):
                oscillator.trim_search(Corner())
            continue
        expected_code, expected = oscillator.trim_search(Corner())
        code, steps = cmfb.search(lambda code, index: int(code >= boundary))
        assert steps == expected[:5]
        assert code == expected_code == boundary - 1


def test_search_asks_for_bit_four_first():
    asked = []
    cmfb.search(lambda code, index: asked.append(index) or 0)
    assert asked == [4, 3, 2, 1, 0]


# decisions implied by those read

def test_implied_by_a_high_below_and_a_low_above():
    known = {16: 0, 17: 1, 24: 1}
    assert cmfb.implied(known, 20) == 1
    assert cmfb.implied(known, 18) == 1
    assert cmfb.implied(known, 17) == 1
    assert cmfb.implied(known, 16) == 0
    assert cmfb.implied(known, 9) == 0


def test_implied_leaves_the_gap_open():
    known = {16: 0, 24: 1}
    assert cmfb.implied(known, 20) is None
    assert cmfb.implied(known, 17) is None
    assert cmfb.implied(known, 25) == 1


def test_implied_refuses_decisions_that_fall_with_the_code():
    known = {8: 1, 16: 0}
    assert cmfb.implied(known, 12) is None
    assert cmfb.implied(known, 20) is None
    assert cmfb.implied(known, 8) == 1


# the sweep's prediction of the trimmed code

def sweep_of(deciding, decisions, extra):
    """Sweep readings: difference at the deciding rise and decision by code, extra (difference, decision) rises."""
    sweep = {}
    for code, value, high in zip(cmfb.SWEEP, deciding, decisions):
        sweep[code] = dict(high=high, difference=value, rises=[(value, high)] + extra.get(code, []))
    return sweep


def test_likely_boundary_crosses_the_middle_of_the_bracket():
    # 5 mV a code, zero at code 14; rises bracket the threshold between 12 and 16 mV
    deciding = [5e-3 * (code - 14) for code in cmfb.SWEEP]
    sweep = sweep_of(deciding, [0, 0, 0, 1, 1], {16: [(12e-3, 0), (16e-3, 1)]})
    assert cmfb.likely_boundary(sweep) == 17


@pytest.mark.parametrize("order", [1, -1])
def test_likely_boundary_takes_the_highest_low_and_the_lowest_high(order):
    deciding = [5e-3 * (code - 14) for code in cmfb.SWEEP]
    extra = {16: [(0.024, 1), (0.02, 0)][::order], 24: [(0.03, 1), (0.012, 0)][::order]}
    # threshold 22 mV, crossed between codes 18 (20 mV) and 19 (25 mV)
    assert cmfb.likely_boundary(sweep_of(deciding, [0, 0, 0, 1, 1], extra)) == 19


def test_likely_boundary_stays_inside_the_sweeps_bracket():
    deciding = [5e-3 * (code - 14) for code in cmfb.SWEEP]
    below = sweep_of(deciding, [0, 0, 0, 1, 1], {8: [(-0.05, 0), (-0.04, 1)]})
    assert cmfb.likely_boundary(below) == 17
    above = sweep_of(deciding, [0, 0, 0, 1, 1], {24: [(0.2, 0), (0.3, 1)]})
    assert cmfb.likely_boundary(above) == 24


def test_likely_boundary_needs_one_turn_from_low_to_high():
    deciding = [5e-3 * (code - 14) for code in cmfb.SWEEP]
    assert cmfb.likely_boundary(sweep_of(deciding, [0, 0, 0, 0, 0], {})) is None
    assert cmfb.likely_boundary(sweep_of(deciding, [0, 1, 0, 1, 1], {})) is None


def test_likely_boundary_fails_on_a_garbled_reading():
    deciding = [5e-3 * (code - 14) for code in cmfb.SWEEP]
    sweep = sweep_of(deciding, [0, 0, 0, 1, 1], {})
    sweep[16]["difference"] = float("nan")
    with pytest.raises(ValueError):
        cmfb.likely_boundary(sweep)


# readings of a common-mode run

def test_sensed_reads_every_rise_and_the_deciding_one():
    wave = comparator_wave([0.5, 1, 0, 1, 1], lambda t: 1e-3 * t / 1e-9)
    found = cmfb.sensed(wave, VDD, 30e-9)
    rises = (np.arange(4) + 0.5) / oscillator.FREF
    # the first level is no decision
    assert [high for _, high in found["rises"]] == [1, 0, 1]
    assert [value for value, _ in found["rises"]] == pytest.approx(1e-3 * rises[1:] / 1e-9, rel=1e-4)
    assert found["high"] == 1
    assert found["difference"] == pytest.approx(22.4e-3, rel=1e-4)
    assert found["vsense"] - found["vtarget"] == pytest.approx(27.5e-3, rel=1e-4)


def test_sensed_fails_on_an_undecided_last_rise():
    wave = comparator_wave([1, 1, 1, 0.5, 1], lambda t: np.zeros_like(t))
    with pytest.raises(ValueError):
        cmfb.sensed(wave, VDD, 30e-9)


def test_half_stop_keeps_the_half_steps_decision():
    levels = [int(index % 2) for index in range(19)]
    start = oscillator.HALF_STEP - 2 / oscillator.FREF
    whole = comparator_wave(levels, lambda t: np.zeros_like(t), stop=oscillator.HALF_STEP)
    inside = whole["t"] <= cmfb.HALF_STOP
    cut = {name: values[inside] for name, values in whole.items()}
    assert oscillator.decision(cut, start, VDD) == oscillator.decision(whole, start, VDD) == 0
    # a run that ends before the rise at 17.5 cycles holds one rise too few
    early = whole["t"] <= cmfb.HALF_STOP - 0.2e-9
    with pytest.raises(ValueError):
        oscillator.decision({name: values[early] for name, values in whole.items()}, start, VDD)

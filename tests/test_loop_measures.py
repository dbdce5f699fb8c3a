import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import calibration, loop, ngspice  # noqa: E402

PERIOD = 1 / 156.25e6
ENABLE = 100e-9


# tank frequency and drift

def tank(first, second, stop=20e-9, split=15e-9, step=2e-12):
    t = np.arange(0, stop + step / 2, step)
    frequency = np.where(t < split, first, second)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * step)])
    return t, 0.3 * np.sin(phase), -0.3 * np.sin(phase)


def test_reading_gives_frequency_and_rising_drift():
    t, p, n = tank(5.000e9, 5.002e9)
    frequency, drift = calibration.reading(t, p, n, 20e-9, window=10e-9)
    assert frequency == pytest.approx(5.001e9, abs=0.1e6)
    assert drift == pytest.approx(2e6, abs=0.1e6)


def test_reading_gives_falling_drift():
    t, p, n = tank(5.002e9, 5.000e9)
    assert calibration.reading(t, p, n, 20e-9, window=10e-9)[1] == pytest.approx(-2e6, abs=0.1e6)


def test_settled_tank_has_no_drift():
    t, p, n = tank(4.97e9, 4.97e9)
    frequency, drift = calibration.reading(t, p, n, 20e-9, window=10e-9)
    assert frequency == pytest.approx(4.97e9, rel=1e-5)
    assert abs(drift) < 0.05e6


def test_reading_outside_the_waveform_fails():
    t, p, n = tank(5e9, 5e9)
    with pytest.raises(ValueError):
        calibration.reading(t, p, n, 25e-9, window=10e-9)
    with pytest.raises(ValueError):
        calibration.reading(t[:10], p[:10], n[:10], 20e-9, window=10e-9)


# band search

def bands(top=5.3e9, step=0.07e9):
    calls = []

    def frequency_at(band):
        calls.append(band)
        return top - step * band
    return frequency_at, calls


def test_band_search_picks_the_nearer_bracketing_band():
    frequency_at, calls = bands()
    band, found = calibration.band_search(frequency_at, 5.00e9)
    assert band == 4
    assert calls == [4, 6, 5]
    assert found[5] == pytest.approx(4.95e9)


def test_band_search_nearer_from_the_other_side():
    frequency_at, calls = bands()
    band, _ = calibration.band_search(frequency_at, 4.97e9)
    assert band == 5
    assert len(calls) == 3


def test_band_search_reads_band_zero_when_it_is_not_a_trial():
    frequency_at, calls = bands()
    band, _ = calibration.band_search(frequency_at, 5.28e9)
    assert band == 0
    assert calls == [4, 2, 1, 0]


def test_band_search_stops_at_the_lowest_band():
    frequency_at, calls = bands()
    band, _ = calibration.band_search(frequency_at, 4.0e9)
    assert band == 7
    assert calls == [4, 6, 7]


def test_band_search_rejects_a_garbled_reading():
    with pytest.raises(ValueError):
        calibration.band_search(lambda band: float("nan"), 5e9)


# lock point

def curve(v):
    return 5.2e9 - 3.3e8 * (v - 0.4) - 1e8 * (v - 0.4) ** 2


def test_lock_point_on_a_quadratic():
    points = [(v, curve(v)) for v in (0.81, 0.45, 0.63)]
    vlock, slope, frequency = calibration.lock_point(points, 5.1e9)
    expected = 0.4 + (-3.3e8 + np.sqrt(3.3e8 ** 2 + 4 * 1e8 * 1e8)) / (2 * 1e8)
    assert vlock == pytest.approx(expected, abs=1e-6)
    assert slope == pytest.approx(-3.3e8 - 2e8 * (expected - 0.4), rel=1e-4)
    assert frequency == pytest.approx(5.1e9, abs=1e3)


def test_lock_point_on_a_line_and_beyond_it():
    vlock, slope, frequency = calibration.lock_point([(0.4, 5.1e9), (0.8, 4.98e9)], 5.0e9)
    assert slope == pytest.approx(-3e8)
    assert vlock == pytest.approx(0.4 + 0.1 / 0.3)
    vlock, _, frequency = calibration.lock_point([(0.4, 5.1e9), (0.6, 5.04e9)], 5.0e9)
    assert vlock == pytest.approx(0.6 + 0.04 / 0.3)
    assert frequency == pytest.approx(5.0e9)


def test_lock_point_clips_to_the_window():
    vlock, _, frequency = calibration.lock_point([(0.4, 5.1e9), (0.8, 4.98e9)], 4.7e9)
    assert vlock == 0.95
    assert frequency == pytest.approx(4.98e9 - 3e8 * 0.15)


def test_lock_point_rejects_a_rising_curve_and_garbled_readings():
    with pytest.raises(ValueError):
        calibration.lock_point([(0.4, 4.9e9), (0.8, 5.1e9)], 5e9)
    with pytest.raises(ValueError):
        calibration.lock_point([(0.4, 5.1e9), (0.4, 4.9e9)], 5e9)
    with pytest.raises(ValueError):
        calibration.lock_point([(0.4, float("nan")), (0.8, 4.9e9)], 5e9)
    with pytest.raises(ValueError):
        calibration.lock_point([(0.4, 5.1e9)], 5e9)


# phase step placement

def test_next_edge_runs_on_from_the_last_edge():
    edges = 1e-9 + 6.4e-9 * np.arange(3)
    assert loop.next_edge(edges, 20e-9, 6.4e-9) == pytest.approx(1e-9 + 3 * 6.4e-9)
    assert loop.next_edge(edges, 13.0e-9, 6.4e-9) == pytest.approx(1e-9 + 2 * 6.4e-9)
    with pytest.raises(ValueError):
        loop.next_edge(edges, 0.5e-9, 6.4e-9)


def test_phase_step_orders_move_reference_and_enable():
    edge, period_fb = 80e-9, PERIOD + 2e-12
    plan = loop.phase_step(edge, period_fb)
    assert plan["reference"] == pytest.approx(edge + period_fb - loop.STEP)
    # the pump comes on between the first pair and the next reference edge, half a period ahead of it
    assert edge < plan["move"] < plan["reference"] < edge + period_fb < plan["enable"]
    assert plan["reference"] + PERIOD - plan["enable"] == pytest.approx(PERIOD / 2, abs=3e-12)


# first ten cycles

def edges_after(error, cycles=40):
    ref = ENABLE + PERIOD / 2 + PERIOD * np.arange(cycles)
    return ref, ref + error(np.arange(cycles))


def test_feedback_count_without_a_slip():
    ref, fb = edges_after(lambda k: 350e-12 * np.exp(-k / 8))
    assert loop.feedback_count(ref, fb, ENABLE) == 10


def test_feedback_count_sees_a_slip_either_way():
    ref, _ = edges_after(lambda k: 0 * k)
    fast = ENABLE + PERIOD * 10 / 11 * np.arange(1, 40)
    slow = ENABLE + PERIOD * 10 / 9 * np.arange(1, 40)
    assert loop.feedback_count(ref, fast, ENABLE) == 11
    assert loop.feedback_count(ref, slow, ENABLE) == 9


def test_feedback_count_needs_ten_cycles_and_ordered_edges():
    ref, fb = edges_after(lambda k: 0 * k + 100e-12, cycles=10)
    with pytest.raises(ValueError):
        loop.feedback_count(ref, fb, ENABLE)
    ref, fb = edges_after(lambda k: 0 * k + 100e-12)
    with pytest.raises(ValueError):
        loop.feedback_count(ref, fb[::-1], ENABLE)


def rows(error, cycles=60, locked=10e-12):
    t = ENABLE + PERIOD / 2 + PERIOD * np.arange(cycles)
    errors = np.column_stack([t, locked + error(np.arange(cycles))])
    before = np.array([[ENABLE - PERIOD / 2, 999e-12]])
    return np.vstack([before, errors])


def test_correction_of_half_the_offset():
    # 350 ps falls to 175 ps after ten cycles and settles on the locked 10 ps
    errors = rows(lambda k: np.where(k < 30, 350e-12 * 0.5 ** (k / 10), 0))
    assert loop.correction_pct(errors, ENABLE) == pytest.approx(50.0, abs=1e-6)
    assert loop.locked_offset(errors, ENABLE) == pytest.approx(10e-12)


def test_correction_of_the_wrong_sign_is_negative():
    errors = rows(lambda k: np.where(k <= 10, 350e-12 + 5e-12 * k, 0))
    assert loop.correction_pct(errors, ENABLE) == pytest.approx(-50 / 350 * 100)


def test_correction_of_a_negative_step():
    errors = rows(lambda k: np.where(k <= 10, -300e-12 + 24e-12 * k, 0))
    assert loop.correction_pct(errors, ENABLE) == pytest.approx(80.0)


def test_correction_fails_on_missing_cycles_or_garbled_rows():
    errors = rows(lambda k: np.where(k < 30, 350e-12 * 0.9 ** k, 0))
    with pytest.raises(ValueError):
        loop.correction_pct(np.delete(errors, 5, axis=0), ENABLE)
    garbled = errors.copy()
    garbled[20, 1] = np.nan
    with pytest.raises(ValueError):
        loop.correction_pct(garbled, ENABLE)
    with pytest.raises(ValueError):
        loop.correction_pct(errors[:12], ENABLE)
    with pytest.raises(ValueError):
        loop.correction_pct(errors[:, 1], ENABLE)
    with pytest.raises(ValueError):
        loop.correction_pct(rows(lambda k: 0 * k), ENABLE)


def test_correction_against_a_locked_phase_from_another_run():
    # eleven rows are enough once the locked phase is given, and a wrong locked phase moves the share
    errors = rows(lambda k: 350e-12 * 0.5 ** (k / 10), cycles=11, locked=0)
    assert loop.correction_pct(errors, ENABLE, locked=0.0) == pytest.approx(50.0, abs=1e-6)
    assert loop.correction_pct(errors, ENABLE, locked=175e-12) == pytest.approx(100.0, abs=1e-6)
    with pytest.raises(ValueError):
        loop.correction_pct(errors, ENABLE)
    with pytest.raises(ValueError):
        loop.correction_pct(errors, ENABLE, locked=float("nan"))
    with pytest.raises(ValueError):
        loop.correction_pct(errors[:10], ENABLE, locked=0.0)


# the split run

def test_split_match_of_equal_runs_is_zero_and_sees_the_largest_gap():
    first = rows(lambda k: 350e-12 * 0.8 ** k, cycles=20)
    assert loop.split_match_pct(first, first, ENABLE, ENABLE, 10e-12) == pytest.approx(0, abs=1e-9)
    # the second run is 35 ps apart at cycle 4 alone, and enabled 1 us later
    second = rows(lambda k: 350e-12 * 0.8 ** k + np.where(k == 4, 35e-12, 0), cycles=20)
    second[:, 0] += 1e-6
    assert loop.split_match_pct(first, second, ENABLE, ENABLE + 1e-6, 10e-12) == pytest.approx(10.0)
    assert loop.split_match_pct(second, first, ENABLE + 1e-6, ENABLE, 10e-12) == pytest.approx(10.0)
    # beyond the tenth cycle a gap does not count
    late = rows(lambda k: 350e-12 * 0.8 ** k + np.where(k == 11, 100e-12, 0), cycles=20)
    assert loop.split_match_pct(first, late, ENABLE, ENABLE, 10e-12) == pytest.approx(0, abs=1e-9)


def test_split_match_fails_on_short_or_garbled_runs():
    first = rows(lambda k: 350e-12 * 0.8 ** k, cycles=20)
    with pytest.raises(ValueError):
        loop.split_match_pct(first, first[:8], ENABLE, ENABLE, 0.0)
    with pytest.raises(ValueError):
        loop.split_match_pct(first, np.delete(first, 4, axis=0), ENABLE, ENABLE, 0.0)
    with pytest.raises(ValueError):
        loop.split_match_pct(first, first, ENABLE, ENABLE, "none")
    with pytest.raises(ValueError):
        loop.split_match_pct(rows(lambda k: 0 * k, locked=0), first, ENABLE, ENABLE, 0.0)


def test_tuning_curve_about_the_lock_point():
    # f = 5.2 GHz - 400 MHz/V (v - 0.3) + 150 MHz/V^2 (v - 0.3)^2, moved by 2 MHz at 0.6 V
    def curve(v):
        return 5.2e9 - 400e6 * (v - 0.3) + 150e6 * (v - 0.3) ** 2
    points = [(0.9, curve(0.9)), (0.3, curve(0.3)), (0.55, curve(0.55))]
    found = loop.tuning_curve(points, 0.6, curve(0.6) + 2e6)
    assert found["kvco"] == pytest.approx(-400e6 + 2 * 150e6 * 0.3, rel=1e-6)
    assert found["kvco2"] == pytest.approx(150e6, rel=1e-6)
    assert found["f0"] == pytest.approx(curve(0.6) + 2e6)
    assert (found["lowest"], found["highest"]) == (0.3, 0.9)


def test_tuning_curve_rejects_bad_readings():
    good = [(0.3, 5.2e9), (0.6, 5.1e9), (0.9, 5.0e9)]
    for points in (good[:2], good + [(1.0, 4.9e9)], [(0.3, 5.2e9), (0.3, 5.1e9), (0.9, 5.0e9)],
                   [(0.3, float("nan")), (0.6, 5.1e9), (0.9, 5.0e9)], "garbled"):
        with pytest.raises(ValueError):
            loop.tuning_curve(points, 0.6, 5.1e9)
    with pytest.raises(ValueError):
        loop.tuning_curve(good, 0.95, 5.1e9)


def loop_tank(gain, stop=80e-9, step=2e-12):
    # vctrl falls 60 mV with a 20 ns time constant and carries a 10 GHz ripple of 20 mV
    t = np.arange(0, stop + step / 2, step)
    mean = 0.64 - 0.06 * (1 - np.exp(-t / 20e-9))
    frequency = 5e9 + gain * (mean - 0.64)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * step)])
    vctrl = mean + 0.02 * np.sin(2 * phase)
    return t, 0.3 * np.sin(phase), -0.3 * np.sin(phase), vctrl


def test_tuning_gain_of_a_moving_loop():
    for gain in (-330e6, -400e6, 250e6):
        t, p, n, vctrl = loop_tank(gain)
        assert loop.tuning_gain(t, p, n, vctrl, 2e-9, 78e-9) == pytest.approx(gain, rel=0.01)
    # the tank's sides swapped still read the same frequency
    t, p, n, vctrl = loop_tank(-330e6)
    assert loop.tuning_gain(t, n, p, vctrl, 2e-9, 78e-9) == pytest.approx(-330e6, rel=0.01)


def test_tuning_gain_refuses_a_still_or_short_run():
    t, p, n, vctrl = loop_tank(-330e6)
    with pytest.raises(ValueError):
        loop.tuning_gain(t, p, n, vctrl, 60e-9, 78e-9)
    with pytest.raises(ValueError):
        loop.tuning_gain(t, p, n, 0.6 + 0 * t, 2e-9, 78e-9)
    with pytest.raises(ValueError):
        loop.tuning_gain(t, p, n, vctrl[:-5], 2e-9, 78e-9)
    with pytest.raises(ValueError):
        loop.tuning_gain(t, 0 * t, 0 * t, vctrl, 2e-9, 78e-9)


def test_edge_sharpness_gives_the_rise_time():
    edge = loop.edge_sharpness(30e-12)
    t = np.linspace(-100e-12, 100e-12, 200001)
    v = 0.5 * (1 + np.tanh(edge * np.sin(2 * np.pi * 156.25e6 * t)))
    assert np.interp(0.8, v, t) - np.interp(0.2, v, t) == pytest.approx(30e-12, rel=1e-3)
    # twice the rise time, half the sharpness
    assert loop.edge_sharpness(60e-12) == pytest.approx(edge / 2)
    for bad in (0, -30e-12, "fast"):
        with pytest.raises(ValueError):
            loop.edge_sharpness(bad)


# model agreement

def response(times, step):
    # the error holds the step up to the first reference edge, half a period after enabling
    since = times - PERIOD / 2
    return step * np.exp(-since / 100e-9) * np.cos(since / 80e-9)


def test_model_error_is_zero_for_the_same_response():
    seen = {}

    def model(times, step):
        seen.update(times=times, step=step)
        return response(times, step)
    errors = rows(lambda k: response(PERIOD / 2 + PERIOD * k, 350e-12), cycles=160)
    assert loop.model_error_pct(errors, ENABLE, model) == pytest.approx(0, abs=0.01)
    assert seen["step"] == pytest.approx(350e-12)
    assert seen["times"][0] == pytest.approx(PERIOD / 2)


def test_model_error_takes_the_largest_difference_in_either_order():
    def deviated(early, late):
        def model(times, step):
            values = response(times, step)
            values[3] += early * step
            values[40] += late * step
            return values
        return model
    errors = rows(lambda k: response(PERIOD / 2 + PERIOD * k, 350e-12), cycles=160)
    assert loop.model_error_pct(errors, ENABLE, deviated(0.05, -0.12)) == pytest.approx(12, abs=0.01)
    assert loop.model_error_pct(errors, ENABLE, deviated(-0.12, 0.05)) == pytest.approx(12, abs=0.01)
    assert loop.model_error_pct(errors, ENABLE, deviated(0.3, 0.0)) == pytest.approx(30, abs=0.01)


def test_model_of_the_wrong_sign_differs_by_twice_the_step():
    errors = rows(lambda k: response(PERIOD / 2 + PERIOD * k, 350e-12), cycles=160)
    assert loop.model_error_pct(errors, ENABLE, lambda times, step: -response(times, step)) == \
        pytest.approx(200, abs=0.01)


def test_model_error_fails_on_a_garbled_model():
    errors = rows(lambda k: response(PERIOD / 2 + PERIOD * k, 350e-12), cycles=160)
    with pytest.raises(ValueError):
        loop.model_error_pct(errors, ENABLE, lambda times, step: response(times, step)[:-1])
    with pytest.raises(ValueError):
        loop.model_error_pct(errors, ENABLE, lambda times, step: response(times, step) * np.nan)
    with pytest.raises(ValueError):
        loop.model_error_pct(errors[:10], ENABLE, response)


# phase error table shared with the behavioural runs

def square(t, edges, vdd, width=1e-9, rise=20e-12):
    corners = np.sort(np.concatenate([edges, edges + rise, edges + width, edges + width + rise]))
    levels = np.tile([0, vdd, vdd, 0], len(edges))
    return np.interp(t, corners, levels)


def test_phase_error_table_from_wrdata(tmp_path):
    t = np.arange(0, 40e-9, 5e-12)
    ref = 2e-9 + PERIOD * np.arange(6)
    fb = ref + np.array([350, 300, 200, 100, 40, 10]) * 1e-12
    columns = [t, square(t, ref, 1.2), t, square(t, fb, 1.2), t, 0.6 + 0 * t]
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack(columns))
    errors, (ref_edges, fb_edges) = loop.phase_error_table(path, 1.2)
    assert errors[:, 1] == pytest.approx([350e-12, 300e-12, 200e-12, 100e-12, 40e-12, 10e-12], abs=0.1e-12)
    errors, _ = loop.phase_error_table(path, 1.2, after=ref[2] - 1e-9)
    assert errors[0, 1] == pytest.approx(200e-12, abs=0.1e-12)


def test_phase_error_table_needs_two_vectors(tmp_path):
    path = tmp_path / "run.txt"
    t = np.arange(0, 1e-9, 1e-12)
    np.savetxt(path, np.column_stack([t, t]))
    with pytest.raises(ValueError):
        loop.phase_error_table(path, 1.2)


# ngspice stopped and resumed

DECK = """session test
vref a 0 pulse(0 1 1n 20p 20p 2n 5n)
r1 a b 100
c1 b 0 10f
.end
"""


def test_session_moves_an_edge_between_stops(tmp_path):
    with calibration.Session(DECK, tmp_path, "rc") as session:
        session.run_to(10e-9, "tran 1p 30n 0 1p")
        t, (a,) = session.table(["v(a)"])
        assert t[-1] == pytest.approx(10e-9)
        session("alter @vref[pulse] = [ 0 1 12.5n 20p 20p 2n 5n ]")
        session.run_to(20e-9, "tran 1p 30n 0 1p")
        t, (a,) = session.table(["v(a)"])
    edges = loop.measure.crossings(t, a, 0.5)
    assert edges[edges > 10e-9] == pytest.approx([12.51e-9, 17.51e-9], abs=2e-12)


def test_session_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        with calibration.Session(DECK, tmp_path, "rc") as session:
            session("nonsense 3")


# the whole deck's operating point

class HeldSession:
    """Stands in for ngspice: the operating point holds vctrl only at the held levels."""

    made = []

    def __init__(self, deck, folder, name):
        self.vlock = float(deck.split("=")[1].split()[0])
        self.made.append(self)
        self.closed = False
        self.process = self

    def run_to(self, stop, tran):
        self.time = stop

    def table(self, vectors):
        start = self.vlock if any(abs(self.vlock - level) < 1e-9 for level in self.holds) else 0.5926
        return np.array([0.0, self.time]), [np.array([start, start])]

    def kill(self):
        self.closed = True

    def wait(self):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.closed = True


def held_decks(monkeypatch, holds):
    HeldSession.made, HeldSession.holds = [], holds
    monkeypatch.setattr(loop, "Session", HeldSession)
    monkeypatch.setattr(loop, "loop_deck", lambda corner, codes, tstop: (f".ic v(vctrl)={codes['vlock']!r}\n", "tran"))


def test_held_session_tries_again_until_vctrl_is_held(monkeypatch, capsys, tmp_path):
    held_decks(monkeypatch, [0.65 + 2 * loop.OP_NUDGE])
    with loop.held_session(ngspice.Corner("tt", 1.2, tmp_path), dict(vlock=0.65), 1e-6, "loop") as (session, tran):
        assert session.vlock == pytest.approx(0.65 + 2 * loop.OP_NUDGE)
    assert [item.closed for item in HeldSession.made] == [True, True, True]
    assert "loop_op_tries = 3" in capsys.readouterr().out


def test_held_session_fails_once_the_tries_are_spent(monkeypatch, tmp_path):
    held_decks(monkeypatch, [0.65 + loop.OP_TRIES * loop.OP_NUDGE])
    with pytest.raises(ngspice.SimulationError, match="no operating point"):
        with loop.held_session(ngspice.Corner("tt", 1.2, tmp_path), dict(vlock=0.65), 1e-6, "loop"):
            pass
    assert len(HeldSession.made) == loop.OP_TRIES and all(item.closed for item in HeldSession.made)


# model wiring

def test_model_response_passes_the_measured_blocks(monkeypatch, tmp_path):
    seen = {}

    class Filter:
        def __init__(self, r1, c1, c2, r3, c3, c_vctrl=0.0):
            self.r1, self.c1, self.c2, self.r3, self.c3, self.c_vctrl = r1, c1, c2, r3, c3, c_vctrl

    class Loop:
        def __init__(self, icp, detector_gain, kvco, filter, divide=32, fref=156.25e6):
            seen.update(icp=icp, detector_gain=detector_gain, kvco=kvco, filter=filter)

        def phase_error(self, times, step):
            return np.zeros_like(times)

    def filter_from_netlist(path, corner=None):
        seen["netlist"] = path
        seen["corner"] = corner
        return Filter(9e3, 28e-12, 0.6e-12, 20e3, 0.2e-12)

    for name, stand_in in (("Filter", Filter), ("Loop", Loop), ("filter_from_netlist", filter_from_netlist)):
        monkeypatch.setattr(loop, name, stand_in)

    corner = ngspice.Corner("tt", 1.2, tmp_path)
    codes = dict(band=3, cm=15, icp=5, vlock=0.68, kvco_lock=-332e6)
    charge = dict(icp=120e-6, detector_gain=1.3, offset_s=-5e-12, c_vcp=0.15e-12)
    phase_error = loop.model_response(corner, codes, 0.9e-12, charge)
    assert phase_error(np.ones(3), 350e-12) == pytest.approx(np.zeros(3))
    assert seen["netlist"] == corner.cells
    assert seen["icp"] == 120e-6 and seen["detector_gain"] == 1.3
    assert seen["kvco"] == pytest.approx(332e6)
    assert seen["corner"] == "tt"
    assert seen["filter"].c_vctrl == 0.9e-12 and seen["filter"].r3 == 20e3 and seen["filter"].c1 == 28e-12
    assert seen["filter"].c2 == pytest.approx(0.75e-12)


# common-mode trim

def test_common_mode_code_from_one_reading():
    # 36 mV high at code 15 is five codes at 7.2 mV a code
    assert calibration.common_mode_code([dict(cm=15, cm_error=36e-3)], slope=7.2e-3) == 10
    assert calibration.common_mode_code([dict(cm=15, cm_error=-36e-3)], slope=7.2e-3) == 20


def test_common_mode_code_from_two_readings_in_either_order():
    low, high = dict(cm=10, cm_error=-20e-3), dict(cm=15, cm_error=30e-3)
    assert calibration.common_mode_code([high, low]) == 12
    assert calibration.common_mode_code([low, high]) == 12


def test_common_mode_code_rejects_a_falling_or_garbled_sense():
    with pytest.raises(ValueError):
        calibration.common_mode_code([dict(cm=10, cm_error=20e-3), dict(cm=15, cm_error=-30e-3)])
    with pytest.raises(ValueError):
        calibration.common_mode_code([dict(cm=15, cm_error=float("nan"))])
    with pytest.raises(ValueError):
        calibration.common_mode_code([dict(cm=15, cm_error=1e-3), dict(cm=15, cm_error=2e-3)])
    with pytest.raises(ValueError):
        calibration.common_mode_code([])


def test_session_restart_starts_a_new_transient(tmp_path):
    with calibration.Session(DECK, tmp_path, "rc") as session:
        session.run_to(10e-9, "tran 1p 30n 0 1p")
        session.restart()
        session("alter @vref[pulse] = [ 0 1 0.5n 20p 20p 2n 5n ]")
        session.run_to(3e-9, "tran 1p 30n 0 1p")
        t, (a,) = session.table(["v(a)"])
    assert t[0] == 0 and t[-1] == pytest.approx(3e-9, abs=2e-12)
    assert loop.measure.crossings(t, a, 0.5) == pytest.approx([0.51e-9], abs=2e-12)


class TrimOscillator:
    """A sensed common mode that rises 4.5 mV a code and meets its target at code 19.6."""

    def __init__(self):
        self.readings = []

    def read(self, band, cm, vtune, common_mode=False):
        self.readings.append(dict(band=band, cm=cm, vtune=vtune, cm_error=4.5e-3 * (cm - 19.6)))
        return self.readings[-1]


class TrimCorner:
    def __init__(self, name):
        self.name = name


def test_common_mode_trim_reads_once_when_the_start_code_is_nearest(monkeypatch):
    monkeypatch.setitem(calibration.START_CM_CODES, "ss", 20)
    oscillator = TrimOscillator()
    assert calibration.trim_common_mode(oscillator, TrimCorner("ss"), 0.6) == 20
    assert [(item["band"], item["cm"]) for item in oscillator.readings] == [(3, 20)]


def test_common_mode_trim_reads_a_second_code_from_a_far_start(monkeypatch):
    for start in (12, 27):
        monkeypatch.setitem(calibration.START_CM_CODES, "ff", start)
        oscillator = TrimOscillator()
        assert calibration.trim_common_mode(oscillator, TrimCorner("ff"), 0.6) == 20
        assert oscillator.readings[0]["cm"] == start
        assert len(oscillator.readings) == 2


def test_common_mode_trim_keeps_the_tt_code_unread():
    oscillator = TrimOscillator()
    assert calibration.trim_common_mode(oscillator, TrimCorner("tt"), 0.6) == calibration.TT_CM_CODE
    assert oscillator.readings == []

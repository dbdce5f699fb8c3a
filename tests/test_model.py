import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise, ripple  # noqa: E402
from model.loop import Filter, Loop  # noqa: E402
from model.netlist import filter_from_netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def plan_filter(**changes):
    values = dict(r1=9e3, c1=28e-12, c2=0.6e-12, r3=20e3, c3=0.2e-12)
    values.update(changes)
    return Filter(**values)


# filter

def test_plan_filter_roots_by_hand():
    # zero 1 / (2 pi R1 C1); poles from s^2 C2 R1C1 R3C3 + s (C2 R1C1 + C2 R3C3 + C1 R3C3 + C3 R1C1) + C1 + C2 + C3,
    # worked by hand: 1.4226e-19 / 1.2096e-27 and 4.8974e-19 / 1.2096e-27 rad/s
    f = plan_filter()
    assert f.zero_hz() == pytest.approx(631.57e3, rel=1e-4)
    assert f.poles_hz() == pytest.approx([18.72e6, 64.44e6], rel=2e-3)


def test_vctrl_capacitance_loads_c3():
    plain, loaded = plan_filter(), plan_filter(c_vctrl=0.45e-12)
    assert loaded.c3_total == pytest.approx(0.65e-12)
    assert loaded.poles_hz()[0] < 0.8 * plain.poles_hz()[0]


def test_netlist_filter_matches_the_drawn_cell():
    f = filter_from_netlist(ROOT / "analog" / "lf.spice", "tt")
    assert f.r1 == pytest.approx(9.0e3, rel=0.01)
    assert f.c1 == pytest.approx(28e-12, rel=0.01)
    assert f.c2 == pytest.approx(0.6e-12, rel=0.01)
    assert f.r3 == pytest.approx(20e3, rel=0.01)
    assert f.c3 == pytest.approx(0.2e-12, rel=0.01)


def test_netlist_corner_moves_the_values():
    typical = filter_from_netlist(ROOT / "analog" / "lf.spice", "tt")
    slow = filter_from_netlist(ROOT / "analog" / "lf.spice", "ss")
    assert slow.r1 / typical.r1 == pytest.approx(286 / 260 * (1 + 170e-6 * 78 + 0.4e-6 * 78 ** 2), rel=0.01)
    assert slow.c1 / typical.c1 == pytest.approx(1.1, rel=1e-3)


def test_netlist_slip_moves_the_filter(tmp_path):
    text = (ROOT / "analog" / "lf.spice").read_text().replace("w=19.95u l=19.95u", "w=1.995u l=1.995u")
    path = tmp_path / "lf.spice"
    path.write_text(text)
    assert filter_from_netlist(path, "tt").c2 == pytest.approx(6.3e-15, rel=0.05)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("XR3 vcp vctrl vss rppd w=1u l=77.58u", "XR3 vcp vctrl vss rppd w=1u"),
    lambda text: text.replace("l=34.76u", "l=3x4.76u"),
    lambda text: text.replace(".ends lf", ""),
    lambda text: text.replace(".subckt lf", ".subckt lfx"),
    lambda text: text.replace("XR3 vcp vctrl", "XR3 vcp n1"),
])
def test_netlist_garbled_fails(tmp_path, edit):
    path = tmp_path / "lf.spice"
    path.write_text(edit((ROOT / "analog" / "lf.spice").read_text()))
    with pytest.raises(ValueError):
        filter_from_netlist(path, "tt")


def test_netlist_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        filter_from_netlist(tmp_path / "none.spice", "tt")
    with pytest.raises(ValueError):
        filter_from_netlist(ROOT / "analog" / "lf.spice", "nokit")


# loop

def second_order(zeta, natural_hz):
    # C2 and C3 negligible, no sampling delay: G = wn^2 (1 + s tau) / s^2 with tau = 2 zeta / wn
    wn = 2 * np.pi * natural_hz
    c1 = 100e-12
    tau = 2 * zeta / wn
    f = Filter(tau / c1, c1, 1e-19, 1e-3, 1e-19)
    icp = 100e-6
    kvco = wn ** 2 * c1 * 32 / icp
    return Loop(icp, 1.0, kvco, f, fref=1e15), wn, tau


def test_second_order_bandwidth_and_margin():
    loop, wn, tau = second_order(0.707, 1e6)
    zeta = 0.707
    b = 1 + 2 * zeta ** 2
    assert loop.bandwidth_hz() == pytest.approx(wn * np.sqrt(b + np.sqrt(b ** 2 + 1)) / (2 * np.pi), rel=1e-3)
    crossover = np.sqrt((wn ** 4 * tau ** 2 + np.sqrt(wn ** 8 * tau ** 4 + 4 * wn ** 4)) / 2)
    assert loop.crossover_hz() == pytest.approx(crossover / (2 * np.pi), rel=1e-3)
    assert loop.phase_margin_deg() == pytest.approx(np.degrees(np.arctan(crossover * tau)), abs=0.05)


def test_plan_loop_figures():
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    assert loop.crossover_hz() == pytest.approx(2.43e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(63.1, abs=0.3)
    assert loop.bandwidth_hz() == pytest.approx(3.73e6, rel=0.01)


def test_delay_costs_margin():
    # half a reference period at the crossover, in degrees
    slow = Loop(165e-6, 1.0, 330e6, plan_filter())
    fast = Loop(165e-6, 1.0, 330e6, plan_filter(), fref=1e15)
    assert fast.phase_margin_deg() - slow.phase_margin_deg() == pytest.approx(180 * 2.43e6 / 156.25e6, rel=0.02)


def test_loop_rejects_bad_inputs():
    with pytest.raises(ValueError):
        Loop(165e-6, 1.0, -330e6, plan_filter())
    with pytest.raises(ValueError):
        Loop(float("nan"), 1.0, 330e6, plan_filter())
    with pytest.raises(ValueError):
        Loop(165e-6, 1.0, 330e6, "filter")
    with pytest.raises(ValueError):
        plan_filter(c3=0)


# step response

def test_first_two_cycles_by_hand():
    # with C2 and C3 negligible, vctrl = i R1 + q / C1, and the feedback edge moves by
    # k = KVCO / (N fref) times the integral of vctrl; each pulse's width is a quadratic's root
    icp, kvco, r1, c1, step = 165e-6, 330e6, 9e3, 28e-12, 350e-12
    loop = Loop(icp, 1.0, kvco, Filter(r1, c1, 1e-17, 1.0, 1e-18))
    period = 1 / 156.25e6
    k = kvco / (32 * 156.25e6)
    a = k * icp / (2 * c1)

    def root(b, c):
        return (-b + np.sqrt(b ** 2 + 4 * a * c)) / (2 * a)

    width = root(1 + k * icp * r1, step)
    charge = icp * width
    moved = (width - step) - k * charge / c1 * (period - width)
    second = root(1 + k * icp * r1 + k * charge / c1, step + moved)
    errors = loop.phase_error(3e-9 + np.arange(2) * period, step)
    assert errors[0] == pytest.approx(width, rel=1e-3)
    assert errors[1] == pytest.approx(second, rel=1e-3)
    assert second < width < step


def test_step_settles_and_matches_a_fine_simulation():
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    period = 1 / 156.25e6
    times = 3.2e-9 + np.arange(160) * period
    errors = loop.phase_error(times, 350e-12)
    # worked on a 0.2 ps Euler simulation of the same pulses
    assert errors[:6] * 1e12 == pytest.approx([350.0, 337.2, 313.8, 286.0, 256.8, 227.6], abs=0.5)
    assert abs(errors[-1]) < 2e-12
    assert np.min(errors) < 0


def test_step_sign_follows_the_step():
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    times = 3.2e-9 + np.arange(20) / 156.25e6
    assert loop.phase_error(times, -200e-12) == pytest.approx(-loop.phase_error(times, 200e-12), abs=2e-12)


def test_step_on_a_subset_of_edges():
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    times = 3.2e-9 + np.arange(40) / 156.25e6
    every = loop.phase_error(times, 350e-12)
    assert loop.phase_error(times[5::7], 350e-12) == pytest.approx(every[5::7], abs=1e-16)


def test_step_rejects_bad_times():
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    with pytest.raises(ValueError):
        loop.phase_error([], 350e-12)
    with pytest.raises(ValueError):
        loop.phase_error([1e-9, 4e-9], 350e-12)
    with pytest.raises(ValueError):
        loop.phase_error([3e-9, 2e-9], 350e-12)
    with pytest.raises(ValueError):
        loop.phase_error([3e-9], 4e-9)


# noise

def test_flat_spectrum_integral():
    # -100 dBc/Hz from 10 kHz to 40 MHz at 5 GHz: sqrt(2e-10 x 39.99e6) rad, over 2 pi 5 GHz
    frequency = np.logspace(3, 9, 61)
    timing = noise.timing_from_dbc(np.full(frequency.size, -100.0), 5e9)
    expected = np.sqrt(2e-10 * (40e6 - 10e3)) / (2 * np.pi * 5e9)
    assert noise.rms_jitter(frequency, timing) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.847e-12, rel=1e-3)


def test_power_law_integral():
    # 1e-20 (1 MHz / f)^2 s^2/Hz integrates to 1e-8 (1 / 10 kHz - 1 / 40 MHz)
    frequency = np.logspace(3, 9, 13)
    psd = 1e-20 * (1e6 / frequency) ** 2
    assert noise.integrate(frequency, psd) == pytest.approx(1e-8 * (1 / 1e4 - 1 / 40e6), rel=1e-9)
    psd = 1e-20 * (1e6 / frequency)
    assert noise.integrate(frequency, psd) == pytest.approx(1e-14 * np.log(4000), rel=1e-9)


def test_spectrum_that_does_not_cover_the_band_fails():
    frequency = np.logspace(5, 9, 20)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.ones(20))
    with pytest.raises(ValueError):
        noise.integrate(np.logspace(3, 9, 5), [1, 1, np.nan, 1, 1])
    with pytest.raises(ValueError):
        noise.integrate(np.logspace(3, 9, 5), [1, 1, 0, 1, 1])


def test_reference_assumption():
    assert noise.reference_dbc(np.array([1e4]))[0] == pytest.approx(-134.865, abs=0.002)
    assert noise.reference_dbc(np.array([1e8]))[0] == pytest.approx(-149.986, abs=0.002)


def test_pump_noise_referred_to_timing():
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    # 1 pA/sqrt(Hz) against 165 uA a cycle of 6.4 ns
    assert noise.pump_input_timing(1e-24, loop) == pytest.approx((1e-12 / (165e-6 * 156.25e6)) ** 2)


def tone(centre, power, points=4001, width=0.02):
    """A one-sided spectrum holding power in a narrow band at centre, on a floor far below it."""
    frequency = np.logspace(3, 9, points)
    inside = np.abs(np.log(frequency / centre)) < width
    band = centre * (np.exp(width) - np.exp(-width))
    return frequency, np.where(inside, power / band, power / band * 1e-12)


def edge_timing_rms(t, phase, carrier):
    """rms of the rising edges' times about a straight line through them."""
    from bench.measure import crossings
    edges = crossings(t, np.sin(phase), 0.0)
    index = np.arange(edges.size)
    residual = edges - np.polyval(np.polyfit(index, edges, 1), index)
    return np.sqrt(np.mean(residual ** 2))


def test_fm_tone_timing_from_its_edges_and_from_the_model():
    carrier, deviation, modulation = 5e9, 2e6, 10e6
    expected = deviation / (np.sqrt(2) * 2 * np.pi * modulation * carrier)
    assert expected == pytest.approx(4.502e-12, rel=1e-3)

    t = np.arange(0, 10 / modulation, 1e-12)
    phase = 2 * np.pi * carrier * t + deviation / modulation * np.sin(2 * np.pi * modulation * t)
    assert edge_timing_rms(t, phase, carrier) == pytest.approx(expected, rel=0.01)

    frequency, frequency_psd = tone(modulation, deviation ** 2 / 2)
    timing = noise.frequency_noise_to_timing(frequency, frequency_psd, carrier)
    assert noise.rms_jitter(frequency, timing) == pytest.approx(expected, rel=0.01)
    # the same tone at 2 MHz times more jitter, as the integral of the frequency error
    frequency, frequency_psd = tone(2e6, deviation ** 2 / 2)
    timing = noise.frequency_noise_to_timing(frequency, frequency_psd, carrier)
    assert noise.rms_jitter(frequency, timing) == pytest.approx(5 * expected, rel=0.01)


@pytest.mark.parametrize("frequency, psd, carrier", [
    (np.logspace(3, 9, 5), [1, 1, np.nan, 1, 1], 5e9),
    (np.logspace(3, 9, 5), [1, 1, 1, 1], 5e9),
    (np.logspace(3, 9, 5), np.ones((5, 2)), 5e9),
    (np.logspace(9, 3, 5), np.ones(5), 5e9),
    ([1e3, 1e4, 1e4, 1e5, 1e6], np.ones(5), 5e9),
    ([], [], 5e9),
    (np.logspace(3, 9, 5), np.ones(5), 0.0),
    (np.logspace(3, 9, 5), np.ones(5), float("nan")),
])
def test_frequency_noise_garbled_fails(frequency, psd, carrier):
    with pytest.raises(ValueError):
        noise.frequency_noise_to_timing(frequency, psd, carrier)


def test_pm_tone_timing_from_dbc():
    # a phase modulation of beta rad peak has L = beta^2 / 4 in its one sideband
    carrier, beta, modulation = 5e9, 0.02, 5e6
    expected = beta / (np.sqrt(2) * 2 * np.pi * carrier)
    t = np.arange(0, 10 / modulation, 1e-12)
    phase = 2 * np.pi * carrier * t + beta * np.sin(2 * np.pi * modulation * t)
    assert edge_timing_rms(t, phase, carrier) == pytest.approx(expected, rel=0.01)
    frequency, single_sideband = tone(modulation, beta ** 2 / 4)
    timing = noise.timing_from_dbc(10 * np.log10(single_sideband), carrier)
    assert noise.rms_jitter(frequency, timing) == pytest.approx(expected, rel=0.01)
    assert noise.dbc_from_timing(timing, carrier) == pytest.approx(10 * np.log10(single_sideband))


def test_tank_flicker_through_the_mean_sensitivity():
    # a slow current acts through the cycle's mean sensitivity; the phase is the integral of
    # sensitivity x current, taken here in the time domain along the unperturbed cycle
    carrier, modulation, current = 5e9, 20e6, 14e-6
    swing, mean = 1e12, 2e11
    theta = np.linspace(0, 2 * np.pi, 50, endpoint=False)
    sensitivity = swing * np.sin(theta) + mean
    t = np.arange(0, 10 / modulation, 1e-12)
    drive = (swing * np.sin(2 * np.pi * carrier * t) + mean) * current * np.cos(2 * np.pi * modulation * t)
    shift = np.concatenate([[0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(t))])
    expected = mean * current / (np.sqrt(2) * 2 * np.pi * modulation * 2 * np.pi * carrier)
    assert edge_timing_rms(t, 2 * np.pi * carrier * t + shift, carrier) == pytest.approx(expected, rel=0.02)

    frequency, excess = tone(modulation, current ** 2 / 2)
    timing = noise.tank_timing(frequency, sensitivity, np.full(50, 1e-40), np.tile(excess, (50, 1)), carrier)
    assert noise.rms_jitter(frequency, timing) == pytest.approx(expected, rel=0.02)


def test_tank_white_noise_as_accumulated_jitter():
    # white current noise of one-sided density s_i makes a random walk of the edges; a one-sided
    # c / f^2 timing spectrum gives a variance of 2 pi^2 c T over a span T
    carrier, density, steps, span = 5e9, 1e-22, 20, 10
    theta = 2 * np.pi * np.arange(steps) / steps
    sensitivity = 1e12 * np.sin(theta) + 3e11 * np.cos(2 * theta)
    frequency = np.logspace(3, 9, 61)
    timing = noise.tank_timing(frequency, sensitivity, np.full(steps, density), np.zeros((steps, 61)), carrier)
    c = timing[0] * frequency[0] ** 2
    assert timing * frequency ** 2 == pytest.approx(c, rel=1e-9)

    step = 1 / carrier / steps
    windows = 8000
    rng = np.random.default_rng(11)
    current = rng.normal(0, np.sqrt(density / (2 * step)), (windows, span * steps))
    shift = np.sum(np.tile(sensitivity, span) * current * step, axis=1)
    measured = np.var(shift / (2 * np.pi * carrier))
    assert measured == pytest.approx(2 * np.pi ** 2 * c * span / carrier, rel=0.05)


def test_filter_noise_holds_the_equipartition_charge():
    # the pump is open, so the charge on C1, C2 and C3 is fixed, and vctrl's whole noise is
    # kT (1 / C3 - 1 / (C1 + C2 + C3))
    f = plan_filter(c_vctrl=0.3e-12)
    temp_c = 105.0
    frequency = np.logspace(0, 12, 3001)
    total = noise.integrate(frequency, noise.filter_noise_at_vctrl(f, frequency, temp_c), 1.0, 1e12)
    kt = noise.BOLTZMANN * (temp_c + 273.15)
    assert total == pytest.approx(kt * (1 / f.c3_total - 1 / (f.c1 + f.c2 + f.c3_total)), rel=0.01)


def test_pump_noise_by_charge_balance():
    # a slow current tone of amplitude I is balanced by pulses of net width I / (Kd Icp fref)
    loop = Loop(165e-6, 1.2, 330e6, plan_filter())
    current = 2e-9
    frequency, psd = tone(100e3, current ** 2 / 2)
    expected = current / (np.sqrt(2) * 1.2 * 165e-6 * 156.25e6)
    assert noise.rms_jitter(frequency, noise.pump_input_timing(psd, loop)) == pytest.approx(expected, rel=0.01)


def test_sensitivity_curve_between_readings():
    tones = [2e6, 5e6, 20e6]
    values = [0.65e9, 0.92e9, 1.33e9]
    frequency = np.array([1e4, 1e6, 2e6, np.sqrt(10) * 1e6, 10e6, 20e6, 40e6])
    found = noise.sensitivity_curve(frequency, tones, values)
    assert found == pytest.approx([0.65e9, 0.65e9, 0.65e9, 0.785e9, 1.125e9, 1.33e9, 1.33e9], rel=1e-9)
    # a falling curve in the same places
    found = noise.sensitivity_curve(frequency, tones, values[::-1])
    assert found == pytest.approx([1.33e9, 1.33e9, 1.33e9, 1.125e9, 0.785e9, 0.65e9, 0.65e9], rel=1e-9)


@pytest.mark.parametrize("tones, values, frequency", [
    ([5e6, 2e6], [1e9, 1e9], np.logspace(3, 8, 6)),
    ([2e6, 5e6], [1e9, np.nan], np.logspace(3, 8, 6)),
    ([2e6, 5e6], [1e9], np.logspace(3, 8, 6)),
    ([], [], np.logspace(3, 8, 6)),
    ([0, 5e6], [1e9, 1e9], np.logspace(3, 8, 6)),
    ([2e6, 5e6], [1e9, 1e9], [0.0, 1e6]),
])
def test_sensitivity_curve_garbled_fails(tones, values, frequency):
    with pytest.raises(ValueError):
        noise.sensitivity_curve(frequency, tones, values)


def test_tank_rejects_flicker_with_a_symmetric_sensitivity():
    theta = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    frequency = np.array([1e4, 1e6])
    white = np.full(32, 1e-22)
    excess = np.full((32, 2), 1e-20)
    symmetric = noise.tank_timing(frequency, 1e12 * np.sin(theta), white, excess, 5e9)
    # white: mean(sin^2) = 1/2 of 1e24 x 1e-22
    expected = 50 / (2 * np.pi * frequency) ** 2 / (2 * np.pi * 5e9) ** 2
    assert symmetric == pytest.approx(expected, rel=1e-9)
    shifted = noise.tank_timing(frequency, 1e12 * (np.sin(theta) + 0.1), white, excess, 5e9)
    # white (0.5 + 0.01) x 100, flicker (0.1 x 1e12 x 1e-10)^2
    assert shifted / symmetric == pytest.approx([151 / 50, 51 / 50 + 100 / 50 * (1e4 / 1e6) ** 0], rel=1e-9)


# supply ripple

class Flat:
    """A loop stand-in with a given closed-loop response at every frequency."""

    def __init__(self, h):
        self.h, self.kvco = h, 300e6

    def closed_loop(self, frequency):
        return self.h


def test_two_tones_add_as_phasors():
    loop = Flat(0.0)
    omega = 2 * np.pi * 20e6
    # a pushing of -j w f0 x 75 ps/V displaces the edges by +75 ps/V, in phase with the output path
    in_phase = -1j * omega * 5e9 * 75e-12
    found = ripple.paths(loop, 5e9, in_phase, 100e-12, 0.0)
    total, alone = ripple.peak_to_peak(found)
    assert alone["output"] == pytest.approx(2e-12)
    assert alone["vco"] == pytest.approx(1.5e-12)
    assert total == pytest.approx(3.5e-12)
    assert ripple.peak_to_peak(ripple.paths(loop, 5e9, -in_phase, 100e-12, 0.0))[0] == pytest.approx(0.5e-12)
    assert ripple.peak_to_peak(ripple.paths(loop, 5e9, 1j * in_phase, 100e-12, 0.0))[0] == pytest.approx(2.5e-12)


def test_feedback_path_through_h_and_vco_through_error():
    found = ripple.paths(Flat(0.1), 5e9, 2 * np.pi * 20e6 * 5e9 * 1e-12j, 0.0, 1e-9)
    total, alone = ripple.peak_to_peak(found)
    assert alone["feedback"] == pytest.approx(0.1 * 1e-9 * 20e-3)
    assert alone["vco"] == pytest.approx(0.9 * 1e-12 * 20e-3)
    assert ripple.shares(found)["feedback"] == pytest.approx(100 * 2 / 2.018, rel=1e-3)


def test_ripple_rejects_garbage():
    with pytest.raises((ValueError, TypeError)):
        ripple.paths(Flat(0.0), 5e9, complex("nan"), 0.0, 0.0)
    with pytest.raises((ValueError, TypeError)):
        ripple.paths(Flat(0.0), 5e9, "fast", 0.0, 0.0)
    with pytest.raises(ValueError):
        ripple.shares({"vco": 0j})


# bench helpers

def test_sine_phasor_against_the_ripple():
    from bench.model import sine_phasor
    t = np.linspace(0, 200e-9, 4001)
    omega = 2 * np.pi * 20e6
    wave = 0.3 + 1e4 * t + 2e-3 * np.sin(omega * t) + 1e-3 * np.cos(omega * t)
    assert sine_phasor(t, wave, 20e6) == pytest.approx(2e-3 + 1e-3j, abs=1e-7)
    assert sine_phasor(t, -wave, 20e6) == pytest.approx(-2e-3 - 1e-3j, abs=1e-7)
    with pytest.raises(ValueError):
        sine_phasor(t[:5], wave[:5], 20e6)


def test_pump_code_rule():
    from bench.calibration import GAIN_TARGET, pump_code
    assert pump_code(GAIN_TARGET / 15) == 5
    assert pump_code(GAIN_TARGET / 10) == 0
    assert pump_code(GAIN_TARGET / 25) == 15
    assert pump_code(GAIN_TARGET / 20.4) == 10
    assert pump_code(GAIN_TARGET / 20.6) == 11
    with pytest.raises(ValueError):
        pump_code(-1e8)


def test_impulse_sensitivity_of_known_phase_steps():
    from bench import noise as noise_bench
    frequency = 5e9
    period = 1 / frequency
    starts = 2e-9 + np.arange(6) * 10 * period + np.arange(6) / 6 * period
    kicks = starts + noise_bench.KICK_EDGE + noise_bench.KICK_WIDTH / 2
    steps = np.array([0.01, -0.02, 0.005, 0.0, 0.015, -0.01])
    t = np.arange(0, 16e-9, 1e-12)
    phase = 2 * np.pi * frequency * t + sum(step * (t > kick) for step, kick in zip(steps, kicks))
    phases, sensitivity, found_period = noise_bench.impulse_sensitivity(t, np.sin(phase), starts)
    assert found_period == pytest.approx(period, rel=1e-6)
    # the kicks sit at phases 0.015 to 0.848 of a cycle from the rising crossing, each moved by the
    # steps before it, so they come back in their own order
    expected = 2 * np.pi * (np.arange(6) / 6 + 3e-12 / period) + np.concatenate([[0], np.cumsum(steps)[:-1]])
    assert phases == pytest.approx(expected, abs=1e-3)
    assert sensitivity == pytest.approx(steps / noise_bench.KICK_CHARGE, abs=1e-4 / noise_bench.KICK_CHARGE)
    with pytest.raises(ValueError):
        noise_bench.impulse_sensitivity(t[:3000], np.sin(phase[:3000]), starts)


def test_matrix_exponential():
    from scipy.linalg import expm as reference
    from model.loop import expm
    loop = Loop(165e-6, 1.0, 330e6, plan_filter())
    a, b = loop._state_matrices()
    block = np.zeros((5, 5))
    block[:4, :4], block[:4, 4] = a, b * 165e-6
    for duration in (1e-12, 3e-10, 6.4e-9, 1e-6):
        assert expm(block * duration) == pytest.approx(reference(block * duration), rel=1e-9, abs=1e-12)


def test_slow_sensitivity_of_known_nodes():
    from bench import noise as noise_bench
    kicks, stop = noise_bench.schedule(1 / 5e9)
    t = np.arange(0, stop, 2e-12)
    window = (t >= noise_bench.TONE_START) & (t <= noise_bench.TONE_START + noise_bench.TONE_WINDOW)
    tones = {name: 1e6 * np.array(values) for name, values in
             dict(vctl=[650, 800, 1100, 1330], top_gate=[-300, -320, -400, -450],
                  varactor_bias=[500, 450, 300, 200], varactor_well=[-40, -40, -40, -40]).items()}
    nodes = {name: np.zeros_like(t) for name in noise_bench.SUMMED}
    frequency = 5e9 + 2e11 * t - 3e6 * np.exp(-t / 20e-9)
    for name in noise_bench.SUMMED:
        for hertz, tone in zip(tones[name], noise_bench.tone_frequencies(name)):
            wave = 2e-3 * np.sin(2 * np.pi * tone * (t - noise_bench.TONE_START) + 0.3) * window
            nodes[name] += wave
            frequency += hertz * wave
            if name == "vctl":
                # vctl's tones also move the varactor bias, so its whole effect holds that path
                nodes["varactor_bias"] += 0.3 * wave
                frequency += 0.3 * 500e6 * wave
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    found, swing = noise_bench.slow_sensitivity(t, np.sin(phase), nodes)

    expected = dict(tones)
    expected["vctl"] = np.abs(tones["vctl"] + 0.3 * 500e6)
    for name in noise_bench.SUMMED:
        assert found[name]["frequency"] == pytest.approx(noise_bench.tone_frequencies(name))
        assert found[name]["hertz_per_volt"] == pytest.approx(np.abs(expected[name]), rel=0.02)
        assert swing[name] == pytest.approx(2e-3, rel=0.01)
    small = {name: trace * 0.2 for name, trace in nodes.items()}
    with pytest.raises(ValueError):
        noise_bench.slow_sensitivity(t, np.sin(phase), small)
    short = t < noise_bench.TONE_START + 30e-9
    with pytest.raises(ValueError):
        noise_bench.slow_sensitivity(t[short], np.sin(phase[short]), {n: v[short] for n, v in nodes.items()})


def test_tone_drive_sizes_each_tone_by_its_impedance():
    from bench import noise as noise_bench
    tones = noise_bench.tone_frequencies("top_gate")
    # |Z| falls as 1/f through 1 kohm at 10 MHz, so each tone's current rises with its frequency
    impedance = (np.array([1e3, 1e9]), 1e3 * 10e6 / np.array([1e3, 1e9]))
    expression = noise_bench.tone_drive(impedance, tones)
    t = np.arange(0, noise_bench.TONE_START + noise_bench.TONE_WINDOW, 0.1e-9)
    current = eval(expression, {"__builtins__": {}, "min": np.minimum, "max": np.maximum, "cos": np.cos, "time": t})
    expected = noise_bench.TONE_SWING / 1e3 * tones / 10e6

    assert np.all(current[t < noise_bench.TONE_START - noise_bench.TONE_RISE] == 0)
    assert np.interp(noise_bench.TONE_START, t, current) == pytest.approx(np.sum(expected), rel=1e-4)
    half = noise_bench.TONE_START - noise_bench.TONE_RISE / 2
    assert np.interp(half, t, current) == pytest.approx(
        0.5 * np.sum(expected * np.cos(2 * np.pi * tones * (half - noise_bench.TONE_START))), rel=1e-3)

    window = t >= noise_bench.TONE_START
    x = t[window] - noise_bench.TONE_START
    columns = [np.cos(2 * np.pi * tone * x) for tone in tones] + [np.sin(2 * np.pi * tone * x) for tone in tones]
    fit = np.linalg.lstsq(np.column_stack(columns), current[window], rcond=None)[0]
    assert fit[:tones.size] == pytest.approx(expected, rel=1e-4)
    assert fit[tones.size:] == pytest.approx(0, abs=1e-4 * expected.min())


def test_tones_are_whole_cycles_and_distinct():
    from bench import noise as noise_bench
    cycles = [value for name in noise_bench.SUMMED for value in noise_bench.TONES[name]]
    assert len(cycles) == len(set(cycles))
    for name in noise_bench.SUMMED:
        tones = noise_bench.tone_frequencies(name)
        assert len(tones) >= 4 and np.all(np.diff(tones) > 0)
        assert 2e6 <= tones[0] and tones[-1] <= 40e6


class FakeOscillator:
    """Band curves falling 300 MHz/V with a bend, bands 70 MHz apart, band 0 highest; the calibration's
    running oscillator as the bench drives it, each reading recorded."""

    def __init__(self, session, corner, band, cm, vtune):
        self.readings = []

    @staticmethod
    def frequency(band, volts):
        return 5.2e9 - 70e6 * band - 300e6 * (volts - 0.6) - 50e6 * (volts - 0.6) ** 2

    def read(self, band, cm, vtune, common_mode=False):
        self.readings.append(dict(band=band, cm=cm, vtune=vtune, vctrl=vtune, frequency=self.frequency(band, vtune),
                                  common_mode=0.55,
                                  drift=0.0, settled_ns=10.0))
        return self.readings[-1]


class FakeSession:
    def __init__(self, deck, folder, name):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


LEVELS = dict(lo=0.42, mid=0.6, hi=0.78)


@pytest.fixture
def fake_calibration(monkeypatch):
    from bench import calibration
    made = []

    def oscillator(*arguments):
        made.append(FakeOscillator(*arguments))
        return made[-1]

    monkeypatch.setattr(calibration, "preset_levels", lambda corner: dict(LEVELS))
    monkeypatch.setattr(calibration, "calibration_deck", lambda *arguments: "deck")
    monkeypatch.setattr(calibration, "Session", FakeSession)
    monkeypatch.setattr(calibration, "Oscillator", oscillator)
    monkeypatch.setattr(calibration, "trim_common_mode", lambda oscillator, corner, mid: 15)
    return made


class Corner:
    name = "tt"
    folder = Path("unused")


def test_calibration_searches_each_band_then_reads_every_lo_then_every_hi(fake_calibration):
    from bench import calibration
    found = calibration.calibrate(Corner(), [4.99e9, 5.06e9])
    assert found["cm"] == 15
    points = found["points"]
    assert points[4.99e9]["band"] == 3 and points[5.06e9]["band"] == 2
    asked = [(item["band"], item["vtune"]) for item in found["readings"]]
    # the 3-bit search and its bracketing pair at mid for each target, then the ends
    assert asked == [(4, 0.6), (2, 0.6), (3, 0.6), (1, 0.6), (2, 0.42), (3, 0.42), (3, 0.78), (2, 0.78)]
    assert len(asked) == len(set(asked))
    spread = FakeOscillator.frequency(3, 0.42) - FakeOscillator.frequency(3, 0.78)
    assert points[4.99e9]["spread"] == pytest.approx(spread)
    assert points[4.99e9]["code"] == calibration.pump_code(spread)
    # band 3 gives 4.99 GHz at 0.6 V, and the quadratic through three points of the curve is the curve
    assert points[4.99e9]["vlock"] == pytest.approx(0.6, abs=1e-6)
    assert points[4.99e9]["kvco_lock"] == pytest.approx(-300e6, rel=1e-6)
    assert points[4.99e9]["kvco"] == pytest.approx(300e6, rel=1e-6)
    assert found["calibration_ns"] == pytest.approx(80.0)


def test_calibration_reads_near_the_lock_point_for_the_first_target(fake_calibration):
    from bench import calibration
    found = calibration.calibrate(Corner(), [5.0e9], near=True)
    point = found["points"][5.0e9]
    last = found["readings"][-1]
    assert last["band"] == point["band"] == 3
    assert last["vtune"] == pytest.approx(round(point["vlock"], 5))
    assert [volts for volts, _ in point["points"]] == [0.42, last["vtune"], 0.78]
    assert FakeOscillator.frequency(3, point["vlock"]) == pytest.approx(5.0e9, abs=1e3)
    # 5.0 GHz lies about 33 mV below mid on band 3's falling curve
    assert point["vlock"] == pytest.approx(0.6 - 10e6 / 300e6, abs=2e-3)


def test_calibration_keeps_held_codes(fake_calibration):
    from bench import calibration
    held = dict(cm=12, bands={5.0e9: 2}, codes={5.0e9: 9})
    found = calibration.calibrate(Corner(), [5.0e9], held=held)
    point = found["points"][5.0e9]
    assert found["cm"] == 12 and point["band"] == 2 and point["code"] == 9
    assert [(item["band"], item["vtune"]) for item in found["readings"]] == [(2, 0.6), (2, 0.42), (2, 0.78)]
    assert point["vlock"] > 0.6


def test_netlist_corner_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    fast = filter_from_netlist(ROOT / "analog" / "lf.spice")
    assert fast.c1 == pytest.approx(0.9 * filter_from_netlist(ROOT / "analog" / "lf.spice", "tt").c1, rel=1e-6)


def test_inner_nodes_of_the_noise_decks(tmp_path, monkeypatch):
    from bench import ngspice, noise as noise_bench

    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    corner = ngspice.Corner("tt", 1.2, tmp_path / "run")
    noise_bench.check_inner_nodes(corner)
    assert noise_bench.node(corner, "xvco.xcore.top") == "xclk.xvco.xcore.top"
    assert noise_bench.node(corner, "xvco.vbp") == "xclk.xvco.vbp"
    assert noise_bench.node(corner, "vctl") == "xclk.vctl"

    import shutil
    shutil.copytree(ROOT / "analog", tmp_path / "analog")
    varactor = tmp_path / "analog" / "varactor.spice"
    varactor.write_text(varactor.read_text().replace(" vgb ", " vgbias "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "analog" / "cells.spice"))
    with pytest.raises(ValueError, match="vgb"):
        noise_bench.check_inner_nodes(ngspice.Corner("tt", 1.2, tmp_path / "run"))


def test_inner_nodes_of_a_flat_lcvco(tmp_path, monkeypatch):
    """A drawn block's extraction is flat: xcore.top inside lcvco is the net xcore_top there."""
    from bench import ngspice, noise as noise_bench

    ports = "vdd vdd_div vss tank_p tank_n vctrl b0 b1 b2 ib_vco vctl vrep vsense ib_div ip in qp qn"
    flat = tmp_path / "flat.spice"
    flat.write_text(f".subckt lcvco {ports}\n"
                    "XF0 tank_p tank_n xcore_foot vss sg13_lv_nmos w=4.5u l=0.18u m=32\n"
                    "XF1 tank_n tank_p xcore_top xcore_top sg13_lv_pmos w=10u l=0.13u m=32\n"
                    "XF2 vdd vbp xcore_top vdd sg13_lv_pmos w=10u l=1u m=128\n"
                    "XF3 xvar_vgb vbr vdd vdd sg13_lv_pmos w=10u l=1u m=4\n"
                    "C0 xvar_well vss 5p\n"
                    ".ends lcvco\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    corner = ngspice.Corner("tt", 1.2, tmp_path / "run")
    noise_bench.check_inner_nodes(corner)
    assert noise_bench.node(corner, "xvco.xcore.top") == "xclk.xvco.xcore_top"
    assert noise_bench.node(corner, "xvco.xvar.well") == "xclk.xvco.xvar_well"
    assert corner.net("xlc", "lcvco", "xcore.foot") == "xlc.xcore_foot"

    flat.write_text(flat.read_text().replace("xvar_well", "xvar_wel"))
    with pytest.raises(ValueError, match="xvar_well"):
        noise_bench.check_inner_nodes(ngspice.Corner("tt", 1.2, tmp_path / "run"))



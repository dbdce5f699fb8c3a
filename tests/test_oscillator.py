import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, ngspice, oscillator  # noqa: E402


def chirp(f0, slope, stop, points=200000):
    """Tank-like differential sine whose frequency rises linearly, f0 + slope t."""
    t = np.linspace(0, stop, points)
    return t, np.sin(2 * np.pi * (f0 * t + 0.5 * slope * t * t))


# settled frequency and drift

def test_settled_frequency_of_a_steady_sine():
    t, v = chirp(5e9, 0.0, 20e-9)
    mean, drift = oscillator.settled_frequency(t, v, 5e-9, 15e-9)
    assert mean == pytest.approx(5e9, rel=1e-5)
    assert abs(drift) < 2e4


@pytest.mark.parametrize("slope", [1e15, -1e15])
def test_drift_has_the_sign_of_the_change(slope):
    # 1 MHz/ns: halves 5 ns apart differ by 5 MHz
    t, v = chirp(5e9, slope, 20e-9)
    mean, drift = oscillator.settled_frequency(t, v, 5e-9, 15e-9)
    assert mean == pytest.approx(5e9 + slope * 10e-9, rel=5e-5)
    assert drift == pytest.approx(slope * 5e-9, rel=0.05)


def test_settled_frequency_needs_cycles():
    t, v = chirp(5e9, 0.0, 20e-9)
    with pytest.raises(ValueError):
        oscillator.settled_frequency(t, v, 5e-9, 5.5e-9)
    with pytest.raises(ValueError):
        oscillator.settled_frequency(t, np.zeros_like(t) + 0.3, 5e-9, 15e-9)


# ripple phasor

@pytest.mark.parametrize("phase", [0.0, 60.0, -120.0])
def test_ripple_phasor_magnitude_and_phase(phase):
    amplitude, delay = 0.01, 40e-9
    t = np.linspace(40e-9, 150e-9, 3000)
    trend = 5e9 + 2e15 * (t - 40e-9) - 1e22 * (t - 40e-9) ** 2
    response = 300e6 * amplitude * np.sin(2 * np.pi * 20e6 * (t - delay) + np.radians(phase))
    found = oscillator.ripple_phasor(t, trend + response, delay, amplitude, delay)
    assert abs(found) == pytest.approx(300e6, rel=1e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(phase, abs=0.1)


def test_ripple_phasor_sign_of_an_inverted_response():
    t = np.linspace(0, 100e-9, 2000)
    ripple = 0.01 * np.sin(2 * np.pi * 20e6 * t)
    found = oscillator.ripple_phasor(t, -0.5 * ripple, 0.0, 0.01, 0.0)
    assert found.real == pytest.approx(-0.5, abs=1e-6)
    assert abs(found.imag) < 1e-6


def test_ripple_phasor_rejects_short_or_bad_input():
    t = np.linspace(0, 60e-9, 2000)
    with pytest.raises(ValueError):
        oscillator.ripple_phasor(t, np.sin(t), 0.0, 0.01, 0.0)
    t = np.linspace(0, 110e-9, 2000)
    with pytest.raises(ValueError):
        oscillator.ripple_phasor(t, np.full_like(t, np.nan), 0.0, 0.01, 0.0)
    with pytest.raises(ValueError):
        oscillator.ripple_phasor(t, np.sin(t), 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        oscillator.ripple_phasor(t, np.sin(t)[:-1], 0.0, 0.01, 0.0)


def delay_train(fundamental, harmonic, jitter, amplitude=0.01, start=40e-9):
    """Output edges every 400 ps with a delay of trend, ripple, its second harmonic and an alternating wobble."""
    t = start + 0.13e-9 + np.arange(270) * 400e-12
    omega = 2 * np.pi * 20e6
    trend = 180e-12 + 3e-3 * (t - start) - 2e4 * (t - start) ** 2
    ripple = np.imag(amplitude * (fundamental * np.exp(1j * omega * (t - start))
                                  + harmonic * np.exp(2j * omega * (t - start))))
    return t, trend + ripple + jitter * (-1.0) ** np.arange(t.size)


@pytest.mark.parametrize("fundamental, harmonic", [(848e-12 * np.exp(2.2j), 102e-12 * np.exp(-0.4j)),
                                                   (-178e-12, 9e-12j), (60e-12 * np.exp(-1j), -30e-12)])
def test_ripple_fit_returns_fundamental_harmonic_and_residual(fundamental, harmonic):
    t, delay = delay_train(fundamental, harmonic, 0.3e-12)
    fit = oscillator.ripple_fit(t, delay, 40e-9, 0.01, 40e-9, harmonics=2)
    first, second = fit["phasors"]
    # within 0.3 ps/V, most of it the wobble's leak into the fit
    assert abs(first - fundamental) < 0.3e-12
    assert abs(second - harmonic) < 0.3e-12
    assert 100 * abs(second) / abs(first) == pytest.approx(100 * abs(harmonic) / abs(fundamental), abs=0.2)
    assert fit["residual"] * 1e12 == pytest.approx(0.3, rel=0.02)


def test_ripple_fit_of_the_fundamental_alone_leaves_the_harmonic_in_the_residual():
    t, delay = delay_train(200e-12, 50e-12, 0.0)
    fit = oscillator.ripple_fit(t, delay, 40e-9, 0.01, 40e-9)
    assert len(fit["phasors"]) == 1
    # 0.5 ps of second harmonic, sine-shaped, less what the quadratic trend takes of it
    assert 0.3e-12 < fit["residual"] < 0.5e-12
    assert oscillator.ripple_phasor(t, delay, 40e-9, 0.01, 40e-9) == fit["phasors"][0]
    assert oscillator.ripple_fit(t, delay, 40e-9, 0.01, 40e-9, harmonics=2)["residual"] < 1e-16


def test_ripple_fit_rejects_a_bad_order():
    t, delay = delay_train(200e-12, 50e-12, 0.0)
    for harmonics in (0, 1.5, True):
        with pytest.raises(ValueError):
            oscillator.ripple_fit(t, delay, 40e-9, 0.01, 40e-9, harmonics=harmonics)


def test_ripple_supply_follows_the_deck():
    t = np.array([0.0, 39e-9, 40e-9, 52.5e-9, 65e-9])
    supply = oscillator.ripple_supply(Corner(), t, 40e-9)
    assert supply == pytest.approx([1.2, 1.2, 1.2, 1.21, 1.2], abs=1e-12)
    source = next(line for line in oscillator.netlist(Corner(), "pushing", 40e-9) if line.startswith("vsupply "))
    offset, amplitude, frequency, delay = (float(word) for word in source.split("sin(")[1].rstrip(")").split())
    assert (offset, amplitude, frequency, delay) == pytest.approx((1.2, 0.01, 20e6, 40e-9), rel=1e-12)


# cycle means and the charge of a step

def test_cycle_mean_removes_the_oscillation():
    t = np.linspace(0, 10e-9, 50001)
    edges = np.arange(0, 10.01e-9, 0.2e-9)
    middles, means = oscillator.cycle_mean(t, 0.6 + 0.3 * np.sin(2 * np.pi * 5e9 * t), edges)
    assert middles == pytest.approx(edges[:-1] + 0.1e-9)
    assert means == pytest.approx(0.6, abs=1e-6)


def test_step_charge_of_a_capacitor_under_ripple():
    # 0.5 pF charged by 10 mV at 20 ns, with a 10 ghz ripple current and 1 ua of leakage
    t = np.linspace(0, 40e-9, 400001)
    charge = 0.5e-12 * 0.01 * np.clip((t - 20e-9) / 0.2e-9, 0, 1)
    current = np.gradient(charge, t) + 1e-3 * np.sin(2 * np.pi * 10e9 * t) + 1e-6
    edges = np.arange(0, 40e-9, 0.2e-9)
    found = oscillator.step_charge(t, current, edges, 20e-9, 1e-9, 20)
    assert found == pytest.approx(5e-15, rel=0.02)
    assert oscillator.step_charge(t, -current, edges, 20e-9, 1e-9, 20) == pytest.approx(-5e-15, rel=0.02)


def test_step_charge_needs_whole_cycles():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        oscillator.step_charge(t, np.zeros_like(t), np.arange(0, 10e-9, 0.2e-9), 9e-9, 1e-9, 20)


# comparator decision

def comparator(levels, vdd=1.2, stop=40e-9):
    """cm_hi holding each level from 0.3 ns after a reference rise to the next rise."""
    t = np.linspace(0, stop, 40001)
    rises = (np.arange(len(levels)) + 0.5) / oscillator.FREF
    value = np.zeros_like(t)
    for rise, level in zip(rises, levels):
        value[t > rise + 0.3e-9] = vdd * level
    return dict(t=t, cm_hi=value)


def test_decision_takes_the_last_rise():
    assert oscillator.decision(comparator([0, 0, 0, 1, 1, 1, 1]), 20e-9, 1.2) == 1
    assert oscillator.decision(comparator([1, 1, 1, 0, 0, 0, 0]), 20e-9, 1.2) == 0


def test_decision_rejects_a_short_run_or_a_middle_level():
    with pytest.raises(ValueError):
        oscillator.decision(comparator([1, 1, 1, 1, 1, 1, 1]), 39e-9, 1.2)
    wave = comparator([0, 0, 0, 0, 0, 0, 0])
    wave["cm_hi"] = wave["cm_hi"] + 0.6
    with pytest.raises(ValueError):
        oscillator.decision(wave, 20e-9, 1.2)


# running-oscillator readings

def test_wrdata_keeps_the_later_of_a_repeated_time(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n 1e-9 3 1e-9 7\n 2e-9 4 2e-9 8\n")
    t, (first, second) = measure.wrdata(path, 2)
    assert t.tolist() == [0, 1e-9, 2e-9]
    assert first.tolist() == [1, 3, 4] and second.tolist() == [5, 7, 8]


def test_wrdata_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(ValueError):
        measure.wrdata(tmp_path / "missing.txt", 1)
    path = tmp_path / "run.txt"
    path.write_text(" 0 1\n 1e-9 x\n")
    with pytest.raises(ValueError):
        measure.wrdata(path, 1)
    path.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(ValueError):
        measure.wrdata(path, 2)
    path.write_text(" 0 1\n 1e-9 nan\n")
    with pytest.raises(ValueError):
        measure.wrdata(path, 1)
    # a time without its vector, and a single point
    path.write_text(" 0 1 0\n 1e-9 2 1e-9\n")
    with pytest.raises(ValueError):
        measure.wrdata(path)
    path.write_text(" 0 1\n")
    with pytest.raises(ValueError):
        measure.wrdata(path)


@pytest.mark.parametrize("slope", [2e14, -2e14])
def test_window_reading_frequency_and_drift(slope):
    t, v = chirp(5e9, slope, 30e-9, 300000)
    stop = 25e-9
    frequency, drift = oscillator.window_reading(t, v, np.zeros_like(v), stop)
    assert frequency == pytest.approx(5e9 + slope * (stop - oscillator.WINDOW / 2), rel=2e-5)
    assert drift == pytest.approx(slope * oscillator.WINDOW / 2, rel=0.05)


def test_window_reading_needs_the_whole_window():
    t, v = chirp(5e9, 0.0, 10e-9)
    with pytest.raises(ValueError):
        oscillator.window_reading(t, v, np.zeros_like(v), 10e-9 + 1e-12)
    with pytest.raises(ValueError):
        oscillator.window_reading(t, v, np.zeros_like(v), oscillator.WINDOW / 2)


class FakeSession:
    """A tank whose frequency settles exponentially, f0 + step exp(-t / tau), plus a steady ramp."""

    def __init__(self, step, tau, ramp=0.0):
        self.time, self.step, self.tau, self.ramp, self.stops = 0.0, step, tau, ramp, []
        self.name, self.tran = "fake", "tran"

    def run_to(self, stop, tran=None):
        self.stops.append(stop)
        self.time = stop

    def table(self, vectors):
        t = np.arange(0, self.time + 1e-12, 2e-12)
        phase = 5e9 * t + self.step * self.tau * (1 - np.exp(-t / self.tau)) + 0.5 * self.ramp * t * t
        return t, [np.sin(2 * np.pi * phase), np.zeros_like(t)]


def read_tank(t, columns, stop):
    frequency, drift = oscillator.window_reading(t, columns[0], columns[1], stop)
    return dict(frequency=frequency, drift=drift)


def test_settle_stops_at_the_first_settled_check():
    # a 20 MHz step decaying over 10 ns drifts 0.15 MHz between halves 6.4 ns apart after about 44 ns
    session = FakeSession(20e6, 10e-9)
    result = oscillator.settle(session, ["a", "b"], read_tank)
    assert abs(result["drift"]) <= oscillator.DRIFT_LIMIT
    assert session.stops[0] == pytest.approx(oscillator.WINDOW)
    assert np.diff(session.stops) == pytest.approx(oscillator.CHECK)
    assert 38e-9 < session.stops[-1] < 52e-9
    assert result["settled_ns"] == pytest.approx(session.stops[-1] * 1e9)


class TurningSession(FakeSession):
    """A tank whose frequency rises and falls back, f0 + step (exp(-t / tau) - exp(-t / rise)),
    turning at about 12 ns for a 6 ns rise and a 30 ns fall."""

    def __init__(self, step, rise, tau):
        super().__init__(step, tau)
        self.rise = rise

    def table(self, vectors):
        t = np.arange(0, self.time + 1e-12, 2e-12)
        excess = self.step * (self.tau * (1 - np.exp(-t / self.tau)) - self.rise * (1 - np.exp(-t / self.rise)))
        return t, [np.sin(2 * np.pi * (5e9 * t + excess)), np.zeros_like(t)]


def test_settle_confirmed_passes_a_turning_frequency():
    from bench import calibration
    # the check at 19.2 ns straddles the turn and reads no drift; the next one reads the fall
    once = TurningSession(4e6, 6e-9, 30e-9)
    stop, _ = calibration.settle(once, 0.0, "tran", ["a", "b"], read_tank)
    assert stop == pytest.approx(19.2e-9)
    twice = TurningSession(4e6, 6e-9, 30e-9)
    stop, result = calibration.settle(twice, 0.0, "tran", ["a", "b"], read_tank, confirm=2)
    assert stop > 25e-9
    assert abs(result["drift"]) <= calibration.DRIFT_LIMIT
    # the check before the last one was settled too
    t, columns = twice.table(["a", "b"])
    assert abs(read_tank(t, columns, stop - calibration.CHECK)["drift"]) <= calibration.DRIFT_LIMIT
    with pytest.raises(ValueError):
        calibration.settle(TurningSession(4e6, 6e-9, 30e-9), 0.0, "tran", ["a", "b"], read_tank, confirm=0)


def test_settle_fails_when_the_tank_never_settles():
    # 0.3 MHz between halves, for ever
    session = FakeSession(0.0, 1e-9, 0.3e6 / (oscillator.WINDOW / 2))
    with pytest.raises(ngspice.SimulationError):
        oscillator.settle(session, ["a", "b"], read_tank)
    assert session.stops[-1] == pytest.approx(oscillator.LONGEST, abs=oscillator.CHECK)


# output phases read against the tank's own edges

class Corner:
    name, vdd = "tt", 1.2

    def includes(self):
        return ""


def test_tank_swing_of_a_differential_sine():
    t = np.linspace(0, 20e-9, 200001)
    swing = 0.29 * np.sin(2 * np.pi * 5e9 * t)
    assert oscillator.tank_swing(t, 0.57 + swing, 0.57 - swing, 5e-9) == pytest.approx(0.29, rel=1e-3)
    assert oscillator.tank_swing(t, 0.57 + swing, np.full_like(t, 0.57), 5e-9) == pytest.approx(0.145, rel=1e-3)
    with pytest.raises(ValueError):
        oscillator.tank_swing(t, swing, swing[:-1], 5e-9)
    with pytest.raises(ValueError):
        oscillator.tank_swing(t, np.zeros_like(t), np.zeros_like(t), 5e-9)


def test_phase_deck_holds_clockgen_and_the_serializer_gates():
    lines = oscillator.netlist(Corner(), "pushing", 40e-9, clockgen="gates")
    assert any(line.startswith("xclk ") and line.endswith(" clockgen") for line in lines)
    assert not any("buffer_inputs" in line for line in lines)
    assert "xfbload vdd 0 div_in tspc16_gates" in lines
    assert sum(line.startswith("xrxn") for line in lines) == 4
    assert any(line.startswith("ikick 0 xclk.xosc.tank_p ") for line in lines)
    assert "xfb vdd 0 div_in fb_clk tspc16" in oscillator.netlist(Corner(), "pushing", clockgen="tspc16")
    saved = oscillator.vectors("gates").split()
    assert saved[:2] == ["v(xclk.xosc.tank_p)", "v(xclk.xosc.tank_n)"] and saved[-4:] == ["v(ck0)", "v(ck90)",
                                                                                          "v(ck180)", "v(ck270)"]
    assert oscillator.vectors() == oscillator.VECTORS
    with pytest.raises(ValueError):
        oscillator.wave_of(np.zeros(3), np.zeros((9, 3)))


def ramp_train(t, rises, width, vdd):
    """0 to vdd square wave rising at each time of rises (20 ps ramps), high for width."""
    times = np.column_stack([rises - 10e-12, rises + 10e-12, rises + width - 10e-12, rises + width + 10e-12]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], rises.size)
    return np.interp(t, times, levels)


# (output phasor in s/V, lag behind its tank edge, which of every two tank edges); the delay is
# read at the output edge's own time
PHASE_CASES = {"ck0": (210e-12 * np.exp(3.1j), 187e-12, 0), "ck90": (150e-12 * np.exp(0.5j), 87e-12, 1),
               "ck180": (-80e-12, 120e-12, 1), "ck270": (60e-12 * np.exp(-1.2j), 30e-12, 0)}
# each phase's low and high level in V
LEVELS = {"ck0": (0.05, 1.2), "ck90": (0.32, 1.19), "ck180": (0.0, 1.08), "ck270": (0.12, 1.2)}


def test_pushing_run_reads_each_phase_apart_from_the_tank(monkeypatch):
    start, amplitude = oscillator.RIPPLE_START, oscillator.RIPPLE_VPP / 2
    stop = start + (oscillator.RIPPLE_PERIODS + 0.1) / oscillator.RIPPLE_HZ
    omega = 2 * np.pi * oscillator.RIPPLE_HZ
    vco = 120e6 * np.exp(-0.7j)

    def ripple(phasor, times):
        return np.where(times > start, np.imag(phasor * amplitude * np.exp(1j * omega * (times - start))), 0.0)

    t = np.arange(0, stop + 1e-12, 2e-12)
    frequency = 5e9 + ripple(vco, t)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    tank_edges = np.interp(np.arange(1, np.floor(phase[-1])), phase, t)
    swing = 0.29 * np.sin(2 * np.pi * phase)
    wave = dict(t=t, tank_p=0.57 + swing, tank_n=0.57 - swing)
    for name, (phasor, lag, which) in PHASE_CASES.items():
        clocked = tank_edges[which::2]
        rises = clocked + lag + ripple(phasor, clocked + lag)
        low, high = LEVELS[name]
        wave[name] = low + (high - low) * ramp_train(t, rises[rises < stop - 0.5e-9], 200e-12, 1.0)

    asked = {}

    def simulate(corner, runs, name, **options):
        asked.update(options)
        return [wave]

    monkeypatch.setattr(oscillator, "simulate", simulate)
    found = oscillator.pushing_run(Corner(), 3, 17, 0.6, clockgen="gates")
    assert asked["clockgen"] == "gates"
    assert abs(found["pushing"] / vco - 1) < 1e-3
    assert abs(found["common_mode"]) < 1e-3
    assert found["swing"] == pytest.approx(0.29, rel=1e-3)
    assert found["mean_common_mode"] == pytest.approx(0.57, abs=1e-4)
    for name, (phasor, lag, which) in PHASE_CASES.items():
        assert abs(found["phases"][name] / phasor - 1) < 1e-3, name
        assert found["delay_fits"][name]["phasors"][0] == found["phases"][name]
        assert abs(found["delay_fits"][name]["phasors"][1]) < 1e-3 * abs(phasor), name
        assert found["levels"]["phases"][name]["low_v"] == pytest.approx(LEVELS[name][0], abs=1e-9)
        assert found["levels"]["phases"][name]["high_v"] == pytest.approx(LEVELS[name][1], abs=1e-9)

    # the rail carries the ripple, 1.19 to 1.21 V
    levels = found["levels"]
    assert levels["low_v"] == pytest.approx(0.32, abs=1e-9) and levels["high_v"] == pytest.approx(1.08, abs=1e-9)
    assert 100 * 0.32 / 1.21 < levels["low_pct"] < 100 * 0.32 / 1.19
    assert 100 * (1 - 1.08 / 1.19) < levels["high_pct"] < 100 * (1 - 1.08 / 1.21)

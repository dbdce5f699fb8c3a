import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import startup  # noqa: E402

VDD = 1.2
OPENS = startup.RELEASE + (startup.START_CYCLES - startup.COUNT_CYCLES) / startup.FREF
CLOSES = startup.RELEASE + startup.START_CYCLES / startup.FREF


# feedback edges in the counting window

def pulses(rises, width, stop, step=5e-12):
    """A rail-to-rail wave high for width after each rise, with 20 ps ramps."""
    t = np.arange(0, stop + step / 2, step)
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / 20e-12, 0, 1) * np.clip((rise + width - t) / 20e-12 + 1, 0, 1))
    return t, VDD * v


def test_counts_rising_edges_inside_the_window():
    period = 1 / 5e9 * 32
    rises = np.arange(OPENS - 10 * period, CLOSES + 5 * period, period) + 1e-9
    t, v = pulses(rises, period / 2, CLOSES + 10 * period)
    expected = np.count_nonzero((rises + 10e-12 >= OPENS) & (rises + 10e-12 < CLOSES))
    assert startup.fb_edges(t, v, VDD) == expected
    assert 60 <= expected <= 66


def test_edges_before_the_window_do_not_count():
    period = 6.4e-9
    rises = np.arange(OPENS - 40 * period, OPENS - 2 * period, period)
    t, v = pulses(rises, period / 2, CLOSES + 1e-9)
    assert startup.fb_edges(t, v, VDD) == 0


def test_falling_edges_are_not_counted():
    # three rises inside the window, whose falls come later; the last fall is outside it
    rises = [CLOSES - 40e-9, CLOSES - 25e-9, CLOSES - 10e-9]
    t, v = pulses(rises, 12e-9, CLOSES + 20e-9)
    assert startup.fb_edges(t, v, VDD) == 3
    assert startup.fb_edges(t, VDD - v, VDD) == 2


def test_a_run_that_ends_before_the_window_closes_fails():
    t, v = pulses([OPENS + 1e-9], 3e-9, CLOSES - 5e-9)
    with pytest.raises(ValueError):
        startup.fb_edges(t, v, VDD)


def test_garbled_waveform_fails():
    t, v = pulses([OPENS + 1e-9], 3e-9, CLOSES + 1e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        startup.fb_edges(t, v, VDD)
    t, v = pulses([OPENS + 1e-9], 3e-9, CLOSES + 1e-9)
    with pytest.raises(ValueError):
        startup.fb_edges(t[::-1], v, VDD)


# start of the tank

def growing(amplitude_at, stop=400e-9, frequency=5e9, step=2e-12):
    t = np.arange(0, stop, step)
    amplitude = amplitude_at(t)
    half = 0.5 * amplitude * np.sin(2 * np.pi * frequency * t)
    return t, 0.6 + half, 0.6 - half


def test_running_time_of_an_exponential_start():
    # differential amplitude 1 mV at pd release, growing tenfold every 20 ns
    t, p, n = growing(lambda t: 1e-3 * 10 ** (np.clip(t - startup.RELEASE, 0, None) / 20e-9))
    expected = 20e-9 * np.log10(0.5 * startup.RUNNING_SWING / 1e-3)
    assert startup.running_time(t, p, n) == pytest.approx(expected, abs=0.2e-9)


def test_running_time_needs_the_full_swing_each_way():
    # a steady amplitude just under half the swing never counts, and one just over counts at once
    t, p, n = growing(lambda t: np.full_like(t, 0.95 * startup.RUNNING_SWING / 2))
    assert startup.running_time(t, p, n) is None
    t, p, n = growing(lambda t: np.where(t > 150e-9, 1.05 * startup.RUNNING_SWING / 2, 0.0))
    assert startup.running_time(t, p, n) == pytest.approx(150e-9 - startup.RELEASE, abs=0.2e-9)


def test_running_time_sign_of_the_tank_sides():
    # a common-mode step on both sides is no swing
    t = np.linspace(0, 400e-9, 20001)
    step = np.where(t > 100e-9, 0.5, 0.0)
    assert startup.running_time(t, step, step) is None


def test_running_time_rejects_garbled_input():
    t, p, n = growing(lambda t: np.full_like(t, 0.3))
    with pytest.raises(ValueError):
        startup.running_time(t, p, n[:-1])
    p[5] = np.inf
    with pytest.raises(ValueError):
        startup.running_time(t, p, n)


# references at the trim's first reading

def approach(final, start, tau, stop=6e-6, step=1e-9):
    t = np.arange(0, stop + step / 2, step)
    return t, final + (start - final) * np.exp(-t / tau)


def test_settle_error_of_a_rising_reference():
    t, v = approach(0.55, 0.0, 0.4e-6)
    when = 1.84e-6
    assert startup.settle_error(t, v, when) == pytest.approx(-0.55 * np.exp(-when / 0.4e-6), rel=1e-3)


def test_settle_error_of_an_overshoot_is_positive():
    t, v = approach(0.55, 0.60, 0.3e-6)
    assert startup.settle_error(t, v, 1e-6) == pytest.approx(0.05 * np.exp(-1e-6 / 0.3e-6), rel=1e-3)


def test_settle_error_refuses_an_unsettled_tail():
    t, v = approach(0.55, 0.0, 1.5e-6)
    with pytest.raises(ValueError, match="still moving"):
        startup.settle_error(t, v, 1.84e-6)


def test_settle_error_refuses_a_short_run():
    t, v = approach(0.55, 0.0, 0.1e-6, stop=2.5e-6)
    with pytest.raises(ValueError):
        startup.settle_error(t, v, 1.84e-6)


# figures over the corner and its crossing

@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_case_in_either_order(order):
    starts = [("ss", dict(edges=64, running=150e-9)), ("slow_cold", dict(edges=40, running=300e-9))]
    references = [("ss", dict(vtarget=-0.2e-3, vset=0.1e-3)), ("slow_cold", dict(vtarget=0.05e-3, vset=-0.7e-3))]
    found = startup.figures(dict(starts[::order]), dict(references[::order]))
    assert found["fb_edges"] == 40
    assert found["running_ns"] == pytest.approx(300)
    assert found["reference_error_mv"] == pytest.approx(0.7)


def test_figures_leave_out_a_start_that_never_came():
    found = startup.figures({"tt": dict(edges=0, running=None)}, {"tt": dict(vtarget=-100e-3, vset=-120e-3)})
    assert "running_ns" not in found
    assert found["fb_edges"] == 0
    assert found["reference_error_mv"] == pytest.approx(120)


def test_a_failed_case_leaves_out_its_group():
    found = startup.figures({"ss": dict(edges=64, running=1e-7), "slow_cold": None},
                            {"ss": dict(vtarget=0.0, vset=0.0), "slow_cold": dict(vtarget=1e-3, vset=0.0)})
    assert set(found) == {"reference_error_mv"}
    assert startup.figures({}, {}) == {}


# decks

def test_crossing_header_changes_the_temperature_alone(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
    Corner.header.write_text(".lib models mos_ss\n.temp 105\n.param vdd=1.14\n")
    assert startup.header_text(Corner, -40) == ".lib models mos_ss\n.temp -40\n.param vdd=1.14\n"
    assert startup.header_text(Corner) == Corner.header.read_text()


def test_crossing_header_without_one_temperature_fails(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
    Corner.header.write_text(".lib models mos_ss\n.param vdd=1.14\n")
    with pytest.raises(ValueError):
        startup.header_text(Corner, -40)
    Corner.header.write_text(".temp 27\n.temp 105\n")
    with pytest.raises(ValueError):
        startup.header_text(Corner, -40)


def test_noise_source_is_seeded_white_and_in_time_order():
    line = startup.noise_source(1.2e-6)
    assert line == startup.noise_source(1.2e-6)
    assert line != startup.noise_source(1.2e-6, seed=startup.SEED + 1)
    tokens = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]])
    values = np.array([float(token) for token in tokens[1::2]])
    assert np.all(np.diff(times) == pytest.approx(startup.NOISE_STEP))
    assert times[-1] >= 1.2e-6
    assert np.sqrt(np.mean(values ** 2)) == pytest.approx(startup.NOISE_RMS, rel=0.05)
    assert abs(np.mean(values)) < 0.05 * startup.NOISE_RMS


def test_code_bits_step_from_the_start_code_to_the_trial():
    lines = startup.levels("c", 31, 5, VDD, 16, 1e-6)
    assert [line.split()[0] for line in lines] == ["vc0", "vc1", "vc2", "vc3", "vc4"]
    for bit, line in enumerate(lines):
        points = [float(token) for token in line[line.index("pwl(") + 4:-1].split()]
        times, values = points[0::2], points[1::2]
        assert times == [0, startup.RAMP, 1e-6, 1e-6 + startup.EDGE]
        assert values == ([0, VDD, VDD, VDD] if bit == 4 else [0, VDD, VDD, 0])


def test_code_bits_without_a_step_hold_the_code():
    lines = startup.levels("c", 5, 3, VDD)
    assert lines == [f"vc0 c0 0 pwl(0 0 {startup.RAMP} {VDD})", f"vc1 c1 0 pwl(0 0 {startup.RAMP} 0)",
                     f"vc2 c2 0 pwl(0 0 {startup.RAMP} {VDD})"]


def test_rtl_constant_reads_one_integer_localparam():
    text = "  localparam int START_CYCLES   = 256;   // start\n  localparam int CM_START = 31;\n"
    assert startup.rtl_constant("START_CYCLES", text) == 256
    assert startup.rtl_constant("CM_START", text) == 31
    assert startup.rtl_constant("CM_START") == startup.CM_CODE


def test_rtl_constant_missing_repeated_or_garbled_fails():
    with pytest.raises(ValueError):
        startup.rtl_constant("CM_START", "  localparam int START_CYCLES = 256;\n")
    with pytest.raises(ValueError):
        startup.rtl_constant("CM_START", "  localparam int CM_START = 31;\n  localparam int CM_START = 30;\n")
    with pytest.raises(ValueError):
        startup.rtl_constant("CM_START", "  localparam int CM_START = 5'd31;\n")
    with pytest.raises(ValueError):
        startup.rtl_constant("CM_START", "  // localparam int CM_START = 31;\n")

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure  # noqa: E402


def sine(frequency, phase=0.0, cycles=20, points=200):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, np.sin(2 * np.pi * frequency * t + phase)


# crossings

def test_ramp_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, direction=-1) == pytest.approx([1.75, 3.75])


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 1.0) == pytest.approx([1.0, 4.0])


def test_sine_crossings_rising_and_falling():
    t, v = sine(1e9, phase=np.pi / 2, cycles=3)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, direction=-1)
    assert rising == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9], abs=1e-13)
    assert falling == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=1e-13)


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, direction=0)


# frequency

def test_sine_frequency():
    t, v = sine(2.5e9, phase=0.3)
    assert measure.frequency(t, v, 0.0) == pytest.approx(2.5e9, rel=1e-6)


def test_square_frequency_and_phase():
    period, delay, edge = 6.4e-9, 1.0e-9, 20e-12
    starts = delay + period * np.arange(20)
    corners = np.column_stack([starts, starts + edge, starts + 0.3 * period, starts + 0.3 * period + edge])
    t = np.linspace(0, 20 * period, 12801)
    v = np.interp(t, corners.ravel(), np.tile([0.0, 1.2, 1.2, 0.0], 20))
    rising = measure.crossings(t, v, 0.6)
    falling = measure.crossings(t, v, 0.6, direction=-1)
    assert rising[:2] == pytest.approx([delay + edge / 2, delay + period + edge / 2], abs=1e-15)
    assert falling[0] == pytest.approx(delay + 0.3 * period + edge / 2, abs=1e-15)
    assert measure.frequency(t, v, 0.6, skip=5) == pytest.approx(1 / period, rel=1e-9)


def test_frequency_needs_three_crossings():
    t, v = sine(1e9, cycles=3)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, skip=1)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), 0.0)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, skip=-1)


# phase errors

def test_phase_errors_lead_and_lag():
    ref = np.arange(10) * 6.4e-9 + 1e-9
    lag = measure.phase_errors(ref, ref + 30e-12)
    lead = measure.phase_errors(ref, ref - 45e-12)
    assert lag.shape == (10, 2)
    assert lag[:, 0] == pytest.approx(ref)
    assert lag[:, 1] == pytest.approx(np.full(10, 30e-12))
    assert lead[:, 1] == pytest.approx(np.full(10, -45e-12))


def test_phase_errors_skip_unpaired_reference_edges():
    ref = np.arange(6) * 1e-9
    fb = np.array([2.1e-9, 3.2e-9, 4.6e-9])
    errors = measure.phase_errors(ref, fb)
    assert errors[:, 0] == pytest.approx([2e-9, 3e-9, 5e-9])
    assert errors[:, 1] == pytest.approx([0.1e-9, 0.2e-9, -0.4e-9])


def test_phase_errors_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 1.0, 2.0], [])
    with pytest.raises(ValueError):
        measure.phase_errors([0.0], [0.0])
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 1.0, 2.0], [10.0, 11.0])


# largest error

def test_largest_error_worst_first_and_last():
    errors = np.column_stack([np.arange(20.0), np.full(20, 1e-12)])
    errors[4, 1] = -9e-12
    assert measure.largest_error(errors) == pytest.approx(9e-12)
    errors[3, 1] = 50e-12
    assert measure.largest_error(errors) == pytest.approx(9e-12)
    errors[19, 1] = -12e-12
    assert measure.largest_error(errors) == pytest.approx(12e-12)
    assert measure.largest_error(errors, last=17) == pytest.approx(50e-12)


def test_largest_error_needs_enough_rows():
    with pytest.raises(ValueError):
        measure.largest_error(np.zeros((15, 2)))
    with pytest.raises(ValueError):
        measure.largest_error([[0.0, np.nan]], last=1)


# overlap

def test_overlap_shuffled_and_swapped():
    bands = {3: (5.10e9, 4.90e9), 1: (5.2e9, 5.4e9), 2: (5.0e9, 5.25e9)}
    # pairs 3-2: 0.10 / 0.25 (40 %), 2-1: 0.05 / 0.25 (20 %)
    assert measure.overlap_pct(bands) == pytest.approx(20.0)
    assert measure.overlap_pct(dict(reversed(list(bands.items())))) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    bands = {0: (5.3e9, 5.5e9), 1: (5.0e9, 5.1e9)}
    assert measure.overlap_pct(bands) == pytest.approx(-100.0)


def test_overlap_rejects_bad_bands():
    with pytest.raises(ValueError):
        measure.overlap_pct({0: (5e9, 5.1e9)})
    with pytest.raises(ValueError):
        measure.overlap_pct({0: (5e9, 5e9), 1: (5e9, 5.1e9)})
    with pytest.raises(ValueError):
        measure.overlap_pct({0: (5e9, np.nan), 1: (5e9, 5.1e9)})


# mean

def test_mean_of_ramp_and_square():
    t = np.linspace(0, 10, 11)
    assert measure.mean(t, 2 * t, 2.5, 7.5) == pytest.approx(10.0)
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t % 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert measure.mean(t, v, 0, 4e-9) == pytest.approx(1e-3, rel=2e-3)


def test_mean_rejects_bad_window():
    t = np.linspace(0, 1, 5)
    with pytest.raises(ValueError):
        measure.mean(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        measure.mean(t, t, 0.6, 0.4)
    with pytest.raises(ValueError):
        measure.mean(t, t[:-1], 0.1, 0.4)


# ngspice output

def test_read_table(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.000000e+00  1.0  0.000000e+00 -2.5e-3\n 1.0e-12  1.1  1.0e-12 -2.6e-3\n")
    table = measure.read_table(path)
    assert table.shape == (2, 4)
    assert table[1, 3] == pytest.approx(-2.6e-3)


@pytest.mark.parametrize("text", ["", "\n  \n", "0 1 2\n0 1\n", "0 1\n0 x\n", "0 1\n0 nan\n"])
def test_read_table_rejects_bad_files(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "absent.dat")


LOG = """
f_b3_lo = 4.2e9
tper                =  1.900000e-10 targ=  2.100000e-09 trig=  1.910000e-09
F_B3_LO = 5.01e9
vout = -2.500000e-01
"""


def test_read_values():
    found = measure.read_values(LOG, ["f_b3_lo", "tper", "vout"])
    assert found == pytest.approx({"f_b3_lo": 5.01e9, "tper": 1.9e-10, "vout": -0.25})


@pytest.mark.parametrize("text", [LOG + "tper = nan\n", LOG + "tper = failed\n", "f_b3_lo = 4e9\n", ""])
def test_read_values_rejects(text):
    with pytest.raises(ValueError):
        measure.read_values(text, ["f_b3_lo", "tper"])


# rise time

def test_rise_time_of_ramps_and_not_of_falls():
    # rises of 40 ps from 0 to 1 V and falls of 10 ps, every 200 ps
    t = np.arange(0, 1e-9, 1e-13)
    phase = np.mod(t, 200e-12)
    v = np.clip(np.where(phase < 100e-12, phase / 40e-12, 1 - (phase - 100e-12) / 10e-12), 0, 1)
    assert measure.rise_time(t, v, 0.2, 0.8) == pytest.approx(0.6 * 40e-12, rel=1e-3)
    assert measure.rise_time(t, 1 - v, 0.2, 0.8) == pytest.approx(0.6 * 10e-12, rel=1e-3)


def test_rise_time_skips_an_edge_that_falls_back():
    t = np.linspace(0, 10, 1001)
    v = np.interp(t, [0, 1, 2, 3, 4, 6, 10], [0, 0.5, 0.1, 0.1, 0.2, 0.8, 0.8])
    assert measure.rise_time(t, v, 0.2, 0.8) == pytest.approx(2.0, rel=1e-3)


def test_rise_time_rejects_bad_levels_and_flat_waves():
    t = np.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        measure.rise_time(t, t, 0.8, 0.2)
    with pytest.raises(ValueError):
        measure.rise_time(t, 0.5 * np.ones_like(t), 0.2, 0.8)
    with pytest.raises(ValueError):
        measure.rise_time(t, t[:50], 0.2, 0.8)

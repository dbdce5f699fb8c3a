import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, vco_post  # noqa: E402


# wrdata tables repeat the time before every vector

def test_waveforms_split_the_vectors(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    first, second = np.sin(t * 1e9), 2 * t * 1e9 - 0.5
    path = tmp_path / "table.txt"
    np.savetxt(path, np.column_stack([t, first, t, second]))
    time, (one, two) = measure.wrdata(path)
    assert time == pytest.approx(t)
    assert one == pytest.approx(first)
    assert two == pytest.approx(second)


def test_waveforms_reject_a_garbled_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12\n")
    with pytest.raises(ValueError):
        measure.wrdata(path)


# range and overlap from the vco deck's log

def band_log(tops, bottoms, drifts=None):
    drifts = drifts or [0.0] * 16
    lines = []
    for code, (top, bottom) in enumerate(zip(tops, bottoms)):
        lines += [f"f_b{code}_lo = {top:.6e}", f"drift_b{code}_lo = {drifts[2 * code]:.6e}",
                  f"swing_b{code}_lo = 1.2", f"f_b{code}_hi = {bottom:.6e}",
                  f"drift_b{code}_hi = {drifts[2 * code + 1]:.6e}"]
    return "\n".join(lines) + "\n"


def run_post(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vco_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {name: float(value) for name, value in printed.items()}


def test_range_and_overlap(tmp_path, monkeypatch, capsys):
    # band n spans 5.3 - 0.07 n (top) to 5.13 - 0.07 n (bottom), so neighbours overlap 100 of 170 MHz
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    bottoms = [top - 0.17e9 for top in tops]
    figures = run_post(tmp_path, monkeypatch, capsys, band_log(tops, bottoms))
    assert figures["f_high_ghz"] == pytest.approx(5.30)
    assert figures["f_low_ghz"] == pytest.approx(4.64)
    assert figures["overlap_pct"] == pytest.approx(100 * 0.10 / 0.17, abs=0.01)


def test_range_takes_extremes_in_either_order(tmp_path, monkeypatch, capsys):
    tops = [4.80e9 + 0.07e9 * code for code in range(8)]
    bottoms = [top - 0.17e9 for top in tops]
    bottoms[3] = 4.50e9
    figures = run_post(tmp_path, monkeypatch, capsys, band_log(tops, bottoms))
    assert figures["f_high_ghz"] == pytest.approx(5.29)
    assert figures["f_low_ghz"] == pytest.approx(4.50)


def test_drift_is_the_largest_magnitude(tmp_path, monkeypatch, capsys):
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    bottoms = [top - 0.17e9 for top in tops]
    drifts = [0.0] * 16
    drifts[3], drifts[12] = 0.4e6, -0.9e6
    figures = run_post(tmp_path, monkeypatch, capsys, band_log(tops, bottoms, drifts))
    assert figures["drift_mhz"] == pytest.approx(0.9)
    drifts[3], drifts[12] = 0.9e6, -0.4e6
    figures = run_post(tmp_path, monkeypatch, capsys, band_log(tops, bottoms, drifts))
    assert figures["drift_mhz"] == pytest.approx(0.9)


def test_missing_drift_fails(tmp_path, monkeypatch, capsys):
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    text = band_log(tops, [top - 0.17e9 for top in tops]).replace("drift_b6_hi", "drift_b6_xx")
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys, text)


def test_operating_point_stepping_warning_is_read_past(tmp_path, monkeypatch, capsys):
    tops = [5.3e9 - 0.07e9 * code for code in range(8)]
    text = "Warning: Dynamic gmin stepping failed\n" + band_log(tops, [top - 0.17e9 for top in tops])
    assert vco_post.figures(text)["f_high_ghz"] == pytest.approx(5.3)


def test_failed_measure_fails(tmp_path, monkeypatch, capsys):
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    text = band_log(tops, [top - 0.17e9 for top in tops]) + "meas tran tq failed!\n"
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys, text)


def test_implausible_frequency_fails(tmp_path, monkeypatch, capsys):
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    bottoms = [top - 0.17e9 for top in tops]
    bottoms[4] = 2.5e3
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys, band_log(tops, bottoms))


def test_missing_band_fails(tmp_path, monkeypatch, capsys):
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    text = band_log(tops, [top - 0.17e9 for top in tops]).replace("f_b5_hi", "f_b5_xx")
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys, text)


def test_garbled_band_fails(tmp_path, monkeypatch, capsys):
    tops = [5.30e9 - 0.07e9 * code for code in range(8)]
    text = band_log(tops, [top - 0.17e9 for top in tops]).replace("f_b2_lo = 5.160000e+09", "f_b2_lo = nan")
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys, text)


def test_waveforms_keep_the_later_of_a_repeated_time(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0.0\n1e-12 0.1\n1e-12 0.2\n2e-12 0.3\n")
    time, (value,) = measure.wrdata(path)
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert value == pytest.approx([0.0, 0.2, 0.3])


def test_waveforms_keep_a_time_that_runs_backwards(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0.0\n2e-12 0.1\n1e-12 0.2\n3e-12 0.3\n")
    time, (value,) = measure.wrdata(path)
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.15)


# which lcvco a run simulated, as its tables record it and the plots print it

def test_plot_reads_the_netlist_from_a_table_header(tmp_path):
    from bench import plots

    path = tmp_path / "tuning_tt.txt"
    np.savetxt(path, [[0, 0.3, 5.3e9]], fmt="%d %.3f %.6e", header="band vctrl_v frequency_hz; lcvco: extracted layout")
    assert plots.netlist(path) == "extracted layout"
    np.savetxt(path, [[0, 0.3, 5.3e9]], fmt="%d %.3f %.6e", header="band vctrl_v frequency_hz")
    with pytest.raises(ValueError, match="which lcvco"):
        plots.netlist(path)
    path.write_text("")
    with pytest.raises(ValueError, match="which lcvco"):
        plots.netlist(path)


def test_netlist_label_tells_a_flat_lcvco_from_the_schematic(tmp_path):
    from bench import ngspice

    root = Path(__file__).resolve().parent.parent
    assert ngspice.netlist_label(root / "analog" / "cells.spice") == "schematic"
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt lcvco vdd vss tank_p tank_n\nXF0 tank_p tank_n xcore_foot vss sg13_lv_nmos w=1u l=0.13u m=2\n"
                    ".ends lcvco\n")
    assert ngspice.netlist_label(flat) == "extracted layout"
    flat.write_text("* no lcvco here\n")
    with pytest.raises(ValueError, match="no subcircuit lcvco"):
        ngspice.netlist_label(flat)


# the model bench's phase-noise table, as the plot reads it

def noise_table(path, header=None, rows=None):
    from model.noise import timing_from_dbc
    frequency = np.array([1e4, 1e5, 1e6])
    # -100 dBc/Hz of the tank and -120 dBc/Hz of the pump at 5 GHz
    tank, pump = timing_from_dbc(np.full(3, -100.0), 5e9), timing_from_dbc(np.full(3, -120.0), 5e9)
    header = header or "frequency_hz pump tank; carrier_hz 5.000000e+09; output timing noise; lcvco: extracted layout"
    np.savetxt(path, rows if rows is not None else np.column_stack([frequency, pump, tank]), header=header)
    return path


def test_phase_noise_table_gives_each_source_back(tmp_path):
    from bench import plots
    from model.noise import dbc_from_timing
    frequency, carrier, sources = plots.phase_noise_table(noise_table(tmp_path / "noise.txt"))
    assert carrier == 5e9 and list(frequency) == [1e4, 1e5, 1e6]
    assert dbc_from_timing(sources["tank"], carrier) == pytest.approx([-100.0] * 3, abs=1e-9)
    assert dbc_from_timing(sources["pump"], carrier) == pytest.approx([-120.0] * 3, abs=1e-9)
    # at 2.5 GHz the same timing noise reads 6.02 dB lower
    assert dbc_from_timing(sources["tank"], carrier / 2) == pytest.approx([-106.0206] * 3, abs=1e-3)


def test_phase_noise_table_refuses_a_garbled_table(tmp_path):
    from bench import plots
    with pytest.raises(ValueError, match="not the model bench"):
        plots.phase_noise_table(noise_table(tmp_path / "a.txt", header="frequency pump tank"))
    with pytest.raises(ValueError, match="columns"):
        plots.phase_noise_table(noise_table(tmp_path / "b.txt", rows=np.ones((3, 2))))
    with pytest.raises(ValueError, match="columns"):
        plots.phase_noise_table(noise_table(tmp_path / "c.txt", rows=-np.ones((3, 3))))
    with pytest.raises(FileNotFoundError):
        plots.phase_noise_table(tmp_path / "missing.txt")


def test_tuning_plot_needs_three_columns(tmp_path):
    from bench import plots
    path = tmp_path / "tuning_ss.txt"
    np.savetxt(path, np.ones((4, 2)), header="band vctrl_v; lcvco: extracted layout")
    with pytest.raises(ValueError, match="columns"):
        plots.tuning([path], tmp_path / "out.png", "test")

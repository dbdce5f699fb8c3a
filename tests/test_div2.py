import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import div2, ngspice, quadrature_spread  # noqa: E402

PERIOD = 400e-12
# ck90's delay grows by this many seconds a second, so that its spacing moves between the two windows
DRIFT = 1e-4


# windows and settling

def phase(t, delay):
    return 0.6 + 0.6 * np.clip(5 * np.sin(2 * np.pi * (t - delay) / PERIOD), -1, 1)


def drifting_phases(drift=DRIFT):
    t = np.arange(0, div2.STOP + div2.STEP / 2, 1e-12)
    middle = div2.STOP - div2.WINDOW
    delays = [50e-12, 150e-12 + drift * (t - middle), 250e-12, 350e-12]
    return t, [phase(t, delay) for delay in delays]


def test_windows_follow_a_drifting_phase():
    t, waves = drifting_phases()
    early, late = div2.early_edges(t, waves, 0.6), div2.late_edges(t, waves, 0.6)
    for before, after in zip(early, late):
        assert before.min() > div2.STOP - 2 * div2.WINDOW
        assert before.max() <= div2.STOP - div2.WINDOW < after.min()
        assert after.max() <= div2.STOP
    # ck90 sits half a window's drift early in the first window and as late in the second
    shift = DRIFT * div2.WINDOW / 2 / PERIOD * 360
    assert div2.quadrature(early) == pytest.approx([-shift, shift, 0, 0], abs=0.03)
    assert div2.quadrature(late) == pytest.approx([shift, -shift, 0, 0], abs=0.03)
    assert div2.settling(div2.quadrature(early), div2.quadrature(late)) == pytest.approx(2 * shift, abs=0.05)


def test_settled_phases_read_no_change():
    t, waves = drifting_phases(drift=0.0)
    change = div2.settling(div2.quadrature(div2.early_edges(t, waves, 0.6)),
                           div2.quadrature(div2.late_edges(t, waves, 0.6)))
    assert change == pytest.approx(0.0, abs=0.01)


def test_window_edges_reject_a_short_run_and_a_short_wave():
    t, waves = drifting_phases()
    short = t < div2.STOP - div2.WINDOW - 1e-9
    with pytest.raises(ValueError):
        div2.early_edges(t[short], [wave[short] for wave in waves], 0.6)
    with pytest.raises(ValueError):
        div2.early_edges(t, [waves[0][:-1], *waves[1:]], 0.6)
    with pytest.raises(ValueError):
        div2.late_edges(t, [waves[0], np.full(t.size, np.nan), *waves[2:]], 0.6)


@pytest.mark.parametrize("early, late, change", [
    ([1.0, 2.0, 3.0, -6.0], [1.5, 2.0, 2.8, -6.3], 0.5),
    ([1.0, 2.0, 3.0, -6.0], [1.2, 2.0, 2.3, -5.5], 0.7),
    ([-4.0, 1.0, 1.0, 2.0], [-4.0, 1.0, 1.0, 2.0], 0.0),
])
def test_settling_takes_the_largest_change_of_either_sign(early, late, change):
    assert div2.settling(early, late) == pytest.approx(change)
    assert div2.settling(late, early) == pytest.approx(change)


def test_settling_rejects_garbled_spacings():
    with pytest.raises(ValueError):
        div2.settling([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        div2.settling([1.0, 2.0, 3.0, np.nan], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        div2.settling([1.0, 2.0, 3.0, "x"], [1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize("figure, change, settled", [
    (10.0, 0.45, True), (10.0, 0.55, False),
    (0.1, 0.009, True), (0.1, 0.011, False),
    (0.0, 0.0, True),
])
def test_unsettled_holds_the_change_against_the_figure(figure, change, settled):
    assert (div2.unsettled(figure, change) is None) == settled


def test_unsettled_rejects_bad_figures():
    for figure, change in ((-1.0, 0.1), (1.0, -0.1), (np.nan, 0.1), (1.0, "x")):
        with pytest.raises(ValueError):
            div2.unsettled(figure, change)


# the bench's own run and exit

class Corner:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = Path(folder)


def test_unsettled_run_exits_with_a_message(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ngspice, "corner_from_environment", lambda bench: Corner(tmp_path))
    monkeypatch.setattr(ngspice, "lcvco_source", lambda corner: "lcvco: test")
    monkeypatch.setattr(div2, "deck", lambda corner: "")
    monkeypatch.setattr(div2, "spacings", lambda corner, text: ([-3.0, 1.0, 1.0, 1.0], [-4.0, 2.0, 1.0, 1.0]))
    message = div2.main()
    printed = ngspice.values(capsys.readouterr().out)
    assert printed["quad_error_deg"] == pytest.approx(4.0)
    assert printed["quad_settling_deg"] == pytest.approx(1.0)
    assert "cpu_s" in printed
    assert "not settled" in message


def test_garbled_waveform_fails(monkeypatch, tmp_path):
    def garbled(text, folder, name):
        (Path(folder) / "div2.txt").write_text("0 1.2 0 0.0 0 1.2 0 0.0\n1e-12 1.2 1e-12 x 1e-12 1.2 1e-12 0\n")
    monkeypatch.setattr(ngspice, "run", garbled)
    with pytest.raises(ValueError):
        div2.spacings(Corner(tmp_path), "")
    (tmp_path / "div2.txt").unlink()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: None)
    with pytest.raises(ValueError):
        div2.spacings(Corner(tmp_path), "")


# spread of the spacings over a sign-off run's samples

def sign_off_run(folder, spacings, figure=None, corner="tt"):
    """A sign-off folder with a report and one div2 log for each seed's four spacings."""
    for seed, values in spacings.items():
        run = folder / "spec" / "div2" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        lines = ["netlist: lcvco: test"] + [f"{name}_deg = {value}" for name, value in zip(div2.SPACINGS, values)]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    if figure is None:
        figure = max(abs(float(value)) for values in spacings.values() for value in values)
    report = folder / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "figures": {"spec.quadrature": figure}}))
    return report


def alternating(seeds=10):
    return {seed: [seed / 10, -seed / 10, seed / 10, -seed / 10] for seed in range(1, seeds + 1)}


def test_spread_of_known_spacings(tmp_path):
    sign_off_run(tmp_path, alternating())
    found = quadrature_spread.spread(quadrature_spread.sample_spacings(tmp_path))
    # 40 values of mean 0 whose squares sum to 4 x 3.85
    assert found["sigma"] == pytest.approx(np.sqrt(4 * 3.85 / 39), rel=1e-6)
    assert found["mean"] == pytest.approx(0.0, abs=1e-12)
    assert found["worst"] == pytest.approx(1.0)
    assert found["where"] == (("tt", 10), "ck0_ck90")
    assert found["seeds"] == 10


@pytest.mark.parametrize("seed, column, value", [(3, 2, -3.0), (8, 0, 3.5), (10, 3, -2.5)])
def test_spread_finds_the_worst_of_either_sign(tmp_path, seed, column, value):
    spacings = alternating()
    spacings[seed][column] = value
    spacings[11 - seed][(column + 1) % 4] = -np.sign(value) * (abs(value) - 0.5)
    sign_off_run(tmp_path, spacings)
    found = quadrature_spread.spread(quadrature_spread.sample_spacings(tmp_path))
    assert found["worst"] == pytest.approx(value)
    assert found["where"] == (("tt", seed), div2.SPACINGS[column])


def run_main(monkeypatch, report):
    monkeypatch.setattr(sys, "argv", ["quadrature_spread", str(report)])
    return quadrature_spread.main()


def test_spread_prints_its_figures(monkeypatch, capsys, tmp_path):
    assert run_main(monkeypatch, sign_off_run(tmp_path, alternating())) == 0
    printed = ngspice.values(capsys.readouterr().out)
    assert printed["seeds"] == 10
    assert printed["worst_spacing_deg"] == pytest.approx(1.0)
    assert printed["spacing_sigma_deg"] == pytest.approx(0.628, abs=1e-3)


def test_spread_fails_on_a_report_that_the_runs_do_not_match(monkeypatch, tmp_path):
    assert run_main(monkeypatch, sign_off_run(tmp_path, alternating(), figure=2.0)) == 1


def test_spread_fails_on_a_missing_or_garbled_report(monkeypatch, tmp_path):
    report = sign_off_run(tmp_path, alternating())
    report.write_text("{")
    assert run_main(monkeypatch, report) == 1
    report.write_text(json.dumps({"figures": {}}))
    assert run_main(monkeypatch, report) == 1
    report.unlink()
    assert run_main(monkeypatch, report) == 1


def test_spread_fails_on_a_missing_sample(tmp_path):
    spacings = alternating(11)
    del spacings[5]
    sign_off_run(tmp_path, spacings)
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)


def test_spread_fails_on_a_run_without_its_log(tmp_path):
    sign_off_run(tmp_path, alternating())
    (tmp_path / "spec" / "div2" / "tt_sample_4" / "command.log").unlink()
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)


@pytest.mark.parametrize("value", ["nan", "x", "1.2.3"])
def test_spread_fails_on_a_value_that_is_not_a_number(tmp_path, value):
    spacings = alternating()
    spacings[6][1] = value
    sign_off_run(tmp_path, spacings, figure=1.0)
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)


def test_spread_fails_on_a_missing_spacing(tmp_path):
    spacings = alternating()
    spacings[2] = spacings[2][:3]
    sign_off_run(tmp_path, spacings)
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)


def test_spread_fails_on_fewer_than_ten_seeds(tmp_path):
    sign_off_run(tmp_path, alternating(9))
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)


def test_spread_fails_without_runs(tmp_path):
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)
    (tmp_path / "spec" / "div2" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        quadrature_spread.sample_spacings(tmp_path)


def test_spread_leaves_out_runs_without_mismatch(tmp_path):
    sign_off_run(tmp_path, alternating())
    (tmp_path / "spec" / "div2" / "ss").mkdir()
    assert len(quadrature_spread.sample_spacings(tmp_path)) == 10

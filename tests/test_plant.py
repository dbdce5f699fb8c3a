import math

import numpy as np
import pytest

from model import plant

FREF = 156.25e6
SLOPE = -330e6


def write_case(folder, bands=8, vsense_step=0.0072):
    lines = ['corner = "tt"', "vdd = 1.2",
             "[preset]", "lo = 0.45", "mid = 0.63", "hi = 0.81", "resistance = [35000.0, 21000.0, 35000.0]",
             "[bands]", "cm_code = 15", "vctrl = [0.3, 0.6, 0.9]", "frequency = ["]
    for band in range(bands):
        centre = 5.24e9 - 70e6 * band
        lines.append(f"  [{centre - 0.3 * SLOPE:.6e}, {centre:.6e}, {centre + 0.3 * SLOPE:.6e}],")
    lines += ["]", "[common_mode]", "band = 3", "vtarget = 0.55",
              "code = [" + ", ".join(str(code) for code in range(32)) + "]",
              "vsense = [" + ", ".join(f"{0.44 + vsense_step * code:.5f}" for code in range(32)) + "]"]
    path = folder / "plant_tt.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def case(tmp_path):
    return plant.Case(write_case(tmp_path))


def test_curve_through_points_and_straight_beyond(case):
    oscillator = plant.Oscillator(case)
    assert oscillator.frequency(2, 0.3) == pytest.approx(5.1e9 - 0.3 * SLOPE, rel=1e-9)
    assert oscillator.frequency(2, 0.9) == pytest.approx(5.1e9 + 0.3 * SLOPE, rel=1e-9)
    assert oscillator.kvco(2, 0.6) == pytest.approx(SLOPE, rel=1e-6)
    assert oscillator.frequency(2, 1.0) - oscillator.frequency(2, 0.9) == pytest.approx(0.1 * SLOPE, rel=1e-6)


def test_kvco_scale_moves_the_slope_about_the_centre(case):
    oscillator = plant.Oscillator(case, kvco_scale=0.5)
    assert oscillator.frequency(0, 0.6) == pytest.approx(5.24e9)
    assert oscillator.kvco(0, 0.5) == pytest.approx(0.5 * SLOPE, rel=1e-6)


def test_preset_settles_every_node(case):
    model = plant.Plant(case, FREF, jitter=0)
    controls = plant.Controls(pd=0, sel_hi=1)
    for _ in range(4000):
        model.step(controls)
    assert model.nodes == pytest.approx((0.81, 0.81, 0.81), abs=1e-4)


def test_pump_charge_is_current_times_phase(case):
    model = plant.Plant(case, FREF, jitter=0)
    current = 100e-6
    # divider edge 400 ps after the reference edge: up for 400 ps, charge out of vcp
    runs = model._pump_runs([400e-12], current)
    charge = sum(count * level for count, level in runs) * model.filter.substep
    assert charge == pytest.approx(current * 400e-12, rel=1e-9)
    assert model.pfd_state == 0
    # divider edge ahead of the reference, carried over from the previous period: down
    model.pfd_state = -1
    runs = model._pump_runs([], current)
    assert sum(count * level for count, level in runs) * model.filter.substep == pytest.approx(0.0)
    model.pfd_state = 0
    runs = model._pump_runs([5e-9], current)
    late = sum(count * level for count, level in runs)
    runs = model._pump_runs([1e-9], current)
    assert sum(count * level for count, level in runs) < late


def test_filter_keeps_the_charge(case):
    model = plant.Plant(case, FREF, jitter=0)
    model.nodes = (0.6, 0.6, 0.6)
    runs = [(4, 0.0), (3, 50e-6), (25, 0.0)]
    v1, vcp, vctrl = model.filter.step(model.nodes, None, 0.0, runs)
    charge = plant.C1 * (v1 - 0.6) + plant.C2 * (vcp - 0.6) + plant.C3 * (vctrl - 0.6)
    assert charge == pytest.approx(-50e-6 * 3 * model.filter.substep, rel=1e-6)


def closed_loop(case, cycles, **options):
    model = plant.Plant(case, FREF, jitter=0, **options)
    controls = plant.Controls(pd=0, band=4, sel_mid=1, icp=5)
    for _ in range(3000):
        model.step(controls)
    controls.sel_mid, controls.cp_en = 0, 1
    counts = [len(model.step(controls)[0]) for _ in range(cycles)]
    return model, counts


def test_loop_locks_at_the_reference(case):
    model, counts = closed_loop(case, 3000)
    # band 4 is 1 % low at mid; lock needs vctrl lower by about 0.15 V
    assert sum(counts[-1000:]) == 1000
    assert model.oscillator.frequency(4, model.vctrl) == pytest.approx(32 * FREF, rel=1e-5)
    assert 0.4 < model.vctrl < 0.55


def test_loop_with_the_wrong_sign_runs_away(case):
    model, counts = closed_loop(case, 3000, kvco_scale=-1.0)
    assert abs(sum(counts[-1000:]) - 1000) > 5
    # and rests on the edge of the pump's compliance
    assert model.vctrl == pytest.approx(plant.COMPLIANCE[0], abs=1e-3) or \
        model.vctrl == pytest.approx(plant.COMPLIANCE[1], abs=1e-3)


def test_sense_follows_the_vset_pole(case):
    model = plant.Plant(case, FREF, jitter=0)
    controls = plant.Controls(pd=0, cm_code=0)
    model.vsense = model.vsense_table[0]
    controls.cm_code = 10
    tau_cycles = FREF / (2 * math.pi * plant.VSET_POLE_HZ)
    for _ in range(round(tau_cycles)):
        model.step(controls)
    moved = (model.vsense - model.vsense_table[0]) / (model.vsense_table[10] - model.vsense_table[0])
    assert moved == pytest.approx(1 - math.exp(-1), abs=0.02)


def test_comparator_decides_against_vtarget(case):
    model = plant.Plant(case, FREF, jitter=0)
    decisions = {}
    for code in (13, 16):
        controls = plant.Controls(pd=0, cm_code=code)
        for _ in range(200):
            decisions[code] = model.step(controls)[1]
    # vsense crosses 0.55 V between codes 15 and 16
    assert decisions == {13: 0, 16: 1}
    model.comparator_stuck = 1
    assert model.step(plant.Controls(pd=0, cm_code=0))[1] == 1


def test_railed_loop_holds_its_offset(case):
    model, _ = closed_loop(case, 1)
    model.railed = 0.01
    controls = plant.Controls(pd=0, band=4, cp_en=1, icp=5)
    counts = [len(model.step(controls)[0]) for _ in range(1000)]
    assert sum(counts) == pytest.approx(1010, abs=1)


def test_no_edges_while_powered_down(case):
    model = plant.Plant(case, FREF, jitter=0)
    assert model.step(plant.Controls(pd=1))[0] == []


def test_missing_or_short_case_fails(tmp_path):
    with pytest.raises(OSError):
        plant.Case(tmp_path / "absent.toml")
    with pytest.raises(ValueError):
        plant.Case(write_case(tmp_path, bands=7))


def test_extra_edges_reach_the_count(case):
    model, counts = closed_loop(case, 3000)
    controls = plant.Controls(pd=0, band=4, cp_en=1, icp=5)
    model.add_edges(2)
    counts = [len(model.step(controls)[0]) for _ in range(3000)]
    # the loop may pull back one of the two while it realigns
    assert sum(counts) in (3001, 3002)
    assert sum(counts[-1000:]) == 1000


def step_at_phase_error(case, error):
    """One period with the feedback edge error seconds after the reference (negative: ahead of it).

    A leading edge arrived in the previous period and left down set, as it does in steady state.
    """
    model = plant.Plant(case, FREF, jitter=0)
    model.nodes = (0.6, 0.6, 0.6)
    controls = plant.Controls(pd=0, band=4, cp_en=1, icp=5)
    rate = model.vco_frequency(controls) / plant.DIVIDE
    edge = error if error >= 0 else 1 / FREF + error
    model.phase = 1 - edge * rate
    model.pfd_state = -1 if error < 0 else 0
    edges, _, late = model.step(controls)
    assert edges[0] == pytest.approx(edge, abs=1e-15)
    return model, late


@pytest.mark.parametrize("error, late", [(0.2e-9, 0), (0.499e-9, 0), (0.501e-9, 1), (2e-9, 1),
                                         (-0.2e-9, 0), (-0.51e-9, 0), (-2e-9, 0)])
def test_late_flags_only_a_lagging_edge_past_the_window(case, error, late):
    model, flagged = step_at_phase_error(case, error)
    assert flagged == late
    # a leading edge leaves down set for the next reference edge to reset
    assert model.pfd_state == (-1 if error < 0 else 0)


def test_missing_or_doubled_edge_is_late(case):
    model = plant.Plant(case, FREF, jitter=0)
    period = 1 / FREF
    assert model.late([]) == 1
    model.pfd_state = -1
    assert model.late([period - 0.3e-9]) == 0
    # a second edge inside the window sets down again
    assert model.late([0.1e-9, period - 0.3e-9]) == 1
    model.pfd_state = 0
    assert model.late([0.1e-9, 0.3e-9]) == 1


def pumped(case, current, periods=3000):
    model = plant.Plant(case, FREF, jitter=0)
    nodes = (0.6, 0.6, 0.6)
    seen = []
    for _ in range(periods):
        nodes = model.filter.step(nodes, None, 0.0, [(plant.Filter.SUBSTEPS, current)])
        seen.append(nodes)
    return np.array(seen)


def test_pump_stops_at_the_low_edge_of_its_compliance(case):
    # current out of vcp pulls every node down
    seen = pumped(case, 200e-6)
    low, high = plant.COMPLIANCE
    assert seen.min() >= low
    assert seen[-1] == pytest.approx([low] * 3, abs=1e-3)


def test_pump_stops_at_the_high_edge_of_its_compliance(case):
    seen = pumped(case, -200e-6)
    low, high = plant.COMPLIANCE
    assert seen.max() <= high
    assert seen[-1] == pytest.approx([high] * 3, abs=1e-3)


def test_node_outside_the_compliance_returns(case):
    model = plant.Plant(case, FREF, jitter=0)
    nodes = model.filter.step((0.0, 0.0, 0.0), None, 0.0, [(plant.Filter.SUBSTEPS, -200e-6)])
    assert 0.0 < nodes[1] < plant.COMPLIANCE[1]


def test_swallowed_edges_leave_the_count_and_are_late(case):
    model, counts = closed_loop(case, 3000)
    controls = plant.Controls(pd=0, band=4, cp_en=1, icp=5)
    model.swallow_edges(2)
    steps = [model.step(controls) for _ in range(3000)]
    counts = [len(edges) for edges, _, _ in steps]
    # the loop then slews with the feedback edge a period behind
    assert counts[0] == 0
    assert all(late for _, _, late in steps[:10])
    assert sum(counts[-1000:]) == 1000
    low, high = plant.COMPLIANCE
    assert low <= model.vctrl <= high


def ripple_reads(case, amplitude, phase, cycles=250):
    """Comparator reads at code 15 with the threshold 1 mV above its settled sense."""
    offset = case.vsense[15] + 1e-3 - case.vtarget
    model = plant.Plant(case, FREF, jitter=0, comparator_offset=offset)
    model.vsense = model.vsense_table[15]
    model.set_ripple(amplitude, 20e6, phase)
    controls = plant.Controls(pd=0, cm_code=15)
    return [model.step(controls)[1] for _ in range(cycles)]


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, math.pi])
def test_ripple_is_sampled_at_each_closing_edge(case, phase):
    reads = ripple_reads(case, 2e-3, phase)
    # 2 mV against 1 mV reads high while the ripple's phase lies between 30 and 150 degrees;
    # 20 MHz advances 0.128 of a cycle a period, so the reads repeat every 125 periods
    turns = [(0.128 * cycle + phase / (2 * math.pi)) % 1 for cycle in range(1, 251)]
    assert reads == [int(1 / 12 < turn < 5 / 12) for turn in turns]
    assert reads[:125] == reads[125:]


def test_ripple_share_of_high_reads_follows_the_amplitude(case):
    assert sum(ripple_reads(case, 2e-3, 0.0, 125)) == 42
    assert sum(ripple_reads(case, 4e-3, 0.0, 125)) == 52
    assert sum(ripple_reads(case, 0.9e-3, 0.0, 125)) == 0


def test_stuck_comparator_ignores_the_ripple(case):
    model = plant.Plant(case, FREF, jitter=0)
    model.set_ripple(50e-3, 20e6)
    model.comparator_stuck = 0
    assert not any(model.step(plant.Controls(pd=0, cm_code=31))[1] for _ in range(20))


@pytest.mark.parametrize("amplitude, frequency, phase", [(-2e-3, 20e6, 0.0), (2e-3, 0.0, 0.0),
                                                         (float("nan"), 20e6, 0.0), (2e-3, 20e6, float("inf"))])
def test_garbled_ripple_fails(case, amplitude, frequency, phase):
    model = plant.Plant(case, FREF, jitter=0)
    with pytest.raises(ValueError):
        model.set_ripple(amplitude, frequency, phase)

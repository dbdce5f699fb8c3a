"""Model bench: block measurements at the corner, the logic's trims, then the loop model.

Every figure is from the model, fed by transistor runs of the blocks at this corner.
The jitter is an estimate from .noise and the impulse sensitivity function.
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# one thread a bench, as for ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from bench import calibration, measure, ngspice, oscillator, paths, pump  # noqa: E402
from bench import noise as noise_bench  # noqa: E402
from bench.calibration import levels as code_sources  # noqa: E402
from model import noise, ripple  # noqa: E402
from model.loop import Filter, Loop  # noqa: E402
from model.netlist import filter_from_netlist  # noqa: E402

FREF = 156.25e6
DIVIDE = 32
TARGETS = (4.90e9, 5.00e9, 5.10e9)
NOISE_FREQUENCIES = np.logspace(3, 9, 121)
RIPPLE_STOP = 200e-9
# parts run side by side: the feedback path beside the tuning, then five parts at the lock point
WORKERS = 4


def vctrl_coupling(corner, code, vlock):
    """Ripple reaching vctrl from vdd (V/V phasor at 20 MHz), pump enabled and idle, varactors on vctrl."""
    vdd = corner.vdd
    amplitude = ripple.RIPPLE_VPP / 2
    lines = ["supply ripple onto vctrl", corner.includes(),
             f"vsupply vdd 0 sin({vdd} {amplitude} {ripple.RIPPLE_HZ})", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
             "vref ref 0 0", "vfb fb 0 0", f"ven en 0 {vdd}",
             "xpfd vdd 0 ref fb up upb dn dnb late pfd",
             f".nodeset v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
             code_sources("icp", code, 4, vdd),
             "xcp vdd 0 up upb dn dnb ib_cp en icp0 icp1 icp2 icp3 vcp cp",
             "xlf vcp vctrl 0 lf",
             "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset",
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0",
             # the whole block loads vctrl with its varactors and their bias from its own mirror; its
             # tank is held at a common mode of 0.5 V, since with no coil the core would latch, and
             # its foot is off
             "xlc vdd vdd 0 tank_p tank_n vctrl 0 0 0 ib_vco vctl vrep vsense ib_div ip in qp qn settle lcvco",
             "vtp tank_p 0 0.5", "vtn tank_n 0 0.5", "vfoot vctl 0 0",
             f".ic v(vctrl)={vlock} v(vcp)={vlock} v(xlf.n1)={vlock}",
             ".options method=trap", ".control", f"tran 0.1n {RIPPLE_STOP} 0 0.1n",
             "wrdata coupling.txt v(vctrl)", ".endc", ".end"]
    folder = corner.folder / "coupling"
    ngspice.run("\n".join(lines) + "\n", folder, "coupling")
    table = measure.read_table(folder / "coupling.txt")
    t, v = table[:, 0], table[:, 1]
    late = t > RIPPLE_STOP / 2
    return sine_phasor(t[late], v[late], ripple.RIPPLE_HZ) / amplitude


def sine_phasor(t, v, frequency):
    """Complex amplitude of the sine at frequency (cos + j sin against sin), beside a quadratic trend."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 20:
        raise ValueError("too few points to fit a sine")
    omega = 2 * np.pi * frequency
    x = t - t[0]
    columns = np.column_stack([np.sin(omega * t), np.cos(omega * t), np.ones_like(t), x, x ** 2])
    sine, cosine = np.linalg.lstsq(columns, v, rcond=None)[0][:2]
    # a sin(wt) + b cos(wt) is Im{(a + j b) e^(jwt)} against the ripple's sin(wt)
    return complex(sine, cosine)


def loops(corner, points, capacitances, pumps, temp=None):
    """The loop model at each lock point, with its measured vctrl capacitance and the pump measured at its code."""
    found = {}
    for (target, point), c_vctrl in zip(points.items(), capacitances):
        measured = pumps[point["code"]]
        point.update(icp=measured["icp"], detector_gain=measured["detector_gain"], c_vctrl=c_vctrl)
        drawn = filter_from_netlist(corner.cells, corner.name, c_vctrl, temp)
        # the pump's own output capacitance sits on vcp beside C2
        loaded = Filter(drawn.r1, drawn.c1, drawn.c2 + measured["c_vcp"], drawn.r3, drawn.c3, c_vctrl)
        found[target] = Loop(measured["icp"], measured["detector_gain"], point["kvco"], loaded, DIVIDE, FREF)
    return found


def pump_characterisations(corner, points):
    """The pump measured at each code that the lock points use, one after another in the pump folder."""
    return {code: pump.characterise(corner, code) for code in sorted({item["code"] for item in points.values()})}


def lock_places(points):
    """(band, vlock) of each lock point, where the vctrl capacitance is read."""
    return [(item["band"], item["vlock"]) for item in points.values()]


def noise_sources(corner, band, cm, vlock, code, target):
    """The oscillator's, slow nodes' and pump's noise at the lock point, as the budget takes them.

    The runs are taken in turn, since they share the noise folder.
    """
    oscillator_noise = noise_bench.oscillator_run(corner, band, cm, vlock, target)
    carrier = oscillator_noise["carrier"]
    bias_sensitivity = np.interp(oscillator_noise["bias_phases"], oscillator_noise["phases"],
                                 oscillator_noise["sensitivity"], period=2 * np.pi)
    frequency, white, excess = noise_bench.core_noise(corner, band, cm, vlock, oscillator_noise["bias"], carrier)
    # both tank nodes' noise is in the differential current, so one sensitivity serves
    tank = noise.tank_timing(NOISE_FREQUENCIES, bias_sensitivity, white,
                             np.array([np.interp(NOISE_FREQUENCIES, frequency, row) for row in excess]), carrier)
    slow_frequency, slow_spectra = noise_bench.slow_node_noise(corner, band, cm, vlock)
    frequency_noise = {}
    for name, psd in slow_spectra.items():
        measured = oscillator_noise["slow"][name]
        hertz_per_volt = noise.sensitivity_curve(NOISE_FREQUENCIES, measured["frequency"], measured["hertz_per_volt"])
        frequency_noise[name] = hertz_per_volt ** 2 * np.interp(NOISE_FREQUENCIES, slow_frequency, psd)
    pump_frequency, pump_psd = noise_bench.pump_noise(corner, code, vlock)
    return dict(carrier=carrier, tank=tank, frequency_noise=frequency_noise, slow=oscillator_noise["slow"],
                swing=oscillator_noise["slow_swing"], pump=np.interp(NOISE_FREQUENCIES, pump_frequency, pump_psd))


def print_sensitivities(slow, swing):
    for name, measured in slow.items():
        for frequency, hertz_per_volt in zip(measured["frequency"], measured["hertz_per_volt"]):
            print(f"sensitivity_{name}_{frequency / 1e3:.0f}khz_mhz_per_v = {hertz_per_volt / 1e6:.2f}")
        print(f"swing_{name}_least_tone_mv = {np.min(swing[name]) * 1e3:.2f}")


def print_loops(points, found):
    for target, loop in found.items():
        point = points[target]
        label = f"{target / 1e9:.2f}ghz"
        print(f"band_{label} = {point['band']}")
        print(f"icp_code_{label} = {point['code']}")
        print(f"vlock_{label}_v = {point['vlock']:.4f}")
        print(f"kvco_{label}_mhz_per_v = {point['kvco'] / 1e6:.2f}")
        print(f"icp_{label}_ua = {point['icp'] * 1e6:.2f}")
        print(f"detector_gain_{label} = {point['detector_gain']:.4f}")
        print(f"c_vctrl_{label}_ff = {point['c_vctrl'] * 1e15:.1f}")
        print(f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
        print(f"phase_margin_deg = {loop.phase_margin_deg():.2f}")


def trimmed_points(corner, targets=TARGETS):
    """Common-mode code and each target's lock point, from this bench's own calibration at the corner."""
    found = calibration.calibrate(corner, targets)
    for name, level in found["levels"].items():
        print(f"preset_{name}_v = {level:.4f}")
    print(f"cm_code = {found['cm']}")
    print(f"calibration_readings = {len(found['readings'])}")
    print(f"tuning_ns = {found['calibration_ns']:.1f}")
    return found["cm"], found["points"]


def submit_loop_parts(pool, corner, cm, points):
    """The vctrl capacitance at each lock point and the pump at each code, as futures."""
    return (pool.submit(oscillator.vctrl_capacitances, corner, cm, lock_places(points)),
            pool.submit(pump_characterisations, corner, points))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    corner = ngspice.corner_from_environment("model", args.corner)
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    temp = ngspice.CORNERS[corner.name]["temp"]
    began = time.monotonic()

    # each part runs in its own folder, one ngspice run a worker; the feedback path needs nothing
    # of the trims, so it runs beside the tuning, and the parts at the lock point run beside each
    # other once it is found. The output path is read in the pushing run, clocked by the tank.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        feedback = pool.submit(paths.feedback_pushing, corner)

        # noise and ripple are read at the middle target alone; the loop-gain bench reads all three
        middle = TARGETS[1]
        cm, points = trimmed_points(corner, [middle])
        point = points[middle]
        capacitances, pumps = submit_loop_parts(pool, corner, cm, points)
        pushing = pool.submit(paths.output_path, corner, point["band"], cm, point["vlock"])
        coupling = pool.submit(vctrl_coupling, corner, point["code"], point["vlock"])
        spectra = pool.submit(noise_sources, corner, point["band"], cm, point["vlock"], point["code"], middle)

        found = loops(corner, points, capacitances.result(), pumps.result())
        print_loops(points, found)
        loop = found[middle]
        pushing, coupling = pushing.result(), coupling.result()
        figures = paths.output_figures(pushing)
        output, pushing = paths.output_pushing(pushing), pushing["pushing"]
        feedback = feedback.result()
        spectra = spectra.result()

    # supply ripple at the middle target
    print(f"vco_pushing_mhz_v = {abs(pushing) / 1e6:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"feedback_pushing_ps_per_v = {abs(feedback) * 1e12:.3f}")
    displacements = ripple.paths(loop, middle, pushing, output, feedback, coupling, -point["kvco"])
    total, alone = ripple.peak_to_peak(displacements)
    share = ripple.shares(displacements)
    for name in displacements:
        print(f"dj_{name}_pp_ps = {alone[name] * 1e12:.3f}")
        print(f"dj_{name}_share_pct = {share[name]:.1f}")
    print(f"dj_pp_ps = {total * 1e12:.3f}")

    # random jitter estimate at the middle target
    sources, jitter, total = noise.budget(loop, NOISE_FREQUENCIES, spectra["carrier"], spectra["frequency_noise"],
                                          spectra["tank"], spectra["pump"], temp)
    names = sorted(sources)
    np.savetxt(corner.folder / "phase_noise.txt",
               np.column_stack([NOISE_FREQUENCIES] + [sources[name] for name in names]),
               header=f"frequency_hz {' '.join(names)}; carrier_hz {spectra['carrier']:.6e}; output timing noise "
                      f"(s^2/Hz) by source, model estimate; lcvco: {ngspice.netlist_label(corner.cells)}")
    print_sensitivities(spectra["slow"], spectra["swing"])
    for name, value in jitter.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
        print(f"jitter_{name}_share_pct = {100 * (value / total) ** 2:.1f}")
    print(f"jitter_rms_ps = {total * 1e12:.4f}")
    ngspice.print_usage(began)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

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

from bench import calibration, measure, ngspice, oscillator, paths, pump, shared  # noqa: E402
from bench import noise as noise_bench  # noqa: E402
from bench.calibration import levels as code_sources, pump_code  # noqa: E402
from model import noise, ripple  # noqa: E402
from model.loop import Filter, Loop  # noqa: E402
from model.netlist import filter_from_netlist  # noqa: E402

FREF = 156.25e6
DIVIDE = 32
TARGETS = (4.90e9, 5.00e9, 5.10e9)
TRIM_BAND = 3
NOISE_FREQUENCIES = np.logspace(3, 9, 121)
RIPPLE_STOP = 200e-9
# parts run side by side: the feedback path beside the tuning, then five parts at the lock point
WORKERS = 4


def preset_levels(corner):
    """vctrl that the preset drives at each select, unloaded but for the filter (DC)."""
    vdd = corner.vdd
    lines = ["preset levels", corner.includes(), f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             "xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi preset", "xlf vcp vctrl 0 lf",
             "vlo sel_lo 0 0", "vmid sel_mid 0 0", "vhi sel_hi 0 0", ".control"]
    for name in ("lo", "mid", "hi"):
        lines += [f"alter v{name} dc={vdd}", "op", f"let level_{name} = v(vctrl)", f"echo \"level_{name} = $&level_{name}\"",
                  f"alter v{name} dc=0"]
    lines += [".endc", ".end"]
    found = measure.read_values(ngspice.run("\n".join(lines) + "\n", corner.folder / "preset", "preset"),
                                ["level_lo", "level_mid", "level_hi"])
    levels = {name: found[f"level_{name}"] for name in ("lo", "mid", "hi")}
    if not 0.2 < levels["lo"] < levels["mid"] < levels["hi"] < vdd - 0.2:
        raise ValueError(f"preset levels out of order at {corner.name}: {levels}")
    return levels


def vctrl_coupling(corner, code, vlock):
    """Ripple reaching vctrl from vdd (V/V phasor at 20 MHz), pump enabled and idle, varactors on vctrl."""
    vdd = corner.vdd
    amplitude = ripple.RIPPLE_VPP / 2
    lines = ["supply ripple onto vctrl", corner.includes(),
             f"vsupply vdd 0 sin({vdd} {amplitude} {ripple.RIPPLE_HZ})", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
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
             "xlc vdd vdd 0 tank_p tank_n vctrl 0 0 0 ib_vco vctl vrep vsense ib_div ip in qp qn lcvco",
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


class Curves(dict):
    """Band curves by band, each a dict of vctrl to frequency."""


def lock_point(curve, target):
    """vctrl for target on a band curve of (vctrl, frequency) points, and the slope there (Hz/V)."""
    points = sorted(curve)
    if len(points) < 3:
        raise ValueError("a band curve needs three points")
    volts = np.array([p[0] for p in points])
    hertz = np.array([p[1] for p in points])
    fit = np.polyfit(volts, hertz, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    # the pump holds vctrl between 0.3 and 0.9 V
    inside = roots[(roots >= 0.3) & (roots <= 0.9)]
    if inside.size != 1:
        raise ValueError(f"target {target:g} Hz is not on the band curve {points}")
    return float(inside[0]), float(np.polyval(np.polyder(fit), inside[0]))


def measure_band(corner, cm, band, volts, curves):
    """Add the settled frequencies of band at volts to curves[band], keyed by the asked vctrl.

    curves may carry a reader (curves.reader, a callable of band, cm and volts) that reads them in a
    running oscillator; otherwise each point is a run of its own.
    """
    known = curves.setdefault(band, {})
    missing = [value for value in volts if value not in known]
    if not missing:
        return
    reader = getattr(curves, "reader", None) or (lambda band, cm, volts: oscillator.tuning(corner, band, cm, volts))
    found = reader(band, cm, missing)
    if len(found) != len(missing):
        raise ValueError(f"tuning gave {len(found)} points for {len(missing)} asked")
    for value, (_, frequency) in zip(missing, found):
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {band} at {value:.3f} V gave frequency {frequency!r}")
        known[value] = float(frequency)


def choose_band(corner, cm, levels, target, curves):
    """Nearest band at sel_mid, as the band search leaves it; curves holds every band measured so far."""

    def mid(band):
        measure_band(corner, cm, band, [levels["mid"]], curves)
        return curves[band][levels["mid"]]

    band = TRIM_BAND
    while True:
        here = mid(band)
        # bank code 0 is the highest band
        neighbour = band - 1 if target > here else band + 1
        if not 0 <= neighbour <= 7:
            return band
        if abs(mid(neighbour) - target) < abs(here - target):
            band = neighbour
        else:
            return band


def lock_points(corner, cm, levels, targets, curves, held=None, bands=None):
    """Band, pump code, lock voltage and tuning slope at each target.

    The band and the pump code come from the logic's rules at this corner, or from held
    (target to dict of band and code) when they were trimmed elsewhere; bands (target to band)
    gives the bands alone, as a band search made elsewhere left them.
    """
    if held:
        bands = {target: held[target]["band"] for target in targets}
    elif bands is None:
        bands = {target: choose_band(corner, cm, levels, target, curves) for target in targets}

    # every band's lo, then every band's hi in the reverse order, since a running oscillator
    # settles faster after a band change than after a swing of vctrl
    order = list(dict.fromkeys(bands[target] for target in reversed(list(targets))))
    for band in order:
        measure_band(corner, cm, band, [levels["mid"], levels["lo"]], curves)
    for band in reversed(order):
        measure_band(corner, cm, band, [levels["hi"]], curves)

    points = {}
    for target in targets:
        band = bands[target]
        curve = [(volts, curves[band][volts]) for volts in (levels["lo"], levels["mid"], levels["hi"])]
        spread = curve[0][1] - curve[2][1]
        code = held[target]["code"] if held else pump_code(spread)
        vlock, slope = lock_point(curve, target)
        points[target] = dict(band=band, code=code, spread=spread, vlock=vlock, kvco=abs(slope))
    return points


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
    return {code: shared.once(corner, "pump", lambda code=code: pump.characterise(corner, code), [code])
            for code in sorted({item["code"] for item in points.values()})}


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
    """Common-mode code and lock points from the loop bench's calibration at this corner, each target
    in the band that the band search picks for it."""
    found = calibration.shared_calibration(corner)
    cm, levels = found["cm"], found["levels"]
    bands = dict(zip(found["targets"], found["bands"]))
    curves = Curves()
    for item in found["readings"]:
        if item["cm"] == cm:
            curves.setdefault(item["band"], {})[item["vtune"]] = item["frequency"]

    def unread(band, code, volts):
        raise ValueError(f"the calibration read band {band} at none of {volts}")

    curves.reader = unread
    missing = [target for target in targets if target not in bands]
    if missing:
        raise ValueError(f"the calibration picked no band for {missing}")
    points = lock_points(corner, cm, levels, targets, curves, bands={target: bands[target] for target in targets})
    print(f"cm_code = {cm}")
    for name, level in levels.items():
        print(f"preset_{name}_v = {level:.4f}")
    print(f"tuning_ns = {found['calibration_ns']:.1f}")
    return cm, points


def submit_loop_parts(pool, corner, cm, points):
    """The vctrl capacitance at each lock point and the pump at each code, as futures, each made by
    the first bench at this corner to ask."""
    places = lock_places(points)
    return (pool.submit(shared.once, corner, "vctrl_capacitances",
                        lambda: oscillator.vctrl_capacitances(corner, cm, places), [cm, places]),
            pool.submit(pump_characterisations, corner, points))


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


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

        # noise and ripple are read at the middle target alone; the loop-gain bench prints all three,
        # whose vctrl capacitances and pumps the two benches share
        middle = TARGETS[1]
        cm, points = trimmed_points(corner)
        point = points[middle]
        capacitances, pumps = submit_loop_parts(pool, corner, cm, points)
        pushing = pool.submit(paths.output_path, corner, point["band"], cm, point["vlock"])
        coupling = pool.submit(vctrl_coupling, corner, point["code"], point["vlock"])
        spectra = pool.submit(noise_sources, corner, point["band"], cm, point["vlock"], point["code"], middle)

        found = loops(corner, points, capacitances.result(), pumps.result())
        print_loops({middle: point}, {middle: found[middle]})
        loop = found[middle]
        pushing, coupling = pushing.result(), coupling.result()
        output, pushing = paths.output_pushing(pushing), pushing["pushing"]
        feedback = feedback.result()
        spectra = spectra.result()

    # supply ripple at the middle target
    print(f"vco_pushing_mhz_v = {abs(pushing) / 1e6:.2f}")
    print(f"output_pushing_ps_per_v = {abs(output) * 1e12:.3f}")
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
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

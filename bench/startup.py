"""The first start after power-down: the oscillator and divider inside the logic's start step, and the
common-mode references at the trim's first reading.

Each run starts from the settled power-down state and releases pd as the logic does at the start
request, with the codes and vctrl that the logic sets then. A seeded noise current across the tank takes
the place of a kick. At ss and ff the bench also runs the crossing of that process with the other
temperature (slow and cold, fast and hot) and prints the worse of the two.
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import measure, ngspice

FREF = 156.25e6
STEP = 20e-12
RTL = Path(__file__).resolve().parent.parent / "rtl" / "mobiq_ctrl.sv"


def rtl_constant(name, text=None):
    """An integer localparam of the logic, so that the bench starts as the logic does."""
    text = RTL.read_text() if text is None else text
    found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\S+?)\s*;", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise ValueError(f"the logic holds no single integer localparam {name}: {found}")
    return int(found[0])


# the logic's start step, edges counted over its last 64 cycles
START_CYCLES = rtl_constant("START_CYCLES")
COUNT_CYCLES = 64
# the trim then sets code 16 and reads the comparator two step waits (2 x 128 cycles, the default) later
TRIM_CODE = 16
FIRST_READ_CYCLES = START_CYCLES + 2 * 128

# codes at the start request, as the logic sets them, and the preset at sel_mid
BAND = rtl_constant("BAND_START")
CM_CODE = rtl_constant("CM_START")
PRESET_MID = 0.526

# the supply ramps with pd high, which is released once the power-down state has settled
RAMP = 10e-9
RELEASE = 60e-9
EDGE = 100e-12

# white noise across the tank, sampled every 50 ps
NOISE_RMS = 1e-6
NOISE_STEP = 50e-12
SEED = 1

# the other temperature of each process at the specification's supply for it
CROSSINGS = {"ss": ("slow_cold", -40), "ff": ("fast_hot", 105)}

# differential tank swing taken as running
RUNNING_SWING = 0.4

# the references' own run, with nothing else oscillating, long enough to read them settled
REFERENCE_STOP = 6e-6
REFERENCE_SETTLED = 1e-6
REFERENCE_SPREAD = 0.1e-3

VECTORS = ("fb_clk", "xosc.tank_p", "xosc.tank_n", "vtarget", "xosc.vset", "xosc.vctl")


def header_text(corner, temp=None):
    """The corner's header, at another temperature for a crossing."""
    text = Path(corner.header).read_text()
    if temp is None:
        return text
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"{corner.header} holds no single .temp line to change for the crossing")
    return pattern.sub(f".temp {temp}", text)


def levels(prefix, value, width, vdd, then=None, when=None):
    """Code bits as sources that rise with the supply to value and, if then is given, step to then at when."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        points = f"0 0 {RAMP} {level}"
        if then is not None:
            points += f" {when} {level} {when + EDGE} {vdd if (then >> bit) & 1 else 0}"
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({points})")
    return lines


def noise_source(stop, seed=SEED):
    """A seeded white noise current between the tank's sides, as a PWL source."""
    count = int(np.ceil(stop / NOISE_STEP)) + 1
    values = np.random.default_rng(seed).normal(0.0, NOISE_RMS, count)
    step_ps = round(NOISE_STEP * 1e12)
    points = " ".join(f"{index * step_ps}p {value:.4e}" for index, value in enumerate(values))
    return f"inoise xosc.tank_p xosc.tank_n pwl({points})"


def common(corner, header, name, clocked=True, trim=False):
    """The supply, pd, bias, reference clock and cm code; with trim the code steps to the trim's first
    trial as the start step ends."""
    vdd = corner.vdd
    codes = (levels("c", CM_CODE, 5, vdd, TRIM_CODE, RELEASE + START_CYCLES / FREF) if trim
             else levels("c", CM_CODE, 5, vdd))
    high = vdd if clocked else 0
    includes = corner.includes().replace(str(Path(corner.header).resolve()), str(header))
    return [f"start from power-down {name}", includes,
            f"vsupply vdd 0 pwl(0 0 {RAMP} {vdd})",
            f"vpd pd 0 pwl(0 0 {RAMP} {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)",
            "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 settle precharge ib_pc bias",
            "rcp ib_cp 0 10k", "rpre ib_pre 0 10k",
            f"vref refsrc 0 pulse(0 {high} {RELEASE + 0.5 / FREF} 20p 20p {0.5 / FREF - 20e-12} {1 / FREF})",
            "rref refsrc ref 100",
            *codes]


def start_deck(corner, header, name):
    """The oscillator, the feedback buffer with tspc16 on div_in, and the other buffers' fronts on the divider."""
    vdd = corner.vdd
    stop = RELEASE + START_CYCLES / FREF
    lines = common(corner, header, name)
    lines += ["xosc vdd vdd 0 vctrl b0 b1 b2 c0 c1 c2 c3 c4 ib_vco ib_amp ib_dac ib_div ip in qp qn vsense vtarget "
              "settle precharge ib_pc oscillator",
              # the output and dummy buffers load the divider by their fronts alone
              "xfront0 vdd 0 ib_buf0 ip in g30 g40 cml2cmos_front",
              "xfront1 vdd 0 ib_buf1 qp qn g31 g41 cml2cmos_front",
              "xfront2 vdd 0 ib_buf2 in ip g32 g42 cml2cmos_front",
              "xfront3 vdd 0 ib_buf3 qn qp g33 g43 cml2cmos_front",
              "xfront5 vdd 0 ib_buf5 qp qn g35 g45 cml2cmos_front",
              "xbuf4 vdd 0 ib_buf4 ip in div_in cml2cmos", "cw_div div_in 0 3f",
              "xfb vdd 0 div_in fb_clk tspc16", "cw_fb fb_clk 0 6f",
              "xcmp vdd 0 ref vsense vtarget cm_hi cm_cmp",
              *levels("b", BAND, 3, vdd),
              f"vtune vctrl 0 pwl(0 0 {RAMP} {PRESET_MID * vdd})",
              noise_source(stop),
              # reltol 3e-3 halves the run; it moves the tank's frequency about 2 %, which the count
              # and the start time do not see (65 against 66 edges and the same start at tt)
              ".options method=trap reltol=3e-3",
              ".control",
              "save " + " ".join(f"v({node})" for node in VECTORS),
              f"tran {STEP} {stop} 0 {STEP}",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in VECTORS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(corner, header, name):
    """The bias and the common-mode DAC with the amplifier's and comparator's inputs on their outputs, the
    code stepping from the start code to the trim's first trial as the start step ends.

    The comparator is not clocked: its kickback ripples vtarget by about 15 mV at tt and averages out
    only at a step of a few picoseconds, which a run this long can't afford.
    """
    lines = common(corner, header, name, clocked=False, trim=True)
    lines += ["xdac vdd 0 ib_dac c0 c1 c2 c3 c4 vset vtarget settle precharge ib_pc cm_dac",
              "xcmfb vdd 0 ib_amp vset vset vctl settle cmfb",
              "xcmp vdd 0 ref vtarget vtarget cm_hi cm_cmp",
              ".control",
              "save v(vtarget) v(vset)",
              f"tran 1n {REFERENCE_STOP} 0 1n",
              f"wrdata {name}.txt v(vtarget) v(vset)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fb_edges(t, fb, vdd, release=RELEASE):
    """Rising fb_clk edges inside the start step's counting window."""
    edges = measure.crossings(t, fb, 0.5 * vdd, 1)
    opens = release + (START_CYCLES - COUNT_CYCLES) / FREF
    closes = release + START_CYCLES / FREF
    if t[-1] < closes - 1e-12:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window closes at {closes * 1e9:.1f} ns")
    return int(np.count_nonzero((edges >= opens) & (edges < closes)))


def running_time(t, tank_p, tank_n, release=RELEASE):
    """Time after pd falls at which the differential tank swing first reaches RUNNING_SWING peak to peak,
    or None if it never does."""
    t, tank_p = measure._waveform(t, tank_p)
    tank_n = measure._vector(tank_n, "tank_n", length=t.size)
    differential = tank_p - tank_n
    above = np.nonzero(differential >= 0.5 * RUNNING_SWING)[0]
    below = np.nonzero(differential <= -0.5 * RUNNING_SWING)[0]
    if above.size == 0 or below.size == 0:
        return None
    return float(max(t[above[0]], t[below[0]]) - release)


def settle_error(t, v, when, settled=REFERENCE_SETTLED, spread=REFERENCE_SPREAD):
    """Difference of v at when from its mean over the run's last settled seconds.

    Raises unless the run reaches past when by that long and v stays within spread over it.
    """
    t, v = measure._waveform(t, v)
    when = measure._number(when, "when")
    if t[-1] - settled < when:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.0f} ns, too soon after its reading at {when * 1e9:.0f} ns")
    tail = v[t >= t[-1] - settled]
    if np.ptp(tail) > spread:
        raise ValueError(f"still moving {np.ptp(tail) * 1e3:.3f} mV over the run's last {settled * 1e9:.0f} ns")
    return float(np.interp(when, t, v)) - float(np.mean(tail))


def start_run(corner, header, name, folder):
    text = start_deck(corner, header, name)
    ngspice.run(text, folder, name)
    t, columns = measure.wrdata(Path(folder) / f"{name}.txt", len(VECTORS))
    waves = dict(zip(VECTORS, columns))
    return dict(edges=fb_edges(t, waves["fb_clk"], corner.vdd),
                running=running_time(t, waves["xosc.tank_p"], waves["xosc.tank_n"]))


def reference_run(corner, header, name, folder):
    ngspice.run(reference_deck(corner, header, name), folder, name)
    t, (vtarget, vset) = measure.wrdata(Path(folder) / f"{name}.txt", 2)
    when = RELEASE + FIRST_READ_CYCLES / FREF
    return dict(vtarget=settle_error(t, vtarget, when), vset=settle_error(t, vset, when))


def figures(starts, references):
    """The bench's figures from each case's start and reference results: the fewest edges, the latest
    start and the largest reference error. A group with a failed case gives no figure, and the start
    time is left out when a case's tank never ran."""
    found = {}
    if starts and None not in starts.values():
        found["fb_edges"] = min(result["edges"] for result in starts.values())
        times = [result["running"] for result in starts.values()]
        if None not in times:
            found["running_ns"] = 1e9 * max(times)
    if references and None not in references.values():
        found["reference_error_mv"] = 1e3 * max(max(abs(result["vtarget"]), abs(result["vset"]))
                                                for result in references.values())
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    started = time.monotonic()
    corner = ngspice.corner_from_environment("startup", args.corner)
    print(ngspice.lcvco_source(corner))

    cases = [(corner.name, None)]
    if corner.name in CROSSINGS:
        cases.append(CROSSINGS[corner.name])
    jobs = []
    for label, temp in cases:
        folder = corner.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_text(corner, temp))
        jobs.append((label, header, folder))

    with ThreadPoolExecutor(2 * len(jobs)) as pool:
        starts = {label: pool.submit(start_run, corner, header, "start", folder) for label, header, folder in jobs}
        references = {label: pool.submit(reference_run, corner, header, "reference", folder)
                      for label, header, folder in jobs}
        results = {}
        for kind, futures in (("start", starts), ("reference", references)):
            results[kind] = {}
            for label, future in futures.items():
                try:
                    results[kind][label] = future.result()
                except (ngspice.SimulationError, ValueError) as error:
                    print(f"{label} {kind}: {error}", file=sys.stderr)
                    results[kind][label] = None

    window = f"cycles {START_CYCLES - COUNT_CYCLES} to {START_CYCLES}"
    for label, result in results["start"].items():
        if result is not None:
            running = "never" if result["running"] is None else f"{result['running'] * 1e9:.0f} ns after pd falls"
            print(f"{label}: {result['edges']} fb_clk edges in {window}, tank at {RUNNING_SWING} V swing {running}")
    for label, result in results["reference"].items():
        if result is not None:
            print(f"{label}: at the first trim reading vtarget {result['vtarget'] * 1e3:+.3f} mV and vset "
                  f"{result['vset'] * 1e3:+.3f} mV from settled")
    found = figures(results["start"], results["reference"])
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if name != "fb_edges" else f"{name} = {value}")
    ngspice.print_usage(started)
    if None in results["start"].values() or None in results["reference"].values():
        sys.exit(1)


if __name__ == "__main__":
    main()

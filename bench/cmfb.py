"""Common-mode trim of the whole clockgen at band 3, and its response to supply ripple.

The code sweep reads the cm_dac at every code from operating points, and the
oscillating tank at five codes across the range; the tank follows vset through
a continuous loop, so a monotonic vset and a positive slope between those five
codes stand for a sweep of all 32 oscillating.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, ngspice, oscillator

SWEEP = (0, 8, 16, 24, 31)
SLOPE_MIN = 0.5


def dac_levels(corner):
    """vset and vtarget at every code, from operating points of the whole deck."""
    runs = [dict(band=oscillator.BAND, cm=code, vctrl=0.526 * corner.vdd) for code in range(32)]
    text = oscillator.deck(corner, [dict(run, stop=1e-12) for run in runs], "dac")
    lines = text.splitlines()
    control = lines.index(".control")
    body = [".control"]
    for index, run in enumerate(runs):
        bits = oscillator.bits(run["cm"], 5)
        body += [f"alter @vc{bit}[pulse] = [ {corner.vdd * level} {corner.vdd * level} 0 20e-12 20e-12 1 2 ]"
                 for bit, level in enumerate(bits)]
        body += ["op", f"echo vset_{index} = $&v(xclk.vset)", f"echo vtarget_{index} = $&v(vtarget)"]
    text = "\n".join(lines[:control] + body + [".endc", ".end"]) + "\n"
    found = ngspice.values(ngspice.run(text, corner.folder / "dac", "dac"))
    names = [f"{kind}_{code}" for code in range(32) for kind in ("vset", "vtarget")]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"operating points missing {missing[:3]}")
    return np.array([found[f"vset_{code}"] for code in range(32)]), np.array([found[f"vtarget_{code}"] for code in range(32)])


def sensed(corner, code):
    """Settled sensed common mode and vtarget at a code, oscillating."""
    stop = oscillator.COMMON_MODE
    run = dict(band=oscillator.BAND, cm=code, vctrl=0.526 * corner.vdd, stop=stop)
    wave = oscillator.simulate(corner, [run], f"sweep{code}")[0]
    start = stop - 5e-9
    return (measure.mean(wave["t"], wave["vsense"], start, stop),
            measure.mean(wave["t"], wave["vtarget"], start, stop))


def main():
    corner = ngspice.corner_from_environment("cmfb")
    vset, vtarget = dac_levels(corner)
    step = np.diff(vset)
    if np.any(step <= 0):
        raise SystemExit(f"vset falls between codes {np.nonzero(step <= 0)[0].tolist()}")
    print(f"vset_step_mv = {np.mean(step) * 1e3:.3f}")
    print(f"vset_step_min_mv = {np.min(step) * 1e3:.3f}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        levels = list(pool.map(lambda code: sensed(corner, code), SWEEP))
    sense = np.array([level[0] for level in levels])
    slopes = np.diff(sense) / np.diff(vset[list(SWEEP)])
    for code, (level, target) in zip(SWEEP, levels):
        print(f"vsense_{code}_mv = {level * 1e3:.2f}")
    print(f"cm_slope_min = {np.min(slopes):.3f}")

    code, steps = oscillator.trim_search(corner)
    for index, (trial, high) in enumerate(steps):
        print(f"trim_step{index}_code = {trial}")
        print(f"trim_step{index}_cm_hi = {high}")
    print(f"trim_code = {code}")
    level, target = sensed(corner, code)
    print(f"cm_error_mv = {abs(level - target) * 1e3:.2f}")

    ripple = oscillator.pushing_run(corner, oscillator.BAND, code, 0.526 * corner.vdd)
    print(f"cm_vdd_sensitivity = {abs(ripple['common_mode']):.4f}")
    print(f"vco_pushing_mhz_v = {abs(ripple['pushing']) / 1e6:.2f}")

    if np.min(slopes) < SLOPE_MIN:
        raise SystemExit(f"sensed common mode rises only {np.min(slopes):.3f} of vset between sweep codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

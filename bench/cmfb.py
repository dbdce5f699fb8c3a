"""Common-mode trim of the oscillator at band 3, and its response to supply ripple.

The oscillator runs with the buffers' fronts on its divider, all that the divider sees of them.

The code sweep reads vset at every code from operating points of the bias and
cm_dac, and the oscillating tank at five codes across the range. The tank follows
vset through a continuous loop, so a monotonic vset and a slope of at least 0.5
between those five codes stand for a sweep of all 32 codes oscillating.
"""

import sys

import numpy as np

from bench import ngspice, oscillator

SWEEP = (0, 8, 16, 24, 31)
SLOPE_MIN = 0.5


def dac_levels(corner):
    """vset and vtarget at every code, from operating points of the bias and cm_dac."""
    vdd = corner.vdd
    lines = ["cm_dac codes", corner.includes(), f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             "xbias vdd 0 pd ib_cp ib_pre ib_amp ib_dac ib_vco ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 bias",
             "rcp ib_cp 0 10k", "rpre ib_pre 0 10k",
             "xdac vdd 0 ib_dac c0 c1 c2 c3 c4 vset vtarget cm_dac"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(5)]
    lines.append(".control")
    for code in range(32):
        lines += [f"alter vc{bit} dc={vdd * level}" for bit, level in enumerate(oscillator.bits(code, 5))]
        lines += ["op", f"echo vset_{code} = $&v(vset)", f"echo vtarget_{code} = $&v(vtarget)"]
    lines += [".endc", ".end"]
    found = ngspice.values(ngspice.run("\n".join(lines) + "\n", corner.folder / "dac", "dac"))
    missing = [f"{kind}_{code}" for code in range(32) for kind in ("vset", "vtarget") if f"{kind}_{code}" not in found]
    if missing:
        raise ValueError(f"operating points missing {missing[:3]}")
    return np.array([found[f"vset_{code}"] for code in range(32)]), np.array([found[f"vtarget_{code}"] for code in range(32)])


def main():
    corner = ngspice.corner_from_environment("cmfb")
    print(f"netlist: {ngspice.lcvco_source(corner)}")
    vset, vtarget = dac_levels(corner)
    step = np.diff(vset)
    if np.any(step <= 0):
        raise SystemExit(f"vset falls between codes {np.nonzero(step <= 0)[0].tolist()}")
    print(f"vset_step_mv = {np.mean(step) * 1e3:.3f}")
    print(f"vset_step_min_mv = {np.min(step) * 1e3:.3f}")

    with oscillator.Runs() as runs:
        return trim(corner, vset, runs)


def trim(corner, vset, runs):
    sense = np.array([oscillator.common_mode(corner, code, runs)["vsense"] for code in SWEEP])
    slopes = np.diff(sense) / np.diff(vset[list(SWEEP)])
    for code, level in zip(SWEEP, sense):
        print(f"vsense_{code}_mv = {level * 1e3:.2f}")
    print(f"cm_slope_min = {np.min(slopes):.3f}")

    code, steps = oscillator.trim_search(corner, runs)
    for index, (trial, high) in enumerate(steps):
        print(f"trim_step{index}_code = {trial}")
        print(f"trim_step{index}_cm_hi = {high}")
    print(f"trim_code = {code}")
    final = oscillator.common_mode(corner, code, runs)
    print(f"cm_error_mv = {abs(final['vsense'] - final['vtarget']) * 1e3:.2f}")

    ripple = oscillator.pushing_run(corner, oscillator.BAND, code, 0.526 * corner.vdd, runs)
    print(f"cm_vdd_sensitivity = {abs(ripple['common_mode']):.4f}")
    print(f"vco_pushing_mhz_v = {abs(ripple['pushing']) / 1e6:.2f}")

    if np.min(slopes) < SLOPE_MIN:
        raise SystemExit(f"sensed common mode rises only {np.min(slopes):.3f} of vset between sweep codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

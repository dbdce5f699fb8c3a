"""Deterministic jitter at the output phases from a sine on the supply, summed as phasors."""

import numpy as np

RIPPLE_HZ = 20e6
RIPPLE_VPP = 20e-3


def _complex(value, name):
    number = complex(value)
    if not (np.isfinite(number.real) and np.isfinite(number.imag)):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def paths(loop, carrier, vco_pushing, output_pushing, feedback_pushing, vctrl_coupling=0.0, kvco_signed=None,
          frequency=RIPPLE_HZ, vpp=RIPPLE_VPP):
    """Output edge displacement (s, phasor against the ripple's sine) by path.

    Every phasor P stands for the response Im{P A exp(j w t)} to a ripple A sin(w t),
    so a real P is in phase with the ripple. vco_pushing: Hz/V of tank frequency. output_pushing and feedback_pushing: s/V of
    delay. vctrl_coupling: V/V of ripple reaching vctrl, turned into frequency by the
    signed tuning slope kvco_signed (Hz/V).
    """
    amplitude = vpp / 2
    h = complex(loop.closed_loop(frequency))
    omega = 2 * np.pi * frequency
    if kvco_signed is None:
        kvco_signed = -loop.kvco

    # a frequency deviation advances the edges by its integral over the carrier
    def vco_like(hz_per_volt):
        return -hz_per_volt * amplitude / (1j * omega * carrier) * (1 - h)

    return {
        "vco": vco_like(_complex(vco_pushing, "vco_pushing")),
        "output": _complex(output_pushing, "output_pushing") * amplitude,
        # a later feedback edge makes the loop pull the output earlier
        "feedback": -h * _complex(feedback_pushing, "feedback_pushing") * amplitude,
        "vctrl": vco_like(_complex(vctrl_coupling, "vctrl_coupling") * float(kvco_signed)),
    }


def peak_to_peak(displacements):
    """Peak-to-peak of the summed sines, and each path's own peak-to-peak."""
    if not displacements:
        raise ValueError("no paths to sum")
    total = sum(displacements.values())
    return 2 * abs(total), {name: 2 * abs(value) for name, value in displacements.items()}


def shares(displacements):
    """Each path's share (%) of the sum of the paths' magnitudes."""
    magnitudes = {name: abs(value) for name, value in displacements.items()}
    whole = sum(magnitudes.values())
    if whole == 0:
        raise ValueError("every path is zero")
    return {name: 100 * value / whole for name, value in magnitudes.items()}

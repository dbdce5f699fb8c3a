"""Phase noise of the loop by source, and its integral to rms jitter.

Every spectrum here is one-sided. Noise is carried as timing noise (s^2/Hz),
which is the same at the 5 GHz tank, the 2.5 GHz phases and the feedback edge.
The result is an estimate built from simulated sensitivities and device noise,
never a measurement of jitter.
"""

import numpy as np

BOLTZMANN = 1.380649e-23
LOW, HIGH = 10e3, 40e6

# reference source, assumed: -135 dBc/Hz at 10 kHz falling 10 dB a decade onto a -150 dBc/Hz floor
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_10K_DBC = -135.0

# feedback divider, assumed: the retiming flip-flop's floor referred to the reference frequency
DIVIDER_FLOOR_DBC = -155.0


def _spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape != frequency.shape:
        raise ValueError("frequency and psd must be vectors of the same length, at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError("spectrum holds non-finite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(psd <= 0):
        raise ValueError("spectrum must be positive")
    return frequency, psd


def integrate(frequency, psd, low=LOW, high=HIGH):
    """Integral of a one-sided spectrum from low to high, as power laws between points."""
    frequency, psd = _spectrum(frequency, psd)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12):
        raise ValueError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))

    f0, f1, s0, s1 = grid[:-1], grid[1:], values[:-1], values[1:]
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    ratio = f1 / f0
    with np.errstate(divide="ignore", invalid="ignore"):
        power = np.where(np.abs(slope + 1) < 1e-9, s0 * f0 * np.log(ratio),
                         s0 * f0 / (slope + 1) * (ratio ** (slope + 1) - 1))
    return float(np.sum(power))


def rms_jitter(frequency, timing_psd, low=LOW, high=HIGH):
    """rms timing jitter in s from a timing-noise spectrum in s^2/Hz."""
    return float(np.sqrt(integrate(frequency, timing_psd, low, high)))


def timing_from_dbc(dbc, carrier):
    """s^2/Hz of timing noise from single-sideband phase noise L(f) in dBc/Hz at a carrier."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * np.pi * carrier) ** 2


def dbc_from_timing(timing_psd, carrier):
    return 10 * np.log10(np.asarray(timing_psd, dtype=float) * (2 * np.pi * carrier) ** 2 / 2)


def reference_dbc(frequency):
    frequency = np.asarray(frequency, dtype=float)
    flicker = 10 ** (REFERENCE_10K_DBC / 10) * 1e4 / frequency
    return 10 * np.log10(10 ** (REFERENCE_FLOOR_DBC / 10) + flicker)


def frequency_noise_to_timing(frequency, frequency_psd, carrier):
    """Timing noise of an oscillator whose frequency carries noise of frequency_psd (Hz^2/Hz).

    The timing error is the integral of the fractional frequency error, so S_x = S_f / (2 pi f f0)^2.
    """
    frequency, frequency_psd = _spectrum(frequency, frequency_psd)
    if not (np.isfinite(carrier) and carrier > 0):
        raise ValueError(f"carrier must be a positive frequency, not {carrier!r}")
    return frequency_psd / (2 * np.pi * frequency * carrier) ** 2


def sensitivity_curve(frequency, measured, hertz_per_volt):
    """A slow node's sensitivity (Hz/V) at each frequency from its readings at driven tones.

    Between tones the curve is linear in log frequency, and beyond the lowest and the highest
    tone it stays at that tone's value.
    """
    measured = np.asarray(measured, dtype=float)
    hertz_per_volt = np.asarray(hertz_per_volt, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if measured.ndim != 1 or measured.size < 1 or hertz_per_volt.shape != measured.shape:
        raise ValueError("tone frequencies and sensitivities must be vectors of the same length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(hertz_per_volt))):
        raise ValueError("sensitivities hold non-finite values")
    if measured[0] <= 0 or np.any(np.diff(measured) <= 0):
        raise ValueError("tone frequencies must be positive and increasing")
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise ValueError("frequencies must be finite and positive")
    return np.interp(np.log(frequency), np.log(measured), hertz_per_volt)


def tank_timing(frequency, sensitivity, white, excess, carrier):
    """Timing noise of the tank from its impulse sensitivity and the noise current at each phase.

    sensitivity: rad of phase per C of differential charge at each sampled phase.
    white: differential noise current at each phase, A^2/Hz, well above the flicker corner.
    excess: the noise current at each phase and offset frequency above the white part,
    shape (phases, frequencies), A^2/Hz.

    The white part acts through the mean of sensitivity^2 x noise over the cycle. The
    low-frequency excess acts only through the cycle's mean sensitivity, so a
    symmetric waveform rejects flicker.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    excess = np.clip(np.asarray(excess, dtype=float), 0, None)
    frequency = np.asarray(frequency, dtype=float)
    if sensitivity.ndim != 1 or white.shape != sensitivity.shape or excess.shape != (sensitivity.size, frequency.size):
        raise ValueError("sensitivity, white and excess do not agree in shape")
    white_part = np.mean(sensitivity ** 2 * white)
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(excess), axis=0) ** 2
    phase_psd = (white_part + flicker_part) / (2 * np.pi * frequency) ** 2
    return phase_psd / (2 * np.pi * carrier) ** 2


def filter_noise_at_vctrl(filter, frequency, temp_c):
    """Voltage noise at vctrl from R1 and R3 (V^2/Hz), with the pump's output open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    r1, c1, c2, r3, c3 = filter.r1, filter.c1, filter.c2, filter.r3, filter.c3_total

    def parallel(*impedances):
        return 1 / sum(1 / z for z in impedances)

    # r1's source drives its own branch against c2 and the r3-c3 branch
    rest = parallel(1 / (s * c2), r3 + 1 / (s * c3))
    from_r1 = rest / (r1 + 1 / (s * c1) + rest) / (1 + s * r3 * c3)
    # r3's source drives c3 against c2 and the r1-c1 branch
    rest = parallel(1 / (s * c2), r1 + 1 / (s * c1))
    from_r3 = (1 / (s * c3)) / (r3 + 1 / (s * c3) + rest)
    return kt4 * r1 * np.abs(from_r1) ** 2 + kt4 * r3 * np.abs(from_r3) ** 2


def pump_input_timing(current_psd, loop):
    """Pump current noise referred to the detector's input as timing noise (s^2/Hz)."""
    return np.asarray(current_psd, dtype=float) / (loop.detector_gain * loop.icp * loop.fref) ** 2


def budget(loop, frequency, carrier, vco_frequency_psd=None, tank=None, pump_current_psd=None, temp_c=27.0):
    """Output timing noise by source (s^2/Hz) and each source's rms jitter estimate (s).

    The reference, divider and pump enter through H; the tank, the slow bias
    nodes (given as their frequency noise) and the filter's resistors through 1 - H.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = np.abs(loop.closed_loop(frequency)) ** 2
    error = np.abs(1 - loop.closed_loop(frequency)) ** 2
    sources = {
        "reference": h * timing_from_dbc(reference_dbc(frequency), loop.fref),
        "divider": h * timing_from_dbc(np.full(frequency.shape, DIVIDER_FLOOR_DBC), loop.fref),
        "filter": error * frequency_noise_to_timing(
            frequency, loop.kvco ** 2 * filter_noise_at_vctrl(loop.filter, frequency, temp_c), carrier),
    }
    if pump_current_psd is not None:
        sources["pump"] = h * pump_input_timing(pump_current_psd, loop)
    if tank is not None:
        sources["tank"] = error * np.asarray(tank, dtype=float)
    if vco_frequency_psd is not None:
        for name, psd in vco_frequency_psd.items():
            sources[name] = error * frequency_noise_to_timing(frequency, psd, carrier)
    jitter = {name: rms_jitter(frequency, psd) for name, psd in sources.items()}
    total = rms_jitter(frequency, sum(sources.values()))
    return sources, jitter, total

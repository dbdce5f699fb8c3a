"""Phase-domain model of the charge-pump loop."""

import numpy as np
from scipy.optimize import brentq


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def expm(matrix):
    """Matrix exponential by scaling, Taylor series and squaring.

    scipy.linalg.expm goes through threaded LAPACK, which on a busy machine takes
    milliseconds for a 5 x 5 matrix; the step response needs thousands of them.
    """
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = term = np.eye(matrix.shape[0])
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Filter:
    """Third-order passive filter: R1 and C1 in series, C2 across, R3 into C3 at vctrl.

    The poles are the roots of the whole network, so R3 and C3 load C2. The
    capacitance that the varactors put on vctrl adds to C3.
    """

    def __init__(self, r1, c1, c2, r3, c3, c_vctrl=0.0):
        self.r1 = _positive(r1, "r1")
        self.c1 = _positive(c1, "c1")
        self.c2 = _positive(c2, "c2")
        self.r3 = _positive(r3, "r3")
        self.c3 = _positive(c3, "c3")
        c_vctrl = float(c_vctrl)
        if not np.isfinite(c_vctrl) or c_vctrl < 0:
            raise ValueError(f"c_vctrl must be zero or positive, got {c_vctrl!r}")
        self.c_vctrl = c_vctrl

    @property
    def c3_total(self):
        return self.c3 + self.c_vctrl

    def denominator(self):
        """vctrl per pump current is (1 + s R1 C1) / (s (a0 + a1 s + a2 s^2)); the a's, highest first."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3_total
        tau1, tau3 = r1 * c1, r3 * c3
        return np.array([c2 * tau1 * tau3, c2 * (tau1 + tau3) + c1 * tau3 + c3 * tau1, c1 + c2 + c3])

    def zero_hz(self):
        return 1 / (2 * np.pi * self.r1 * self.c1)

    def poles_hz(self):
        """The two poles off the origin, lower first."""
        roots = np.roots(self.denominator())
        return np.sort(np.abs(roots)) / (2 * np.pi)

    def transimpedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.r1 * self.c1) / (s * np.polyval(self.denominator(), s))

    def state_space(self):
        """dx/dt = A x + B i for x = (v at C1, vcp, vctrl)."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3_total
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                      [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                      [0.0, 1 / (r3 * c3), -1 / (r3 * c3)]])
        b = np.array([0.0, 1 / c2, 0.0])
        return a, b


class Loop:
    """Charge pump, filter, VCO of magnitude kvco (Hz/V) and divider.

    The frequency responses carry the PFD's sampling as a delay of half a
    reference period. The step response does not use them: it is an event model
    of one pump pulse per reference cycle (see phase_error).
    """

    def __init__(self, icp, detector_gain, kvco, filter, divide=32, fref=156.25e6):
        self.icp = _positive(icp, "icp")
        self.detector_gain = _positive(detector_gain, "detector_gain")
        self.kvco = _positive(kvco, "kvco")
        if not isinstance(filter, Filter):
            raise ValueError("filter must be a Filter")
        self.filter = filter
        self.divide = _positive(divide, "divide")
        self.fref = _positive(fref, "fref")
        self.delay = 0.5 / self.fref

    def open_loop(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        gain = self.detector_gain * self.icp * self.kvco / self.divide
        return gain * self.filter.transimpedance(frequency) / s * np.exp(-s * self.delay)

    def closed_loop(self, frequency):
        """Output phase over reference phase, divided by N, so 1 in band."""
        g = self.open_loop(frequency)
        return g / (1 + g)

    def crossover_hz(self):
        grid = np.logspace(3, 9, 1201)
        magnitude = np.abs(self.open_loop(grid))
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("open-loop gain does not cross 1 between 1 kHz and 1 GHz")
        index = below[0]
        return brentq(lambda f: np.log(abs(self.open_loop(f))), grid[index - 1], grid[index], xtol=1e-3)

    def open_loop_phase_deg(self, frequency):
        # summed factor by factor, so the angle never wraps
        f = np.asarray(frequency, dtype=float)
        zero = np.degrees(np.arctan(f / self.filter.zero_hz()))
        poles = sum(np.degrees(np.arctan(f / pole)) for pole in self.filter.poles_hz())
        return -180 + zero - poles - 360 * f * self.delay

    def phase_margin_deg(self):
        return float(180 + self.open_loop_phase_deg(self.crossover_hz()))

    def bandwidth_hz(self):
        """Highest frequency at which |H| falls through 1/sqrt(2)."""
        grid = np.logspace(3, 9, 2401)
        magnitude = np.abs(self.closed_loop(grid))
        above = np.nonzero(magnitude >= 2 ** -0.5)[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("closed-loop gain does not fall through -3 dB between 1 kHz and 1 GHz")
        index = above[-1]
        return brentq(lambda f: abs(self.closed_loop(f)) - 2 ** -0.5, grid[index], grid[index + 1], xtol=1e-3)

    def _state_matrices(self):
        # x = (v at C1, vcp, vctrl, feedback edge delay in s); the pump current is the input
        a3, b3 = self.filter.state_space()
        a = np.zeros((4, 4))
        a[:3, :3] = a3
        a[3, 2] = -self.kvco / (self.divide * self.fref)
        b = np.append(b3, 0.0)
        return a, b

    def phase_error(self, times, step):
        """Feedback minus reference edge time at the reference edges `times` after enabling.

        Event model, one pump pulse per reference cycle: the pump drives
        detector_gain x icp into the filter from the earlier edge to the later
        one, and the filter and the VCO's phase are integrated exactly between
        and during pulses. The pulse's width and position and the PFD's sampling
        are therefore exact, and no small-step or continuous-time approximation
        enters. Reference edges before the first of `times` that fall after
        enabling are simulated too.
        """
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
            raise ValueError("times must be a non-empty vector of finite edge times")
        if np.any(np.diff(times) <= 0) or times[0] < 0:
            raise ValueError("times must be increasing and after enabling")
        step = float(step)
        period = 1 / self.fref
        if not np.isfinite(step) or abs(step) >= period / 2:
            raise ValueError(f"step must be within half a reference period, got {step!r}")

        first = times[0] - np.floor(times[0] / period) * period
        cycles = np.rint((times - first) / period).astype(int)
        if np.any(np.abs(first + cycles * period - times) > 0.05 * period):
            raise ValueError("times are not reference edges a period apart")

        a, b = self._state_matrices()
        current = self.detector_gain * self.icp
        cache = {}

        def advance(x, duration, pump):
            if duration <= 0:
                return x
            key = (round(duration * 1e18), pump)
            if key not in cache:
                block = np.zeros((5, 5))
                block[:4, :4] = a
                block[:4, 4] = b * pump
                cache[key] = expm(block * duration)
            m = cache[key]
            return m[:4, :4] @ x + m[:4, 4]

        x = np.zeros(4)
        now = 0.0
        errors = np.empty(cycles[-1] + 1)
        for k in range(cycles[-1] + 1):
            edge = first + k * period
            at_edge = advance(x, edge - now, 0.0)
            error = step + at_edge[3]
            if error >= 0:
                # reference first: up from the reference edge to the feedback edge
                for _ in range(8):
                    error = step + advance(at_edge, error, current)[3]
                x = advance(at_edge, error, current)
                now = edge + error
            else:
                # feedback first: down from the feedback edge to the reference edge
                for _ in range(8):
                    error = step + advance(x, edge + error - now, 0.0)[3]
                x = advance(advance(x, edge + error - now, 0.0), -error, -current)
                now = edge
            errors[k] = error
        return errors[cycles]

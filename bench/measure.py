"""Measurements on simulated waveforms and ngspice output.

A measurement that cannot be made raises ValueError. No function returns 0 or a
default in its place.
"""

import math
import re
from pathlib import Path

import numpy as np


def _vector(values, name, length=None, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points against {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _waveform(t, v):
    t = _vector(t, "t", minimum=2)
    v = _vector(v, "v", length=t.size)
    _increasing(t, "t")
    return t, v


def crossings(t, v, level, direction=1):
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if direction not in (1, -1):
        raise ValueError(f"direction must be 1 or -1, got {direction!r}")

    # a sample exactly on the level counts once, on the step that reaches it
    before, after = v[:-1] - level, v[1:] - level
    if direction == 1:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]

    fraction = -before[index] / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rise_time(t, v, low, high):
    """Median time from low to high over the rising edges that pass both levels."""
    t, v = _waveform(t, v)
    low, high = _number(low, "low"), _number(high, "high")
    if not low < high:
        raise ValueError(f"low level {low:g} is not below the high level {high:g}")
    starts, ends = crossings(t, v, low, 1), crossings(t, v, high, 1)
    times = []
    for start in starts:
        later = ends[ends > start]
        # an edge that falls back under low before reaching high is not a whole edge
        if later.size and not np.any((starts > start) & (starts < later[0])):
            times.append(later[0] - start)
    if not times:
        raise ValueError(f"no rising edge passes from {low:g} to {high:g}")
    return float(np.median(times))


def frequency(t, v, level, skip=0):
    skip = _count(skip, "skip", 0)
    edges = crossings(t, v, level, 1)[skip:]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}, need at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    ref = _vector(ref_edges, "ref_edges", minimum=2)
    fb = _vector(fb_edges, "fb_edges")
    _increasing(ref, "ref_edges")
    _increasing(fb, "fb_edges")
    half = 0.5 * np.median(np.diff(ref))

    # nearest feedback edge to each reference edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late, early = fb[after] - ref, fb[before] - ref
    error = np.where(np.abs(late) <= np.abs(early), late, early)

    keep = np.abs(error) < half
    if not np.any(keep):
        raise ValueError("no feedback edge within half a reference period of any reference edge")
    return np.column_stack([ref[keep], error[keep]])


def largest_error(errors, last=16):
    """Largest |error| over the last rows of phase_errors (or of a plain error vector)."""
    last = _count(last, "last", 1)
    try:
        array = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("errors is not numeric") from error
    if array.ndim == 2 and array.shape[1] == 2:
        array = array[:, 1]
    elif array.ndim != 1:
        raise ValueError(f"errors must be (t_ref, error) rows or a vector, got shape {array.shape}")
    if array.size < last:
        raise ValueError(f"{array.size} errors, need the last {last}")
    tail = array[-last:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("errors hold non-finite values")
    return float(np.max(np.abs(tail)))


def overlap_pct(bands):
    if not isinstance(bands, dict) or len(bands) < 2:
        raise ValueError("bands must be a dict of at least two bands")
    edges = []
    for code, ends in bands.items():
        try:
            one, other = ends
        except (TypeError, ValueError) as error:
            raise ValueError(f"band {code!r} must be a pair of frequencies") from error
        low, high = sorted((_number(one, f"band {code!r}"), _number(other, f"band {code!r}")))
        if low <= 0 or high == low:
            raise ValueError(f"band {code!r} is not a positive range: {ends!r}")
        edges.append((low, high))

    edges.sort(key=lambda band: band[0] + band[1])
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(edges, edges[1:]):
        wider = max(high_a - low_a, high_b - low_b)
        overlaps.append((min(high_a, high_b) - max(low_a, low_b)) / wider * 100)
    return min(overlaps)


def mean(t, v, start, stop):
    t, v = _waveform(t, v)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} is not inside {t[0]:g} to {t[-1]:g}")

    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    samples = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (stop - start))


def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path} holds no data")
    width = len(rows[0][1])
    for number, tokens in rows:
        if len(tokens) != width:
            raise ValueError(f"{path}:{number} has {len(tokens)} columns against {width}")
    # numpy converts the whole table at once; a bad token is then looked for line by line
    try:
        table = np.array([token for _, tokens in rows for token in tokens], dtype=float).reshape(len(rows), width)
    except ValueError:
        table = None
    if table is None or not np.all(np.isfinite(table)):
        for number, tokens in rows:
            for token in tokens:
                _number(token, f"{path}:{number}")
        raise ValueError(f"{path} holds a value that is not a finite number")
    return table


def wrdata(path, vectors=None):
    """Time and vectors of an ngspice wrdata file, which repeats the time before every vector.

    ngspice writes a breakpoint's time twice; the later point of such a pair is kept. vectors, when
    given, is how many vectors the file must hold.
    """
    table = read_table(path)
    if table.shape[1] % 2 or table.shape[0] < 2:
        raise ValueError(f"{path} does not hold time and value pairs over two points or more")
    if vectors is not None and table.shape[1] != 2 * vectors:
        raise ValueError(f"{path} holds {table.shape[1] // 2} vectors, not {vectors}")
    keep = np.append(np.diff(table[:, 0]) != 0, True)
    table = table[keep]
    return table[:, 0], table[:, 1::2].T


def read_values(text, names):
    if not isinstance(text, str) or not text.strip():
        raise ValueError("no text to read values from")
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no names asked for")

    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.M | re.I)
        matches = pattern.findall(text)
        if not matches:
            raise ValueError(f"{name} not found")
        found[name] = _number(matches[-1], name)
    return found

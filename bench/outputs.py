"""The four output phases, their edges against the tank's, their levels, and the serializer's gates that load them."""

import numpy as np

from bench import measure

PHASES = ("ck0", "ck90", "ck180", "ck270")


def receiver(node, supply="vrx"):
    """The serializer's input: a gate on its own supply, with the rest of the 50 fF as wire."""
    return [f"xrxn{node} rx{node} {node} 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xrxp{node} rx{node} {node} {supply} {supply} sg13_lv_pmos w=2u l=0.13u",
            f"crx{node} rx{node} 0 5f",
            f"cw{node} {node} 0 45f"]


def tank_delays(tank_edges, edges, ratio=2):
    """Delay in s of each output edge from the tank edge that clocks it, with the output edges' times.

    Every edge is paired with the tank edge nearest to it less the train's mean lag, so that a delay
    near a whole tank period never wraps. The delay is known modulo the tank period. Successive
    output edges must take tank edges exactly ratio apart.
    """
    tank_edges = np.asarray(measure._vector(tank_edges, "tank edges", minimum=3))
    edges = np.asarray(measure._vector(edges, "edges", minimum=2))
    measure._increasing(tank_edges, "tank edges")
    measure._increasing(edges, "edges")
    period = float(np.median(np.diff(tank_edges)))
    edges = edges[(edges > tank_edges[0] + period) & (edges < tank_edges[-1])]
    if edges.size < 2:
        raise ValueError(f"{edges.size} output edges inside the tank's edges, need at least 2")

    latest = tank_edges[np.searchsorted(tank_edges, edges) - 1]
    turn = np.mean(np.exp(2j * np.pi * (edges - latest) / period))
    if abs(turn) < 0.5:
        raise ValueError("the output edges hold no steady lag behind the tank")
    lag = (np.angle(turn) % (2 * np.pi)) / (2 * np.pi) * period

    index = np.clip(np.searchsorted(tank_edges, edges - lag), 1, tank_edges.size - 1)
    nearer = np.abs(tank_edges[index - 1] - (edges - lag)) < np.abs(tank_edges[index] - (edges - lag))
    index = index - nearer
    if np.any(np.diff(index) != ratio):
        raise ValueError(f"output edges are missing or doubled against {ratio} tank periods")
    return edges, edges - tank_edges[index]


def cycle_levels(t, v, rail, start=0.0, least=4):
    """Low and high level of every whole cycle of a phase after start, in V and against its rail.

    The crossings of half the rail's mean split the trace. A cycle's low is the trace's minimum between
    a falling crossing and the next rising one, and its high is the maximum between a rising crossing
    and the next falling one. rail is the phase's supply, one value or one a sample. low_share is each
    low over the rail at that instant, high_share each high's distance below the rail over the rail.
    """
    t, v = measure._waveform(t, v)
    rail = measure._vector(np.broadcast_to(np.asarray(rail, dtype=float), t.shape), "rail", length=t.size)
    if np.any(rail <= 0):
        raise ValueError("the rail must be positive")
    start = measure._number(start, "start")
    middle = 0.5 * float(np.mean(rail))
    rises = measure.crossings(t, v, middle, 1)
    falls = measure.crossings(t, v, middle, -1)
    rises, falls = rises[rises >= start], falls[falls >= start]

    def extremes(begins, ends, pick):
        levels, rails = [], []
        for begin in begins:
            following = ends[ends > begin]
            if not following.size:
                break
            first = np.searchsorted(t, begin, side="right")
            last = np.searchsorted(t, following[0], side="left")
            if last <= first:
                raise ValueError(f"no sample between the crossings at {begin:g} and {following[0]:g} s")
            index = first + pick(v[first:last])
            levels.append(v[index])
            rails.append(rail[index])
        return np.array(levels), np.array(rails)

    lows, low_rails = extremes(falls, rises, np.argmin)
    highs, high_rails = extremes(rises, falls, np.argmax)
    if lows.size < least or highs.size < least:
        raise ValueError(f"{lows.size} lows and {highs.size} highs after {start:g} s, need {least} of each")
    return dict(low=lows, high=highs, low_share=lows / low_rails, high_share=(high_rails - highs) / high_rails)


def phase_levels(t, waves, rail, start=0.0):
    """The four phases' worst levels over their cycles after start, and each phase's own.

    The worst low is the one farthest from vss, above or below, and the worst high the one farthest
    from the rail. low_pct is that low as a signed share of the rail (negative below vss), high_pct
    that high's signed distance below the rail as a share of it (negative above the rail), and low_v
    and high_v are the same levels in volts.
    """
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise ValueError(f"no trace of {', '.join(missing)}")
    by_phase = {}
    for name in PHASES:
        cycles = cycle_levels(t, waves[name], rail, start)
        low = int(np.argmax(np.abs(cycles["low_share"])))
        high = int(np.argmax(np.abs(cycles["high_share"])))
        by_phase[name] = dict(low_v=float(cycles["low"][low]), high_v=float(cycles["high"][high]),
                              low_pct=100 * float(cycles["low_share"][low]),
                              high_pct=100 * float(cycles["high_share"][high]))
    lowest = max(by_phase.values(), key=lambda phase: abs(phase["low_pct"]))
    highest = max(by_phase.values(), key=lambda phase: abs(phase["high_pct"]))
    worst = dict(low_v=lowest["low_v"], low_pct=lowest["low_pct"],
                 high_v=highest["high_v"], high_pct=highest["high_pct"])
    return dict(worst, phases=by_phase)

"""The four output phases, their edges against the tank's, and the serializer's gates that load them."""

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

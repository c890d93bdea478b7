"""Divider cycle counts"""

import numpy as np

# An output edge may wander by this share of an input period before its cycle
# counts as wrong, so that a divider whose delay drifts by a whole input period
# is caught even when the rounded counts look right.
TOLERANCE = 0.35


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges must be a finite one-dimensional series")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must be strictly increasing")
    return edges


def clock_phase(clock_edges, times):
    """Input cycles elapsed at each time, counted from the first clock edge.

    The phase is interpolated linearly between clock edges, so a clock whose
    frequency drifts slowly is followed exactly.
    """
    clock_edges = _edges(clock_edges, "clock")
    times = np.asarray(times, dtype=float)
    if clock_edges.size < 2:
        raise ValueError("need two or more clock edges")
    if np.any(times < clock_edges[0]) or np.any(times > clock_edges[-1]):
        raise ValueError("a time lies outside the clock edges")
    return np.interp(times, clock_edges, np.arange(clock_edges.size, dtype=float))


def cycle_lengths(clock_edges, output_edges):
    """Length of each output cycle in input cycles, as a real number."""
    output_edges = _edges(output_edges, "output")
    if output_edges.size < 2:
        raise ValueError("need two or more output edges")
    return np.diff(clock_phase(clock_edges, output_edges))


def ratio_at(time, initial, changes=()):
    """Ratio in force at a time, from (time, ratio) changes."""
    ratio = int(initial)
    for when, value in sorted(changes):
        if when < time:
            ratio = int(value)
    return ratio


def expected_ratios(output_edges, initial, changes=()):
    """Ratio of each output cycle: the one set before the edge that starts it.

    changes holds (time, ratio) pairs. A change in the middle of a cycle must
    leave that cycle whole and act from the next output edge on.
    """
    output_edges = _edges(output_edges, "output")
    if output_edges.size < 2:
        raise ValueError("need two or more output edges")
    return np.array([ratio_at(edge, initial, changes) for edge in output_edges[:-1]])


def count_errors(clock_edges, output_edges, t_stop, initial, changes=()):
    """Number of wrong cycles, and of the cycles that never came.

    A cycle is wrong when its length differs from its ratio by more than
    TOLERANCE of an input cycle. After the last output edge, every cycle that
    would have ended before t_stop counts as missing, so a divider that stops
    is caught.
    """
    output_edges = _edges(output_edges, "output")
    ratios = expected_ratios(output_edges, initial, changes)
    lengths = cycle_lengths(clock_edges, output_edges)
    if not t_stop >= output_edges[-1]:
        raise ValueError("t_stop lies before the last output edge")
    wrong = int(np.count_nonzero(np.abs(lengths - ratios) > TOLERANCE))
    tail = clock_phase(clock_edges, [t_stop])[0] - clock_phase(clock_edges, [output_edges[-1]])[0]
    last = ratio_at(output_edges[-1], initial, changes)
    missing = int(np.floor((tail - TOLERANCE) / last))
    return wrong + max(missing, 0)

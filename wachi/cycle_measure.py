"""Lock error and frequency from a reference-cycle record of the ring's phase"""

import numpy as np

from wachi import measure

F_REF = 250e6


def _series(phases, channel_n):
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or not np.all(np.isfinite(phases)):
        raise ValueError("need three or more finite ring phases")
    if not channel_n > 0:
        raise ValueError("the channel must be positive")
    return phases


def output_edges(times, phases, frequencies, channel_n):
    """Times at which the ring passes its first phase plus N whole cycles per reference cycle.

    Each edge is placed from the ring's phase at the reference edge and its
    frequency there, so an edge late against the grid is a ring behind it.
    """
    phases = _series(phases, channel_n)
    times, frequencies = np.asarray(times, dtype=float), np.asarray(frequencies, dtype=float)
    if times.shape != phases.shape or frequencies.shape != phases.shape:
        raise ValueError("times, phases and frequencies must have one value per cycle")
    if np.any(frequencies <= 0):
        raise ValueError("ring frequencies must be positive")
    ahead = phases - phases[0] - channel_n * np.arange(phases.size)
    return times - ahead / frequencies


def lock_error_s(times, phases, frequencies, channel_n, cycles=20):
    """Largest deviation of the output edges from an ideal grid at N * f_ref over the last cycles (s)."""
    edges = output_edges(times, phases, frequencies, channel_n)
    return measure.lock_error_ps(edges, F_REF, 1, cycles) * 1e-12


def frequency_error(phases, channel_n):
    """Relative error of the ring's frequency against N * f_ref, from a straight line through its phases."""
    phases = _series(phases, channel_n)
    slope = np.polyfit(np.arange(phases.size), phases, 1)[0]
    return float(slope / channel_n - 1)


def held_from(passing, tail):
    """First index from which every entry of passing holds, with at least tail entries from it on; None when there is none."""
    passing = np.asarray(passing)
    if passing.ndim != 1 or passing.dtype != bool:
        raise ValueError("passing must be a one-dimensional array of booleans")
    failed = np.flatnonzero(~passing)
    first = int(failed[-1]) + 1 if failed.size else 0
    if passing.size - first < tail:
        return None
    return first

"""Waveform measurements"""

import numpy as np


def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, values


def paired(first, second, minimum, what):
    """Two finite one-dimensional series of equal length, minimum points or more, as float arrays."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < minimum:
        raise ValueError(f"{what} must be one-dimensional and of equal length, {minimum} points or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{what} holds a non-finite value")
    return first, second


def edge_times(time, volts, level, rising=True):
    """Crossing times of level, linearly interpolated."""
    time, volts = _series(time, volts)
    above = volts > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_hz(time, volts, level, skip=2):
    """Mean frequency from the rising crossings after the first skip of them."""
    edges = edge_times(time, volts, level)[skip:]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def last_period_frequency_hz(time, volts, level, after, rising=True):
    """Frequency from the last two crossings of level, with at least one more crossing after time after before them."""
    edges = edge_times(time, volts, level, rising)
    edges = edges[edges > after]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} crossings after {after:.4g} s")
    return 1.0 / (edges[-1] - edges[-2])


def mean_frequency_hz(edges):
    """Mean frequency of a run of rising edges, every period kept.

    A loop meets the mean of the periods, kicked ones included, so none is
    left out.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise ValueError("need three or more finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def edge_offsets(edges, references):
    """Time from the nearest reference edge to each edge (s), positive for an edge that lags.

    Every edge must lie within half the reference spacing of its nearest
    reference edge, which needs two or more reference edges to tell.
    """
    edges = np.asarray(edges, dtype=float)
    references = np.asarray(references, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("need one or more finite edge times")
    if references.ndim != 1 or references.size < 2 or not np.all(np.isfinite(references)) or np.any(np.diff(references) <= 0):
        raise ValueError("need two or more rising reference times")
    spacing = np.min(np.diff(references))
    nearest = references[np.abs(edges[:, None] - references[None, :]).argmin(axis=1)]
    offsets = edges - nearest
    if np.any(np.abs(offsets) > spacing / 2):
        raise ValueError("an edge lies more than half a reference cycle from every reference edge")
    return offsets


def band_overlap_pct(f_low, f_high):
    """Worst overlap of adjacent bands, as a share of the narrower band's span.

    Each band tunes from f_low[b] to f_high[b]. The overlap of bands b and b+1
    is the length of their common interval, negative for a gap.
    """
    f_low, f_high = paired(f_low, f_high, 2, "the bands' low and high frequencies")
    if np.any(f_low <= 0) or np.any(f_high <= f_low):
        raise ValueError("every band needs 0 < f_low < f_high")
    span = f_high - f_low
    common = np.minimum(f_high[:-1], f_high[1:]) - np.maximum(f_low[:-1], f_low[1:])
    return float(np.min(100.0 * common / np.minimum(span[:-1], span[1:])))


def grid_deviation(edges, period):
    """Deviation of each edge from the best-fitting grid of the given period.

    The grid's phase is the mean offset. Every edge must fall in its own
    period: a missing or extra edge raises ValueError.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise ValueError("need three or more finite edge times")
    if not period > 0:
        raise ValueError("period must be positive")
    steps = np.diff(edges) / period
    if np.any(np.abs(steps - 1) > 0.5):
        raise ValueError("an edge is missing or extra: spacing of %.3f periods" % steps[np.argmax(np.abs(steps - 1))])
    offset = edges - edges[0] - period * np.arange(edges.size)
    return offset - offset.mean()


def window(edges, t_start, t_stop):
    """Edges inside [t_start, t_stop]."""
    edges = np.asarray(edges, dtype=float)
    if not t_stop > t_start:
        raise ValueError("empty window")
    return edges[(edges >= t_start) & (edges <= t_stop)]


def lock_error_ps(edges, f_ref, ratio, cycles=20):
    """Largest deviation of the output edges from an ideal grid at ratio * f_ref over the last cycles."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no edges")
    last = edges[-1]
    recent = window(edges, last - cycles / f_ref, last)
    deviation = grid_deviation(recent, 1.0 / (ratio * f_ref))
    return float(np.max(np.abs(deviation)) * 1e12)


def ref_spur_dbc(edges, f_ref, ratio, cycles=16):
    """Sideband at f_ref offset from the carrier, from the timing of the last edges.

    The window holds exactly cycles * ratio output periods, which must be a
    whole number, so every fractional tone of that channel falls on its own
    bin and does not leak into the reference bin. The phase of each edge is
    2*pi*deviation/period, and a phase tone of amplitude beta gives sidebands
    of beta/2 against the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    count = cycles * ratio
    if abs(count - round(count)) > 1e-6:
        raise ValueError("the spur window must hold a whole number of output periods")
    count = int(round(count))
    if edges.size < count or count < 4 * cycles:
        raise ValueError(f"need the last {count} edges, have {edges.size}")
    period = 1.0 / (ratio * f_ref)
    deviation = grid_deviation(edges[-count:], period)
    phase = 2 * np.pi * deviation / period
    index = np.arange(count)
    tone = 2.0 / count * np.sum(phase * np.exp(-2j * np.pi * cycles * index / count))
    beta = abs(tone)
    if beta == 0:
        raise ValueError("no phase modulation at all: the edges are not from a simulation")
    return float(20 * np.log10(beta / 2))


def average_power_mw(time, supply_current, vdd, t_start, t_stop):
    """Mean of vdd times the current drawn from the supply over [t_start, t_stop]."""
    time, supply_current = _series(time, supply_current)
    if not (time[0] <= t_start < t_stop <= time[-1]):
        raise ValueError("power window lies outside the waveform")
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few points in the power window")
    t = time[inside]
    i = supply_current[inside]
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return float(vdd * charge / (t[-1] - t[0]) * 1e3)


def time_average(time, values, t_start, t_stop):
    """Mean of a waveform over [t_start, t_stop], weighted by time, so that the simulator's fine steps at edges do not bias it."""
    time, values = _series(time, values)
    if not (time[0] <= t_start < t_stop <= time[-1]):
        raise ValueError("averaging window lies outside the waveform")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate([[t_start], time[inside], [t_stop]])
    v = np.interp(t, time, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t_stop - t_start))


def count_pulses(time, volts, level, t_start, t_stop):
    """Rising crossings of level inside [t_start, t_stop]."""
    edges = edge_times(time, volts, level)
    return int(window(edges, t_start, t_stop).size)


def settled_pattern(errors, period):
    """The last period samples of a series, repeated back over the whole series.

    A loop settled on a fractional channel repeats its sampled error every
    pattern period, so this is the series that the same cycles would have
    held without the step.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite one-dimensional series")
    if int(period) != period or not 1 <= period < errors.size:
        raise ValueError(f"a pattern period of {period} needs a whole number below the series' {errors.size} samples")
    period = int(period)
    first = errors.size - period
    return errors[first + (np.arange(errors.size) - first) % period]


def pattern_response(errors, period):
    """Sampled errors less their settled pattern: the response to a step alone."""
    return np.asarray(errors, dtype=float) - settled_pattern(errors, period)


def settling_cycles(stepped, steady, step, fraction=0.1):
    """Cycles until a stepped response stays within fraction of the step of the same run without the step.

    Subtracting the unstepped run removes a pattern that both carry, such as
    a fractional ripple. A response still outside at its last cycle gives its
    length.
    """
    stepped, steady = paired(stepped, steady, 2, "the responses")
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step must be finite and not zero")
    outside = np.flatnonzero(np.abs(stepped - steady) > fraction * abs(step))
    return int(outside[-1]) + 1 if outside.size else 0


def agreement_pct(measured, modelled):
    """Largest difference of two step responses, as a share of the measured step.

    Both series hold the sampled phase error of the same reference cycles,
    each less its own settled value, and the step is the measured one's
    first sample.
    """
    measured, modelled = paired(measured, modelled, 2, "the responses")
    step = abs(measured[0])
    if step < 1e-3 * np.max(np.abs(measured)) or step == 0:
        raise ValueError("the measured response does not start from a step")
    return float(100 * np.max(np.abs(measured - modelled)) / step)


def drift_per_cycle(errors, period):
    """Mean change of a sampled error per cycle, from pairs of samples one fractional pattern period apart.

    Samples a whole pattern period apart see the same codes, so the pattern
    cancels and what is left is the loop's own drift. Every pair that the
    series holds is used.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite one-dimensional series")
    if int(period) != period or period < 1:
        raise ValueError(f"the pattern period must be a whole number of cycles, not {period}")
    period = int(period)
    if errors.size <= period:
        raise ValueError(f"{errors.size} samples hold no pair {period} cycles apart")
    return float(np.mean(errors[period:] - errors[:-period]) / period)

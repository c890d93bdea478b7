"""Duty cycle of a clock"""

import numpy as np

from wachi import measure

HALF = 50.0


def duty_pct(time, volts, level, t_start, t_stop, minimum=4):
    """Share of each whole period between rising crossings of level that the clock spends above it, in percent.

    Every period that starts and ends inside the window counts. Each must
    hold exactly one falling crossing and lie within a quarter of the
    median period, so that a lost or extra edge fails.
    """
    if not t_stop > t_start:
        raise ValueError("the window must end after it starts")
    rising = measure.edge_times(time, volts, level)
    falling = measure.edge_times(time, volts, level, rising=False)
    rising = rising[(rising >= t_start) & (rising <= t_stop)]
    if rising.size < minimum + 1:
        raise ValueError(f"only {rising.size} rising crossings between {t_start:.4g} and {t_stop:.4g} s")
    periods = np.diff(rising)
    middle = np.median(periods)
    if np.any(np.abs(periods - middle) > 0.25 * middle):
        raise ValueError(f"periods from {periods.min():.4g} to {periods.max():.4g} s, a missing or extra edge")
    high = 0.0
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings in the period from {start:.4g} s")
        high += inside[0] - start
    return 100.0 * high / (rising[-1] - rising[0])


def farthest_from_half(values):
    """The duty that lies farthest from 50 %; of two at the same distance, the first."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("duties must be a non-empty list of finite values")
    return float(values[int(np.argmax(np.abs(values - HALF)))])

"""Depth, rate and centre of a down-spread from reference-cycle phases"""

from dataclasses import dataclass

import numpy as np


@dataclass
class Spread:
    peak_hz: float
    trough_hz: float
    mean_hz: float
    period_s: float
    periods: int

    @property
    def depth(self):
        """Peak-to-trough swing as a share of the peak."""
        return (self.peak_hz - self.trough_hz) / self.peak_hz

    @property
    def rate_hz(self):
        return 1 / self.period_s


def windowed_frequency(times, phases, window):
    """Mean frequency over consecutive windows of `window` cycles, with the middle time of each."""
    times, phases = np.asarray(times, dtype=float), np.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape:
        raise ValueError("times and phases must be one value per cycle")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(phases)):
        raise ValueError("times and phases must be finite")
    if int(window) != window or window < 1:
        raise ValueError("the window must be a whole number of cycles")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    count = (times.size - 1) // int(window)
    if count < 8:
        raise ValueError(f"{times.size} cycles hold fewer than 8 windows of {window}")
    ends = np.arange(count + 1) * int(window)
    return (times[ends[:-1]] + times[ends[1:]]) / 2, np.diff(phases[ends]) / np.diff(times[ends])


def falls(middles, frequencies):
    """Times at which the frequency falls through the middle of its swing, a quarter swing of hysteresis each side."""
    peak, trough = frequencies.max(), frequencies.min()
    centre, margin = (peak + trough) / 2, (peak - trough) / 4
    crossings = []
    high = None
    for index, frequency in enumerate(frequencies):
        if frequency > centre + margin:
            high = True
        elif frequency < centre - margin:
            if high:
                # Interpolate the last pass through the centre before this window
                last = index
                while frequencies[last - 1] < centre:
                    last -= 1
                share = (frequencies[last - 1] - centre) / (frequencies[last - 1] - frequencies[last])
                crossings.append(middles[last - 1] + share * (middles[last] - middles[last - 1]))
            high = False
    return np.array(crossings)


def measure(times, phases, window=32, least_swing=1e-4):
    """Spread of a ring's phase record taken at each reference edge (phase in cycles, time in s).

    The period is the mean spacing of the falls through the middle of the
    swing, and the mean frequency is taken over the whole periods between the
    first and the last fall. Raises ValueError when the record holds fewer than
    two whole periods or swings by less than least_swing of its peak.
    """
    middles, frequencies = windowed_frequency(times, phases, window)
    peak, trough = float(frequencies.max()), float(frequencies.min())
    if not peak > 0:
        raise ValueError("the ring's frequency must be positive")
    if (peak - trough) / peak < least_swing:
        raise ValueError(f"the frequency swings by {(peak - trough) / peak:.2e} of its peak, below {least_swing:.0e}")
    crossings = falls(middles, frequencies)
    if crossings.size < 3:
        raise ValueError(f"the record holds {max(crossings.size - 1, 0)} whole modulation periods, fewer than 2")
    span = crossings[-1] - crossings[0]
    mean = (np.interp(crossings[-1], times, phases) - np.interp(crossings[0], times, phases)) / span
    return Spread(peak, trough, float(mean), span / (crossings.size - 1), crossings.size - 1)

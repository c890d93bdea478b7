"""Ring tuning gain"""

import numpy as np


def _window(vctrl, frequency):
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 3:
        raise ValueError("need three or more vctrl points")
    if frequency.shape[-1] != vctrl.size:
        raise ValueError("every band needs one frequency for each vctrl point")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("vctrl or frequency is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl points must rise")
    if np.any(frequency <= 0):
        raise ValueError("frequency must be positive")
    return vctrl, frequency


def kprime_per_volt(vctrl, frequency):
    """K' = (1/f) df/dvctrl at every point, second-order differences at both ends."""
    vctrl, frequency = _window(vctrl, frequency)
    if frequency.ndim != 1:
        raise ValueError("one band at a time")
    return np.gradient(frequency, vctrl, edge_order=2) / frequency


def kprime_ratio(vctrl, frequency):
    """Largest K' over the smallest inside one band; a K' at or below zero raises."""
    kprime = kprime_per_volt(vctrl, frequency)
    if np.min(kprime) <= 0:
        raise ValueError(f"K' falls to {np.min(kprime):.3g} /V: frequency does not rise with vctrl")
    return float(np.max(kprime) / np.min(kprime))


def serving_bands(frequency, f_min=2.5e9, f_max=5.0e9):
    """Bands whose tuning range over the window meets [f_min, f_max]."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 2 or frequency.shape[1] < 2:
        raise ValueError("need a table of bands by vctrl points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("band frequency is not finite and positive")
    if not f_max > f_min:
        raise ValueError("empty frequency range")
    top = frequency.max(axis=1)
    bottom = frequency.min(axis=1)
    return np.flatnonzero((top >= f_min) & (bottom <= f_max))


def worst_kprime_ratio(vctrl, frequency, bands):
    """Worst K' ratio over the given bands of a table; returns (ratio, band)."""
    frequency = np.asarray(frequency, dtype=float)
    bands = np.asarray(bands, dtype=int)
    if bands.size == 0:
        raise ValueError("no band serves the range")
    if frequency.ndim != 2:
        raise ValueError("need a table of bands by vctrl points")
    ratios = [kprime_ratio(vctrl, frequency[band]) for band in bands]
    worst = int(np.argmax(ratios))
    return float(ratios[worst]), int(bands[worst])


def operating_point(vctrl, frequency, target):
    """Band whose range holds target nearest its middle, and the vctrl for target in it.

    The vctrl is interpolated linearly between the two points around the target.
    """
    vctrl, frequency = _window(vctrl, frequency)
    if frequency.ndim != 2:
        raise ValueError("need a table of bands by vctrl points")
    if np.any(np.diff(frequency, axis=1) <= 0):
        raise ValueError("frequency does not rise with vctrl in every band")
    low, high = frequency[:, 0], frequency[:, -1]
    inside = np.flatnonzero((low <= target) & (target <= high))
    if inside.size == 0:
        raise ValueError(f"no band reaches {target:.4g} Hz")
    middle = np.log(np.sqrt(low[inside] * high[inside]))
    band = int(inside[np.argmin(np.abs(np.log(target) - middle))])
    return band, float(np.interp(target, frequency[band], vctrl))

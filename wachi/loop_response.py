"""Closed-loop response, bandwidth, peaking and spurs"""

import numpy as np
from scipy.optimize import brentq


def _magnitude_db(frequency_hz, response):
    frequency = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("need three or more frequencies, each with one response value")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response holds a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("response is zero at some frequency")
    return frequency, 20 * np.log10(magnitude)


def peaking_db(frequency_hz, response):
    """Largest gain of the response in dB above its value at the lowest frequency (0 when it never rises)."""
    _, gain = _magnitude_db(frequency_hz, response)
    return float(max(0.0, np.max(gain - gain[0])))


def bandwidth_hz(frequency_hz, response):
    """Frequency at which the gain first falls 3 dB below its low-frequency value after its peak.

    The crossing is interpolated linearly in dB on a log frequency axis. A
    response that never falls 3 dB inside the grid raises.
    """
    frequency, gain = _magnitude_db(frequency_hz, response)
    gain = gain - gain[0]
    limit = -10 * np.log10(2)
    after = np.arange(frequency.size) >= np.argmax(gain)
    below = np.flatnonzero(after & (gain < limit))
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB inside the frequencies given")
    index = below[0]
    if index == 0:
        raise ValueError("the response is already 3 dB down at the lowest frequency")
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = gain[index - 1], gain[index]
    return float(np.exp(x0 + (limit - y0) * (x1 - x0) / (y1 - y0)))


def refine_bandwidth(response_at, low_hz, high_hz, reference=1.0):
    """The frequency between two that bracket it where the response is 3 dB below reference, by root finding."""

    def excess(log_frequency):
        return 20 * np.log10(abs(response_at(np.exp(log_frequency))) / reference) + 10 * np.log10(2)

    return float(np.exp(brentq(excess, np.log(low_hz), np.log(high_hz), xtol=1e-9)))


def second_order(natural_hz, damping):
    """Closed-loop response of a second-order type-II loop, H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    omega = 2 * np.pi * natural_hz

    def response(frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return (2 * damping * omega * s + omega ** 2) / (s ** 2 + 2 * damping * omega * s + omega ** 2)

    return response


def second_order_bandwidth_hz(natural_hz, damping):
    """Closed-form -3 dB frequency of the second-order type-II loop."""
    a = 1 + 2 * damping ** 2
    return natural_hz * np.sqrt(a + np.sqrt(a ** 2 + 1))


def second_order_peaking_db(damping):
    """Closed-form peaking of the second-order type-II loop, at w^2 = wn^2 (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2)."""
    x = (np.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    magnitude = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    return float(10 * np.log10(magnitude))


def discrete_response(matrix_a, input_b, output_c, frequency_hz, period_s):
    """C (zI - A)^-1 B at z = exp(j w T), for a linear map x[k+1] = A x[k] + B u[k], y[k] = C x[k]."""
    a = np.asarray(matrix_a, dtype=float)
    b = np.asarray(input_b, dtype=float).reshape(-1)
    c = np.asarray(output_c, dtype=float).reshape(-1)
    if a.ndim != 2 or a.shape[0] != a.shape[1] or a.shape[0] != b.size or b.size != c.size:
        raise ValueError("A must be square and B and C must match its size")
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    identity = np.eye(a.shape[0])
    values = np.array([c @ np.linalg.solve(np.exp(2j * np.pi * f * period_s) * identity - a, b) for f in frequency])
    return values if np.ndim(frequency_hz) else values[0]


def spectral_radius(matrix_a):
    return float(np.max(np.abs(np.linalg.eigvals(np.asarray(matrix_a, dtype=float)))))


# Spurs and pattern jitter

def _periodic_record(deviation_s, samples_per_period):
    deviation = np.asarray(deviation_s, dtype=float)
    if deviation.ndim != 1 or not np.all(np.isfinite(deviation)):
        raise ValueError("deviation must be a one-dimensional finite series")
    if samples_per_period < 2 or deviation.size < samples_per_period:
        raise ValueError(f"need at least one whole pattern of {samples_per_period} samples, have {deviation.size}")
    whole = deviation.size // samples_per_period * samples_per_period
    return deviation[-whole:]


def phase_tones(deviation_s, sample_rate_hz, carrier_hz, samples_per_period):
    """Frequencies (Hz) and peak phase amplitudes (rad) of the tones in a periodic timing deviation.

    The record is cut to a whole number of pattern periods, so every tone of
    the pattern falls on a bin of its own and needs no window. Tones above
    half the sample rate fold, which sampling at the reference edges cannot
    avoid.
    """
    record = _periodic_record(deviation_s, samples_per_period)
    phase = 2 * np.pi * carrier_hz * (record - record.mean())
    spectrum = np.fft.rfft(phase) / record.size
    amplitude = 2 * np.abs(spectrum)
    if record.size % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.fft.rfftfreq(record.size, 1 / sample_rate_hz)
    return frequency[1:], amplitude[1:]


def largest_spur_dbc(deviation_s, sample_rate_hz, carrier_hz, samples_per_period):
    """Largest sideband of the output from a periodic timing deviation, in dBc.

    A phase tone of peak amplitude beta gives sidebands of beta/2 against the carrier.
    """
    frequency, amplitude = phase_tones(deviation_s, sample_rate_hz, carrier_hz, samples_per_period)
    index = int(np.argmax(amplitude))
    if amplitude[index] == 0:
        raise ValueError("the deviation holds no tone at all")
    return float(20 * np.log10(amplitude[index] / 2)), float(frequency[index])


def pattern_jitter_s(deviation_s, sample_rate_hz, samples_per_period, f_lo, f_hi):
    """Rms of the tones of a periodic timing deviation that fall between f_lo and f_hi (s)."""
    frequency, amplitude = phase_tones(deviation_s, sample_rate_hz, 1 / (2 * np.pi), samples_per_period)
    inside = (frequency >= f_lo) & (frequency <= f_hi)
    return float(np.sqrt(np.sum(amplitude[inside] ** 2) / 2))


def tone_density(deviation_s, sample_rate_hz, carrier_hz, samples_per_period, offsets_hz):
    """The tones of a periodic deviation spread into a one-sided S_phi (rad^2/Hz) on a log offset grid.

    Each tone's power (beta^2 / 2) is put into the grid cell that holds it, so
    that the integral of the result over any range of whole cells equals the
    power of the tones inside it.
    """
    frequency, amplitude = phase_tones(deviation_s, sample_rate_hz, carrier_hz, samples_per_period)
    offsets = np.asarray(offsets_hz, dtype=float)
    edges = np.sqrt(offsets[1:] * offsets[:-1])
    edges = np.concatenate([[offsets[0] ** 2 / edges[0]], edges, [offsets[-1] ** 2 / edges[-1]]])
    power = np.zeros(offsets.size)
    cell = np.searchsorted(edges, frequency) - 1
    inside = (cell >= 0) & (cell < offsets.size)
    np.add.at(power, cell[inside], amplitude[inside] ** 2 / 2)
    return power / np.diff(edges)


# Noise shaping

BOLTZMANN = 1.380649e-23


def resistor_s_phi(offsets_hz, r1, c1, c2, kvco_hz_per_v, temperature_k):
    """Free-running S_phi (rad^2/Hz, one-sided) of the ring from the 4kTR of the filter resistor.

    The noise voltage sits in series with R1, and the pump's output is open,
    so vctrl sees C1 / (C1 + C2 + s R1 C1 C2) of it. The ring integrates
    vctrl into phase, which divides by the offset.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    if np.any(offsets <= 0) or not (r1 > 0 and c1 > 0 and c2 > 0 and temperature_k > 0):
        raise ValueError("offsets, R1, C1, C2 and the temperature must be positive")
    s = 2j * np.pi * offsets
    transfer = c1 / (c1 + c2 + s * r1 * c1 * c2)
    return 4 * BOLTZMANN * temperature_k * r1 * np.abs(transfer) ** 2 * (kvco_hz_per_v / offsets) ** 2

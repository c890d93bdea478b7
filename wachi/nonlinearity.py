"""Sampling-instant nonlinearity of the phase codes"""

import numpy as np

from wachi import model

TAPS = 32
CODES = 64
RESIDUE_BITS = 16
FINE_BITS = 11
GAINS = np.arange(CODES)


def _delays(values, count, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise ValueError(f"{name} needs {count} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _period(period):
    if not (np.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    return float(period)


def phase_codes(residues, gain):
    """Tap (quadrant and interpolator code) and DTC code for each residue, as the accumulator sets them.

    The tap is rounded up to the next step when the fine part is not zero,
    and the DTC adds gain*(2^11 - fine)/2^11 codes, rounded. The tap is
    returned before the modulo, 0 to 32, so that tap 32 reads as tap 0 one
    period later.

    The residues here are the phase that the codes select. frac_acc adds
    half a period of taps to every code, so accumulator residue r selects the
    codes of r + 2^15 with the same DTC code, and its sampling error differs
    by a constant half period, which is the loop's own. The figures are
    therefore taken over the codes' phase and do not move with the offset.
    """
    residues = np.asarray(residues, dtype=np.int64)
    if np.any(residues < 0) or np.any(residues >= 2 ** RESIDUE_BITS):
        raise ValueError("residue outside 16 bits")
    if not 0 <= int(gain) < CODES:
        raise ValueError("gain outside 6 bits")
    fine = residues & (2 ** FINE_BITS - 1)
    nonzero = fine != 0
    tap = (residues >> FINE_BITS) + nonzero
    dtc = model.dtc_code(fine, int(gain))
    return tap, dtc


def sampling_error(tap_delays, dtc_delays, period, gain, residues=None):
    """Sampling instant less the interpolator crossing, for each residue.

    At residue r the reference edge comes r/2^16 of a period after the ring's
    edge, the DTC delays it by dtc_delays[code], and the chosen tap crosses
    tap_delays[tap] after the ring's edge. A constant offset is the loop's
    own and does not count.
    """
    tap_delays = _delays(tap_delays, TAPS, "tap_delays")
    dtc_delays = _delays(dtc_delays, CODES, "dtc_delays")
    period = _period(period)
    if residues is None:
        residues = np.arange(2 ** RESIDUE_BITS)
    residues = np.asarray(residues, dtype=np.int64)
    tap, dtc = phase_codes(residues, gain)
    crossing = tap_delays[tap % TAPS] + period * (tap // TAPS)
    return residues / 2 ** RESIDUE_BITS * period + dtc_delays[dtc] - crossing


def lms_balance(errors, residues):
    """Mean drift of sign-LMS on G: sign of the error about its mean times the sign of (x - 1/2).

    The regressor is x = 1 - fine/2^11, and only residues with a fine part
    that is not zero and |x - 1/2| above 1/8 update G. A positive balance
    means the sampling is late where the DTC adds most, so G must fall.
    """
    errors = np.asarray(errors, dtype=float)
    residues = np.asarray(residues, dtype=np.int64)
    if errors.shape != residues.shape or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("need one finite error for each residue")
    fine = residues & (2 ** FINE_BITS - 1)
    x = 1 - fine / 2 ** FINE_BITS
    used = (fine != 0) & (np.abs(x - 0.5) > 0.125)
    if not np.any(used):
        raise ValueError("no residue updates G")
    sign = np.sign(errors - errors.mean())
    return float(np.mean(sign[used] * np.sign(x[used] - 0.5)))


def inl(errors, residues):
    """Largest deviation of the sampling error from its least-squares straight line over the residue."""
    errors = np.asarray(errors, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if errors.shape != residues.shape or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise ValueError("need three or more finite errors, one for each residue")
    slope, offset = np.polyfit(residues, errors, 1)
    return float(np.max(np.abs(errors - (offset + slope * residues))))


def trim(tap_delays, dtc_delays, period):
    """DTC gain where sign-LMS balances over every residue, and the INL there.

    Sign-LMS dithers between the two gains on either side of the balance, so
    the worse INL of the two is returned. The logic's calibration sees only
    the wraps of the fine residue on a slowly moving channel and settles
    nearer span_gain there. A balance that never
    changes sign leaves G at a rail, where the calibration would fail.
    Returns (gain, inl, errors at that gain, on_rail).
    """
    residues = np.arange(2 ** RESIDUE_BITS)
    errors = [sampling_error(tap_delays, dtc_delays, period, gain, residues) for gain in GAINS]
    balance = np.array([lms_balance(error, residues) for error in errors])
    rising = np.flatnonzero((balance[:-1] <= 0) & (balance[1:] > 0))
    if rising.size:
        pair = [int(rising[0]), int(rising[0]) + 1]
        on_rail = False
    else:
        pair = [0] if balance[0] > 0 else [CODES - 1]
        on_rail = True
    values = [inl(errors[gain], residues) for gain in pair]
    worst = pair[int(np.argmax(values))]
    return worst, max(values), errors[worst], on_rail


def span_gain(dtc_delays, step):
    """G at which the DTC's delay over G codes first reaches one interpolator step, interpolated between codes; None where it never does.

    On a channel whose fine residue moves slowly, the calibration finds its
    pairs only across the wrap of the fine residue, where it compares the
    DTC's delay at code G with one interpolator step, so this is where it settles.
    """
    dtc_delays = _delays(dtc_delays, CODES, "dtc_delays")
    if not (np.isfinite(step) and step > 0):
        raise ValueError("step must be positive")
    span = dtc_delays - dtc_delays[0]
    reached = np.flatnonzero(span >= step)
    if not reached.size or reached[0] == 0:
        return None
    code = int(reached[0])
    return code - 1 + float((step - span[code - 1]) / (span[code] - span[code - 1]))


def step_deviation_pct(tap_delays, period):
    """Largest deviation of one tap step from T/32, in percent, the step from tap 31 to tap 0 included."""
    tap_delays = _delays(tap_delays, TAPS, "tap_delays")
    period = _period(period)
    steps = np.diff(np.append(tap_delays, tap_delays[0] + period))
    return float(100 * np.max(np.abs(steps / (period / TAPS) - 1)))

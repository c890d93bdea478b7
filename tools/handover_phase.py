#!/usr/bin/env python3
"""Sampler phase at the hand-over"""

import sys

import numpy as np

from benches.logic.analog import T_REF, Analog, Injection, Outputs, load
from wachi import model

CYCLES = 256
SETTLE = 16


def run(parameters, channel_n, tap_offset, phase, cycles=CYCLES):
    """Errors and PFD widths (s) of a ring held at the channel's frequency, the codes as frac_acc launches them."""
    analog = Analog(parameters, injection=Injection(jitter=False))
    n_int, fraction = model.fraction_word(channel_n)
    band = min(parameters["fitted_bands"], key=lambda fitted: abs(analog.frequency(fitted, analog.tuning.middle) - channel_n / T_REF))
    vctrl = analog.tuning.vctrl_at(band, channel_n / T_REF)
    analog.state[:] = vctrl
    analog.phase = phase
    residue = 0
    outputs = Outputs(ratio=n_int, tap=tap_offset % model.TAPS, dtc_code=0, div_rst=False, band=band, bias_en=True)
    errors = []
    for _ in range(cycles):
        analog.rising(outputs)
        errors.append(analog.record.error)

        # Launch the next codes and ratio at the falling edge
        total = residue + fraction
        residue = total % (1 << model.FRACTION_BITS)
        ratio = n_int + (total >> model.FRACTION_BITS)
        tap, code = model.phase_codes(residue, model.GAIN_RESET)
        tap = (tap - model.TAP_OFFSET + tap_offset) % model.TAPS
        outputs = Outputs(ratio=ratio, tap=tap, dtc_code=code, div_rst=False, band=band, bias_en=True)
        analog.falling(ratio, False)
        analog.state[:] = vctrl
    widths = np.array(analog.pulses[SETTLE // 2:])
    return np.array(errors[SETTLE:]), (widths + T_REF / 2) % T_REF - T_REF / 2


def handover_error(parameters, channel_n, tap_offset):
    """Sampled error less the lock error (s) once the helper loop has centred the mean divider edge.

    A shift of the ring moves the sampled error and every PFD width by the
    same time, so the error at zero mean width is the error less the mean
    width, taken modulo one ring period.
    """
    period = T_REF / channel_n
    errors, widths = run(parameters, channel_n, tap_offset, 0.3)
    if np.ptp(errors) > 0.02 * period:
        raise ValueError(f"N = {channel_n}: the sampled error moves by {np.ptp(errors) * 1e12:.1f} ps with the codes")
    lock = Analog(parameters).detector.lock_error
    shift = (errors.mean() - widths.mean() - lock) / period
    return ((shift + 0.5) % 1 - 0.5) * period


def main():
    channels = [float(value) for value in sys.argv[1:]] or [10.0625, 19.1875, 19.9375, 10.5, 19.5]
    parameters = load()
    print(f"parameters: {parameters['generated']}")
    for channel in channels:
        period = T_REF / channel
        print(f"N = {channel}: sampler from its null at the hand-over, offset 0 and {model.TAP_OFFSET} taps")
        for offset in (0, model.TAP_OFFSET):
            error = handover_error(parameters, channel, offset)
            print(f"  offset {offset:2d}: {error * 1e12:+7.1f} ps ({error / period:+.3f} of a period)")


if __name__ == "__main__":
    main()

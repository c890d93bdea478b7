"""Phase-code nonlinearity tests"""

import numpy as np
import pytest

from wachi import nonlinearity

PERIOD = 200e-12
STEP = PERIOD / 32


def ideal_taps():
    return STEP * np.arange(32) + 30e-12


def linear_dtc(lsb):
    return lsb * np.arange(64)


# Codes

def test_phase_codes_round_the_tap_up():
    residues = np.array([0x0000, 0x0800, 0x0801, 0x0C00, 0xF801])
    tap, dtc = nonlinearity.phase_codes(residues, 40)
    assert tap.tolist() == [0, 1, 2, 2, 32]
    assert dtc.tolist() == [0, 0, 40, 20, 40]


def test_phase_codes_refuse_bad_input():
    with pytest.raises(ValueError):
        nonlinearity.phase_codes([2 ** 16], 10)
    with pytest.raises(ValueError):
        nonlinearity.phase_codes([-1], 10)
    with pytest.raises(ValueError):
        nonlinearity.phase_codes([5], 64)


# Sampling error and INL

def test_right_gain_leaves_only_quantisation():
    residues = np.arange(2 ** 16)
    errors = nonlinearity.sampling_error(ideal_taps(), linear_dtc(STEP / 32), PERIOD, 32, residues)
    assert np.ptp(errors) <= STEP / 32 * 1.01
    assert nonlinearity.inl(errors, residues) < STEP / 32


def test_half_gain_gives_a_sawtooth_of_half_a_step():
    residues = np.arange(2 ** 16)
    errors = nonlinearity.sampling_error(ideal_taps(), linear_dtc(STEP / 32), PERIOD, 16, residues)
    # The DTC adds half of what it should, so the error ramps by half a step within every step.
    assert np.ptp(errors) == pytest.approx(STEP / 2, rel=0.05)
    assert nonlinearity.inl(errors, residues) == pytest.approx(STEP / 4, rel=0.1)


def test_the_sign_of_the_error():
    # Sampling late (DTC too long) must give a positive error where the DTC acts most.
    residues = np.array([0x0801, 0x0FFF])
    errors = nonlinearity.sampling_error(ideal_taps(), linear_dtc(STEP / 16), PERIOD, 32, residues)
    expected = -2046 / 2 ** 16 * PERIOD + 32 * STEP / 16
    assert errors[0] - errors[1] == pytest.approx(expected, abs=0.01e-12)
    assert errors[0] - errors[1] > 0.9 * STEP


def test_inl_of_a_known_bow():
    residues = np.arange(1000.0)
    bow = 1e-12 * np.sin(2 * np.pi * residues / 1000)
    assert nonlinearity.inl(bow + 5e-12 + 1e-15 * residues, residues) == pytest.approx(1e-12, rel=0.02)
    assert nonlinearity.inl(2 * bow, residues) == pytest.approx(2e-12, rel=0.02)


def test_one_bad_tap_sets_the_inl():
    taps = ideal_taps()
    taps[9] += 1.5e-12
    _, value, _, _ = nonlinearity.trim(taps, linear_dtc(STEP / 40), PERIOD)
    assert 1.2e-12 < value < 1.8e-12


# Gain trim

def test_trim_finds_the_gain_that_fits_one_step():
    gain, value, errors, on_rail = nonlinearity.trim(ideal_taps(), linear_dtc(STEP / 40), PERIOD)
    assert not on_rail
    assert 39 <= gain <= 41
    assert value < 2 * STEP / 40
    assert errors.shape == (2 ** 16,)


def test_trim_on_a_short_dtc_runs_to_the_rail():
    gain, value, _, on_rail = nonlinearity.trim(ideal_taps(), linear_dtc(STEP / 100), PERIOD)
    assert on_rail and gain == 63
    assert value > STEP / 10


def test_span_gain_of_a_linear_dtc():
    assert nonlinearity.span_gain(linear_dtc(STEP / 40), STEP) == pytest.approx(40)
    assert nonlinearity.span_gain(linear_dtc(STEP / 20), STEP) == pytest.approx(20)


def test_span_gain_interpolates_an_uneven_dtc():
    dtc = linear_dtc(STEP / 20)
    dtc[10:] += STEP / 20
    assert nonlinearity.span_gain(dtc, STEP) == pytest.approx(19)


def test_span_gain_of_a_short_dtc_is_none():
    assert nonlinearity.span_gain(linear_dtc(STEP / 100), STEP) is None


def test_span_gain_refuses_a_garbled_dtc():
    dtc = linear_dtc(STEP / 40)
    with pytest.raises(ValueError):
        nonlinearity.span_gain(dtc[:63], STEP)
    with pytest.raises(ValueError):
        nonlinearity.span_gain(np.where(np.arange(64) == 5, np.nan, dtc), STEP)
    with pytest.raises(ValueError):
        nonlinearity.span_gain(dtc, -STEP)
    assert nonlinearity.span_gain(dtc[::-1], STEP) is None


def test_span_gain_takes_the_first_crossing_of_a_dtc_that_turns_back():
    dtc = linear_dtc(STEP / 20)
    dtc[30:] -= 2 * STEP
    assert nonlinearity.span_gain(dtc, STEP) == pytest.approx(20)


def test_balance_changes_sign_with_the_gain():
    residues = np.arange(2 ** 16)
    dtc = linear_dtc(STEP / 40)
    low = nonlinearity.sampling_error(ideal_taps(), dtc, PERIOD, 20, residues)
    high = nonlinearity.sampling_error(ideal_taps(), dtc, PERIOD, 60, residues)
    assert nonlinearity.lms_balance(low, residues) < -0.5
    assert nonlinearity.lms_balance(high, residues) > 0.5


def test_balance_needs_updating_residues():
    residues = np.arange(0, 2 ** 16, 2 ** 11)
    with pytest.raises(ValueError):
        nonlinearity.lms_balance(np.zeros(residues.size), residues)


# Steps

def test_worst_step_in_both_orders():
    taps = ideal_taps()
    taps[5:] += 0.2 * STEP
    taps[20:] -= 0.1 * STEP
    assert nonlinearity.step_deviation_pct(taps, PERIOD) == pytest.approx(20, abs=0.01)
    taps = ideal_taps()
    taps[5:] -= 0.2 * STEP
    taps[20:] += 0.1 * STEP
    assert nonlinearity.step_deviation_pct(taps, PERIOD) == pytest.approx(20, abs=0.01)


def test_wrap_step_counts():
    taps = ideal_taps()
    taps[31] -= 0.3 * STEP
    assert nonlinearity.step_deviation_pct(taps, PERIOD) == pytest.approx(30, abs=0.01)


# Garbled input

def test_garbled_input_fails():
    with pytest.raises(ValueError):
        nonlinearity.step_deviation_pct(ideal_taps()[:31], PERIOD)
    with pytest.raises(ValueError):
        nonlinearity.step_deviation_pct(ideal_taps(), -PERIOD)
    taps = ideal_taps()
    taps[3] = np.nan
    with pytest.raises(ValueError):
        nonlinearity.trim(taps, linear_dtc(STEP / 40), PERIOD)
    with pytest.raises(ValueError):
        nonlinearity.trim(ideal_taps(), linear_dtc(STEP / 40)[:63], PERIOD)
    with pytest.raises(ValueError):
        nonlinearity.inl([1.0, 2.0], [0, 1])
    with pytest.raises(ValueError):
        nonlinearity.inl([1.0, 2.0, 3.0], [0, 1])

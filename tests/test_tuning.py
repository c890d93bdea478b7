"""Tuning gain tests"""

import numpy as np
import pytest

from wachi import tuning

VCTRL = np.linspace(0.2, 0.5, 5)


def quadratic(a, b, c, vctrl=VCTRL):
    return a + b * vctrl + c * vctrl ** 2


def exact_kprime(a, b, c, vctrl=VCTRL):
    return (b + 2 * c * vctrl) / quadratic(a, b, c, vctrl)


# K' of one band

def test_kprime_of_known_quadratic():
    frequency = quadratic(4.0e9, 2.0e9, 1.0e9)
    assert tuning.kprime_per_volt(VCTRL, frequency) == pytest.approx(exact_kprime(4.0e9, 2.0e9, 1.0e9), rel=1e-9)


def test_kprime_of_exponential_tuning():
    frequency = 4.8e9 * np.exp(0.4 * (VCTRL - 0.35))
    assert tuning.kprime_per_volt(VCTRL, frequency) == pytest.approx(np.full(5, 0.4), rel=2e-3)
    frequency = 4.8e9 * np.exp(0.8 * (VCTRL - 0.35))
    assert tuning.kprime_per_volt(VCTRL, frequency) == pytest.approx(np.full(5, 0.8), rel=2e-3)


def test_kprime_uneven_points():
    vctrl = np.array([0.2, 0.25, 0.35, 0.45, 0.5])
    frequency = quadratic(3.0e9, 1.5e9, -0.5e9, vctrl)
    assert tuning.kprime_per_volt(vctrl, frequency) == pytest.approx(exact_kprime(3.0e9, 1.5e9, -0.5e9, vctrl), rel=1e-9)


def test_ratio_of_known_quadratic():
    kprime = exact_kprime(4.0e9, 2.0e9, 1.0e9)
    expected = kprime.max() / kprime.min()
    assert tuning.kprime_ratio(VCTRL, quadratic(4.0e9, 2.0e9, 1.0e9)) == pytest.approx(expected, rel=1e-9)


def test_ratio_falling_and_rising_gain_alike():
    # K' rising from 0.2 to 0.8 /V, then the same K' falling
    kprime = np.linspace(0.2, 0.8, 41)
    fine = np.linspace(0.2, 0.5, 41)
    rising = np.exp(np.concatenate([[0], np.cumsum(0.5 * (kprime[1:] + kprime[:-1]) * np.diff(fine))]))
    falling = np.exp(np.concatenate([[0], np.cumsum(0.5 * (kprime[::-1][1:] + kprime[::-1][:-1]) * np.diff(fine))]))
    points = np.arange(0, 41, 10)
    assert tuning.kprime_ratio(fine[points], 4e9 * rising[points]) == pytest.approx(4.0, rel=0.03)
    assert tuning.kprime_ratio(fine[points], 4e9 * falling[points]) == pytest.approx(4.0, rel=0.03)


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        tuning.kprime_ratio(VCTRL, quadratic(6.0e9, -2.0e9, 0.0))
    with pytest.raises(ValueError):
        tuning.kprime_ratio(VCTRL, np.full(5, 4.8e9))


def test_garbled_window_fails():
    with pytest.raises(ValueError):
        tuning.kprime_per_volt(VCTRL, quadratic(4e9, 1e9, 0)[:4])
    with pytest.raises(ValueError):
        tuning.kprime_per_volt(VCTRL[::-1], quadratic(4e9, 1e9, 0))
    with pytest.raises(ValueError):
        tuning.kprime_per_volt(VCTRL, np.where(VCTRL > 0.3, np.nan, 4e9))
    with pytest.raises(ValueError):
        tuning.kprime_per_volt(VCTRL[:2], [4e9, 4.1e9])
    with pytest.raises(ValueError):
        tuning.kprime_per_volt(VCTRL, -quadratic(4e9, 1e9, 0))
    with pytest.raises(ValueError):
        tuning.kprime_per_volt([], [])


# Bands that serve the range

def test_serving_bands_meet_the_range():
    table = np.array([
        [2.0e9, 2.4e9],   # below
        [2.3e9, 2.5e9],   # touches 2.5 GHz
        [3.0e9, 3.4e9],   # inside
        [4.9e9, 5.5e9],   # straddles 5.0 GHz
        [5.0e9, 5.6e9],   # touches 5.0 GHz
        [5.1e9, 5.8e9],   # above
    ])
    assert tuning.serving_bands(table).tolist() == [1, 2, 3, 4]
    assert tuning.serving_bands(table, 3.5e9, 4.0e9).tolist() == []


def test_serving_bands_garbled_fails():
    with pytest.raises(ValueError):
        tuning.serving_bands([2.6e9, 2.8e9])
    with pytest.raises(ValueError):
        tuning.serving_bands([[2.6e9, np.nan]])
    with pytest.raises(ValueError):
        tuning.serving_bands([[2.6e9, 2.8e9]], 5e9, 2.5e9)


# Worst band

def test_worst_ratio_in_either_order():
    flat = 4.8e9 * np.exp(0.4 * (VCTRL - 0.35))
    bent = quadratic(4.0e9, 0.5e9, 3.0e9)
    ratio_bent = tuning.kprime_ratio(VCTRL, bent)
    assert ratio_bent > 1.5
    assert tuning.worst_kprime_ratio(VCTRL, np.array([flat, bent]), [0, 1]) == (pytest.approx(ratio_bent), 1)
    assert tuning.worst_kprime_ratio(VCTRL, np.array([bent, flat]), [0, 1]) == (pytest.approx(ratio_bent), 0)
    assert tuning.worst_kprime_ratio(VCTRL, np.array([bent, flat]), [1])[0] == pytest.approx(1.0, abs=2e-3)


def test_worst_ratio_needs_a_band():
    with pytest.raises(ValueError):
        tuning.worst_kprime_ratio(VCTRL, np.array([quadratic(4e9, 1e9, 0)]), [])


# Operating point

def test_operating_point_of_linear_bands():
    table = np.array([quadratic(4.0e9 + 0.4e9 * band, 1.6e9, 0.0) for band in range(4)])
    band, vctrl = tuning.operating_point(VCTRL, table, 4.797e9)
    # 4.797 GHz lies in bands 0 and 1 and nearer the middle of band 1
    assert band == 1
    assert vctrl == pytest.approx((4.797e9 - 4.4e9) / 1.6e9)
    band, vctrl = tuning.operating_point(VCTRL, table, 4.5e9)
    assert band == 0
    assert vctrl == pytest.approx(0.3125)


def test_operating_point_out_of_reach_fails():
    table = np.array([quadratic(4.0e9, 1.6e9, 0.0)])
    with pytest.raises(ValueError):
        tuning.operating_point(VCTRL, table, 5.0e9)
    with pytest.raises(ValueError):
        tuning.operating_point(VCTRL, table[:, ::-1], 4.5e9)

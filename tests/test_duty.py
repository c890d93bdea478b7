"""Duty measurement tests"""

import numpy as np
import pytest

from wachi import duty

PERIOD = 200e-12


def clock(share, period=PERIOD, periods=30, step=0.25e-12, edge=15e-12, delay=7e-12, vdd=0.7):
    """A trapezoid clock whose crossings of vdd/2 are share of each period apart."""
    rises = delay + period * np.arange(periods)
    falls = rises + share * period
    corners = np.column_stack([rises - edge / 2, rises + edge / 2, falls - edge / 2, falls + edge / 2]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], periods)
    time = np.arange(0, periods * period, step)
    return time, np.interp(time, corners, levels)


def test_known_duties():
    print("duty of a 40 % and a 60 % clock")
    for share in (0.4, 0.6, 0.5):
        time, volts = clock(share)
        assert duty.duty_pct(time, volts, 0.35, 1e-9, 5.5e-9) == pytest.approx(100 * share, abs=0.02)


def test_complement_reads_the_other_side():
    time, volts = clock(0.4)
    assert duty.duty_pct(time, 0.7 - volts, 0.35, 1e-9, 5.5e-9) == pytest.approx(60.0, abs=0.02)


def test_period_comes_from_the_clock():
    time, volts = clock(0.3, period=400e-12)
    assert duty.duty_pct(time, volts, 0.35, 0.0, 12e-9) == pytest.approx(30.0, abs=0.02)


def test_missing_clock_fails():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(ValueError):
        duty.duty_pct(time, np.full(time.size, 0.7), 0.35, 1e-9, 5e-9)


def test_short_window_fails():
    time, volts = clock(0.5)
    with pytest.raises(ValueError):
        duty.duty_pct(time, volts, 0.35, 1e-9, 1.5e-9)


def test_garbled_waveform_fails():
    time, volts = clock(0.5)
    volts[100] = np.nan
    with pytest.raises(ValueError):
        duty.duty_pct(time, volts, 0.35, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        duty.duty_pct(time[:-1], volts, 0.35, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        duty.duty_pct(time, volts, 0.35, 5e-9, 1e-9)


def test_glitch_in_a_period_fails():
    time, volts = clock(0.5)
    inside = (time > 2.0e-9 + 7e-12 + 30e-12) & (time < 2.0e-9 + 7e-12 + 40e-12)
    volts[inside] = 0.0
    with pytest.raises(ValueError):
        duty.duty_pct(time, volts, 0.35, 1e-9, 5e-9)


def test_farthest_from_half_in_both_orders():
    print("worst of 49.2 and 51.3 %")
    assert duty.farthest_from_half([49.2, 51.3]) == 51.3
    assert duty.farthest_from_half([51.3, 49.2]) == 51.3
    assert duty.farthest_from_half([48.1, 50.9]) == 48.1
    assert duty.farthest_from_half([50.9, 48.1]) == 48.1


def test_farthest_from_half_refuses_bad_input():
    for bad in ([], [50.0, float("nan")], [[49.0, 51.0]]):
        with pytest.raises(ValueError):
            duty.farthest_from_half(bad)

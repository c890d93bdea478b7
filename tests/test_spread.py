"""Spread measurement from reference-cycle phases"""

import numpy as np
import pytest

from wachi import spread

T_REF = 1 / 250e6
CHANNEL_HZ = 19.1875 / T_REF
PERIOD_CYCLES = 2 ** 20 / 132


def ring(depth, cycles, period_cycles=PERIOD_CYCLES, start=0.0, jitter_s=0.0, up=False):
    """Phases at each reference edge of a ring swept by a triangle from the channel down by depth (or up)."""
    steps = 16
    fine = np.arange(cycles * steps + 1) / steps
    position = (fine / period_cycles + start) % 1.0
    triangle = 1 - np.abs(1 - 2 * position)
    frequency = CHANNEL_HZ * (1 + (depth if up else -depth) * triangle)
    increments = (frequency[1:] + frequency[:-1]) / 2 * T_REF / steps
    phases = np.concatenate(([0.0], np.cumsum(increments)))[::steps]
    if jitter_s:
        phases = phases + CHANNEL_HZ * jitter_s * np.random.default_rng(3).standard_normal(phases.size)
    return np.arange(cycles + 1) * T_REF, phases


def test_triangle_of_half_a_percent():
    result = spread.measure(*ring(0.005, 24000))
    assert result.depth == pytest.approx(0.005, rel=0.01)
    assert result.rate_hz == pytest.approx(250e6 / PERIOD_CYCLES, rel=0.005)
    assert result.peak_hz == pytest.approx(CHANNEL_HZ, rel=2e-5)
    assert result.mean_hz == pytest.approx(CHANNEL_HZ * (1 - 0.0025), rel=2e-5)
    assert result.periods == 2


def test_half_the_depth_and_twice_the_rate_are_seen():
    result = spread.measure(*ring(0.0025, 24000, PERIOD_CYCLES / 2))
    assert result.depth == pytest.approx(0.0025, rel=0.01)
    assert abs(result.depth / 0.005 - 1) > 0.4
    assert result.rate_hz == pytest.approx(2 * 250e6 / PERIOD_CYCLES, rel=0.005)
    assert result.periods == 5


def test_up_spread_sits_above_the_channel():
    down, up = spread.measure(*ring(0.005, 24000)), spread.measure(*ring(0.005, 24000, up=True))
    assert down.peak_hz == pytest.approx(CHANNEL_HZ, rel=2e-5)
    assert up.trough_hz == pytest.approx(CHANNEL_HZ, rel=2e-5)
    assert up.mean_hz / CHANNEL_HZ - 1 == pytest.approx(0.0025, rel=0.01)
    assert down.mean_hz / CHANNEL_HZ - 1 == pytest.approx(-0.0025, rel=0.01)


@pytest.mark.parametrize("start", [0.0, 0.25, 0.5, 0.8])
def test_any_start_of_the_triangle_gives_the_same_spread(start):
    result = spread.measure(*ring(0.005, 26000, start=start))
    assert result.depth == pytest.approx(0.005, rel=0.01)
    assert result.rate_hz == pytest.approx(250e6 / PERIOD_CYCLES, rel=0.005)
    assert result.mean_hz == pytest.approx(CHANNEL_HZ * (1 - 0.0025), rel=2e-5)


def test_jitter_of_a_picosecond_moves_the_depth_little():
    result = spread.measure(*ring(0.005, 24000, jitter_s=1e-12))
    assert result.depth == pytest.approx(0.005, rel=0.02)


def test_fewer_than_two_periods_fail():
    with pytest.raises(ValueError, match="fewer than 2"):
        spread.measure(*ring(0.005, 14000))


def test_a_ring_without_spread_fails():
    with pytest.raises(ValueError, match="swings"):
        spread.measure(*ring(0.0, 24000))


@pytest.mark.parametrize("garble", ["nan", "short", "length", "order", "window"])
def test_garbled_input_fails(garble):
    times, phases = ring(0.005, 24000)
    window = 32
    if garble == "nan":
        phases[100] = np.nan
    elif garble == "short":
        times, phases = times[:100], phases[:100]
    elif garble == "length":
        phases = phases[:-1]
    elif garble == "order":
        times[50], times[51] = times[51], times[50]
    else:
        window = 0
    with pytest.raises(ValueError):
        spread.measure(times, phases, window)

"""Tests of the closed-loop and spur arithmetic"""

import numpy as np
import pytest

from wachi import loop_response as lr

GRID = np.logspace(4, 9, 4000)


@pytest.mark.parametrize("damping", [0.4, 0.707, 1.2])
def test_second_order_bandwidth_and_peaking(damping):
    print(f"second-order loop, damping {damping}")
    response = lr.second_order(5e6, damping)(GRID)
    assert lr.bandwidth_hz(GRID, response) == pytest.approx(lr.second_order_bandwidth_hz(5e6, damping), rel=2e-3)
    assert lr.peaking_db(GRID, response) == pytest.approx(lr.second_order_peaking_db(damping), abs=5e-3)


def test_second_order_textbook_values():
    print("damping 0.707: 2.06 times the natural frequency, 2.1 dB")
    assert lr.second_order_bandwidth_hz(1.0, 1 / np.sqrt(2)) == pytest.approx(2.058, abs=1e-3)
    assert lr.second_order_peaking_db(1 / np.sqrt(2)) == pytest.approx(2.09, abs=0.01)


def test_refine_bandwidth_matches_closed_form():
    print("root-found -3 dB point")
    response = lr.second_order(3e6, 0.9)
    exact = lr.second_order_bandwidth_hz(3e6, 0.9)
    assert lr.refine_bandwidth(response, exact / 2, exact * 2) == pytest.approx(exact, rel=1e-6)


def test_bandwidth_rejects_bad_input():
    print("missing or garbled responses")
    response = lr.second_order(5e6, 0.7)(GRID)
    with pytest.raises(ValueError):
        lr.bandwidth_hz(GRID[:100], response[:100])
    with pytest.raises(ValueError):
        lr.bandwidth_hz(GRID, response[:-1])
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        lr.peaking_db(GRID, garbled)
    with pytest.raises(ValueError):
        lr.bandwidth_hz(GRID[::-1], response)


def test_discrete_response_of_first_order_map():
    print("x[k+1] = a x[k] + b u[k]")
    a, b = 0.8, 0.2
    value = lr.discrete_response([[a]], [b], [1.0], 1e3, 4e-9)
    assert abs(value) == pytest.approx(1.0, abs=1e-6)
    nyquist = lr.discrete_response([[a]], [b], [1.0], 125e6, 4e-9)
    assert nyquist.real == pytest.approx(b / (-1 - a), rel=1e-9)
    with pytest.raises(ValueError):
        lr.discrete_response([[a, 0]], [b], [1.0], 1e3, 4e-9)


def tone(amplitudes, frequencies, count, rate):
    k = np.arange(count)
    return sum(a * np.sin(2 * np.pi * f * k / rate) for a, f in zip(amplitudes, frequencies))


def test_largest_spur_known_tone_in_both_orders():
    print("two tones of unequal size, swapped")
    rate, carrier, period = 250e6, 5e9, 64
    small, large = 0.1e-12, 0.4e-12
    f1, f2 = rate / period * 3, rate / period * 7
    beta = 2 * np.pi * carrier * large
    for amplitudes, where in (((small, large), f2), ((large, small), f1)):
        deviation = tone(amplitudes, (f1, f2), 8 * period, rate)
        spur, frequency = lr.largest_spur_dbc(deviation, rate, carrier, period)
        assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.01)
        assert frequency == pytest.approx(where)


def test_spur_rejects_short_or_garbled_record():
    print("short and garbled records")
    with pytest.raises(ValueError):
        lr.largest_spur_dbc(np.zeros(10), 250e6, 5e9, 64)
    with pytest.raises(ValueError):
        lr.largest_spur_dbc(np.zeros(128), 250e6, 5e9, 64)
    bad = tone((1e-12,), (250e6 / 8,), 128, 250e6)
    bad[3] = np.inf
    with pytest.raises(ValueError):
        lr.largest_spur_dbc(bad, 250e6, 5e9, 64)


def test_pattern_jitter_counts_only_the_band():
    print("rms of tones inside and outside the band")
    rate, period = 250e6, 4096
    inside, outside = 1e-12, 3e-12
    deviation = tone((inside, outside), (rate / period * 40, rate / period * 2), 2 * period, rate)
    # 2.4 MHz lies inside, 122 kHz outside a band from 1 to 100 MHz
    assert lr.pattern_jitter_s(deviation, rate, period, 1e6, 1e8) == pytest.approx(inside / np.sqrt(2), rel=1e-6)


def test_tone_density_keeps_the_power():
    print("tones spread onto a log grid")
    rate, period, carrier = 250e6, 1024, 5e9
    deviation = tone((1e-12, 2e-12), (rate / period * 5, rate / period * 100), 4 * period, rate)
    grid = np.logspace(4, 8, 401)
    density = lr.tone_density(deviation, rate, carrier, period, grid)
    edges = np.sqrt(grid[1:] * grid[:-1])
    edges = np.concatenate([[grid[0] ** 2 / edges[0]], edges, [grid[-1] ** 2 / edges[-1]]])
    power = np.sum(density * np.diff(edges))
    beta1, beta2 = 2 * np.pi * carrier * 1e-12, 2 * np.pi * carrier * 2e-12
    assert power == pytest.approx((beta1 ** 2 + beta2 ** 2) / 2, rel=1e-9)


def test_resistor_noise_through_the_ring():
    print("4kTR of 10 kOhm at 300 K into a ring of 2.8 GHz/V")
    low = lr.resistor_s_phi(1e3, 10e3, 29e-12, 1e-12, 2.8e9, 300.0)
    expected = 4 * 1.380649e-23 * 300 * 10e3 * (29 / 30) ** 2 * (2.8e9 / 1e3) ** 2
    assert low == pytest.approx(expected, rel=1e-4)
    pole = 1 / (2 * np.pi * 10e3 * 29e-12 * 1e-12 / 30e-12)
    high = lr.resistor_s_phi(100 * pole, 10e3, 29e-12, 1e-12, 2.8e9, 300.0)
    assert high == pytest.approx(expected * (29 / 30) ** -2 * (29 / 30) ** 2 / (1 + 100 ** 2) / (100 * pole / 1e3) ** 2, rel=1e-3)
    with pytest.raises(ValueError):
        lr.resistor_s_phi(-1.0, 10e3, 29e-12, 1e-12, 2.8e9, 300.0)

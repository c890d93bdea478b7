"""Measurement tests"""

import numpy as np
import pytest

from wachi import measure

F_REF = 250e6
RATIO = 19.1875
PERIOD = 1 / (RATIO * F_REF)


def square(frequency, duration, step=0.5e-12, delay=0.0, vdd=0.7):
    time = np.arange(0, duration, step)
    phase = (time - delay) * frequency
    return time, np.where(np.mod(phase, 1.0) < 0.5, vdd, 0.0)


def clock_edges(cycles, modulation=None, start=1e-9):
    count = int(round(cycles * RATIO))
    edges = start + PERIOD * np.arange(count)
    if modulation is not None:
        edges = edges + modulation(edges)
    return edges


# Edges and frequency

def test_edge_times_interpolates_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    assert measure.edge_times(time, volts, 0.35) == pytest.approx([0.5])
    assert measure.edge_times(time, volts, 0.35, rising=False) == pytest.approx([2.5])


def test_frequency_of_known_square():
    time, volts = square(4.797e9, 5e-9)
    assert measure.frequency_hz(time, volts, 0.35) == pytest.approx(4.797e9, rel=1e-3)
    time, volts = square(2.4e9, 5e-9)
    assert measure.frequency_hz(time, volts, 0.35) == pytest.approx(2.4e9, rel=1e-3)


def test_frequency_needs_edges():
    time, volts = square(1e9, 2e-9)
    with pytest.raises(ValueError):
        measure.frequency_hz(time, volts, 0.35)
    with pytest.raises(ValueError):
        measure.frequency_hz(time, np.zeros_like(time), 0.35)


def test_last_period_frequency_takes_the_last_period():
    time, volts = square(2.5e9, 1.35e-9, delay=0.1e-9)
    assert measure.last_period_frequency_hz(time, volts, 0.35, 0.0, rising=False) == pytest.approx(2.5e9, rel=2e-3)
    slower = np.where(time < 0.9e-9, volts, square(2.0e9, 1.35e-9, delay=-0.05e-9)[1])
    assert measure.last_period_frequency_hz(time, slower, 0.35, 0.0, rising=False) == pytest.approx(2.0e9, rel=2e-3)


def test_last_period_frequency_needs_a_crossing_before_the_period():
    time, volts = square(2.5e9, 1.35e-9, delay=0.1e-9)
    assert measure.last_period_frequency_hz(time, volts, 0.35, 0.0) == pytest.approx(2.5e9, rel=2e-3)
    with pytest.raises(ValueError):
        measure.last_period_frequency_hz(time, volts, 0.35, 0.55e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.edge_times([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.edge_times([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(ValueError):
        measure.edge_times([], [], 0.5)


# Band overlap

def test_overlap_of_known_bands():
    f_low = np.array([2.0, 2.2, 2.4])
    f_high = np.array([2.25, 2.45, 2.65])
    assert measure.band_overlap_pct(f_low, f_high) == pytest.approx(20.0)


def test_overlap_picks_worst_pair_in_either_order():
    f_low = np.array([2.0, 2.2, 2.45])
    f_high = np.array([2.25, 2.5, 2.75])
    assert measure.band_overlap_pct(f_low, f_high) == pytest.approx(100 * 0.05 / 0.3)
    assert measure.band_overlap_pct([2.0, 2.15, 2.4], [2.3, 2.45, 2.7]) == pytest.approx(100 * 0.05 / 0.3)


def test_overlap_gap_is_negative():
    assert measure.band_overlap_pct([2.0, 2.3], [2.2, 2.5]) == pytest.approx(-50.0)


def test_overlap_rejects_bad_bands():
    with pytest.raises(ValueError):
        measure.band_overlap_pct([2.0], [2.2])
    with pytest.raises(ValueError):
        measure.band_overlap_pct([2.0, 2.2], [2.2])
    with pytest.raises(ValueError):
        measure.band_overlap_pct([2.2, 2.3], [2.0, 2.5])
    with pytest.raises(ValueError):
        measure.band_overlap_pct([2.0, np.nan], [2.2, 2.5])


# Lock error

def test_lock_error_of_clean_clock_is_zero():
    edges = clock_edges(40)
    assert measure.lock_error_ps(edges, F_REF, RATIO) == pytest.approx(0.0, abs=1e-6)


def test_lock_error_of_one_late_edge():
    edges = clock_edges(40)
    edges[-30] += 4e-12
    error = measure.lock_error_ps(edges, F_REF, RATIO)
    count = measure.window(edges, edges[-1] - 20 / F_REF, edges[-1]).size
    assert error == pytest.approx(4.0 * (1 - 1 / count), rel=1e-6)
    edges[-30] -= 8e-12
    assert measure.lock_error_ps(edges, F_REF, RATIO) == pytest.approx(error, rel=1e-6)


def test_lock_error_sees_sine_amplitude():
    edges = clock_edges(60, lambda t: 3e-12 * np.sin(2 * np.pi * 12.5e6 * t))
    assert measure.lock_error_ps(edges, F_REF, RATIO) == pytest.approx(3.0, rel=0.05)


def test_lock_error_sees_wrong_frequency():
    edges = clock_edges(40)
    stretched = edges[0] + (edges - edges[0]) * (1 + 2e-4)
    assert measure.lock_error_ps(stretched, F_REF, RATIO) > 5.0


def test_lock_error_looks_only_at_last_cycles():
    edges = clock_edges(60)
    edges[:100] += 50e-12
    assert measure.lock_error_ps(edges, F_REF, RATIO) == pytest.approx(0.0, abs=1e-6)


def test_lock_error_fails_on_missing_edge():
    edges = np.delete(clock_edges(40), -25)
    with pytest.raises(ValueError):
        measure.lock_error_ps(edges, F_REF, RATIO)
    with pytest.raises(ValueError):
        measure.lock_error_ps([], F_REF, RATIO)


# Reference spur

def spur_of(amplitude, frequency=F_REF):
    edges = clock_edges(40, lambda t: amplitude * np.sin(2 * np.pi * frequency * t + 0.3))
    return measure.ref_spur_dbc(edges, F_REF, RATIO)


def test_spur_of_known_phase_tone():
    beta = 2 * np.pi * 0.1e-12 / PERIOD
    assert spur_of(0.1e-12) == pytest.approx(20 * np.log10(beta / 2), abs=0.1)


def test_spur_doubles_with_amplitude():
    assert spur_of(0.2e-12) - spur_of(0.1e-12) == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_fractional_tone_and_trend():
    edges = clock_edges(40, lambda t: 2e-12 * np.sin(2 * np.pi * F_REF / 16 * t) + 0.2e-12 * t / 160e-9 + 0.1e-12 * np.sin(2 * np.pi * F_REF * t))
    beta = 2 * np.pi * 0.1e-12 / PERIOD
    assert measure.ref_spur_dbc(edges, F_REF, RATIO) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_spur_fails_without_edges():
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(clock_edges(2), F_REF, RATIO)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(clock_edges(40), F_REF, RATIO, cycles=10)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(np.delete(clock_edges(40), -5), F_REF, RATIO)


# Power and pulses

def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 20e-3)
    assert measure.average_power_mw(time, current, 0.7, 0, 5e-9) == pytest.approx(7.0, rel=1e-3)
    assert measure.average_power_mw(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(14.0, rel=1e-3)


def test_average_power_window_must_lie_inside():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, np.ones_like(time), 0.7, 5e-9, 20e-9)


def test_count_pulses_in_window():
    time, volts = square(1e9, 10e-9)
    assert measure.count_pulses(time, volts, 0.35, 2.1e-9, 6.1e-9) == 4
    assert measure.count_pulses(time, np.zeros_like(time), 0.35, 0, 9e-9) == 0


# Step response and agreement

def test_pattern_response_removes_a_repeating_pattern():
    cycles = np.arange(24)
    pattern = np.array([1.5, -0.5, 0.25, -1.25])[cycles % 4]
    decay = np.where(cycles < 16, 8.0 * 0.7 ** cycles, 0.0)
    errors = -9.0 + pattern + decay
    assert measure.settled_pattern(errors, 4) == pytest.approx(-9.0 + pattern)
    assert measure.pattern_response(errors, 4) == pytest.approx(decay, abs=1e-12)
    assert measure.pattern_response(-errors, 4) == pytest.approx(-decay, abs=1e-12)
    # a pattern read a cycle out of step leaves it in the response
    assert np.max(np.abs(measure.pattern_response(errors, 3) - decay)) > 1.0


def test_pattern_response_of_a_length_not_a_multiple_of_the_period():
    cycles = np.arange(31)
    pattern = np.sin(2 * np.pi * cycles * 3 / 16)
    decay = np.where(cycles < 15, -4.0 * 0.8 ** cycles, 0.0)
    assert measure.pattern_response(pattern + decay, 16) == pytest.approx(decay, abs=1e-12)


def test_pattern_response_needs_a_longer_series():
    with pytest.raises(ValueError):
        measure.pattern_response([1.0, 2.0], 2)
    with pytest.raises(ValueError):
        measure.pattern_response([1.0, np.nan, 0.0], 1)
    with pytest.raises(ValueError):
        measure.pattern_response([1.0, 2.0, 3.0], 1.5)
    with pytest.raises(ValueError):
        measure.pattern_response(np.ones((3, 3)), 1)


def test_agreement_of_known_responses():
    measured = np.array([10.0, 5.0, 2.0, 0.0])
    assert measure.agreement_pct(measured, measured) == 0
    assert measure.agreement_pct(measured, measured * 0.5) == pytest.approx(50.0)
    assert measure.agreement_pct(-measured, -measured * 0.9) == pytest.approx(10.0)


def test_agreement_picks_largest_difference_in_either_place():
    measured = np.array([10.0, 5.0, 2.0, 0.0])
    early = measured + np.array([0.0, 3.0, 1.0, 0.0])
    late = measured + np.array([0.0, 1.0, -3.0, 0.0])
    assert measure.agreement_pct(measured, early) == pytest.approx(30.0)
    assert measure.agreement_pct(measured, late) == pytest.approx(30.0)
    assert measure.agreement_pct(measured, -measured) == pytest.approx(200.0)


def test_agreement_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.agreement_pct([10.0, 5.0], [10.0, 5.0, 1.0])
    with pytest.raises(ValueError):
        measure.agreement_pct([0.0, 5.0, 1.0], [0.0, 5.0, 1.0])
    with pytest.raises(ValueError):
        measure.agreement_pct([10.0, np.inf], [10.0, 1.0])


def test_mean_frequency_of_clean_edges():
    edges = 1e-9 + np.arange(20) / 4.8e9
    assert measure.mean_frequency_hz(edges) == pytest.approx(4.8e9, rel=1e-9)


def test_mean_frequency_keeps_a_kicked_period():
    periods = np.full(19, 1 / 4.8e9)
    periods[4] -= 2.5e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    expected = 19 / (19 / 4.8e9 - 2.5e-12)
    assert measure.mean_frequency_hz(edges) == pytest.approx(expected, rel=1e-9)
    assert measure.mean_frequency_hz(edges) > 4.8e9 * (1 + 5e-4)


def test_mean_frequency_sees_slow_and_fast_alike():
    for frequency in (4.7e9, 4.9e9):
        edges = np.arange(12) / frequency
        assert measure.mean_frequency_hz(edges) == pytest.approx(frequency, rel=1e-9)


def test_mean_frequency_rejects_bad_edges():
    with pytest.raises(ValueError):
        measure.mean_frequency_hz(np.arange(2) * 1e-10)
    with pytest.raises(ValueError):
        measure.mean_frequency_hz(np.array([0, 1, 2, 1.5, 4, 5]) * 1e-10)
    with pytest.raises(ValueError):
        measure.mean_frequency_hz(np.array([0, 1, 2, 3, np.nan, 5]) * 1e-10)
    with pytest.raises(ValueError):
        measure.mean_frequency_hz(np.ones((3, 3)))


def test_settling_of_a_known_decay_under_a_ripple():
    cycles = np.arange(40)
    ripple = 1.5e-12 * np.sin(2 * np.pi * cycles * 3 / 16)
    stepped = ripple + 10e-12 * 0.8 ** cycles
    # 0.8 ** 10 = 0.107 and 0.8 ** 11 = 0.086
    assert measure.settling_cycles(stepped, ripple, 10e-12) == 11
    assert measure.settling_cycles(-stepped, -ripple, -10e-12) == 11
    assert measure.settling_cycles(stepped, ripple, 10e-12, fraction=0.2) == 8


def test_settling_sees_a_late_excursion_in_either_place():
    steady = np.zeros(30)
    early, late = steady.copy(), steady.copy()
    early[[0, 5]] = [10e-12, 3e-12]
    late[[0, 20]] = [10e-12, -3e-12]
    assert measure.settling_cycles(early, steady, 10e-12) == 6
    assert measure.settling_cycles(late, steady, 10e-12) == 21


def test_settling_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.settling_cycles(np.ones(5), np.ones(4), 1.0)
    with pytest.raises(ValueError):
        measure.settling_cycles(np.array([1.0, np.nan, 0]), np.zeros(3), 1.0)
    with pytest.raises(ValueError):
        measure.settling_cycles(np.ones(5), np.zeros(5), 0.0)
    assert measure.settling_cycles(np.linspace(1, 0.5, 10), np.zeros(10), 1.0) == 10


def test_time_average_ignores_where_the_points_fall():
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.001e-9, 4e-9, 4)])
    values = np.where(time <= 1e-9, 0.3, 0.6)
    # 1 ns at 0.3 V and 3 ns at 0.6 V, nearly all points in the first
    assert measure.time_average(time, values, 0, 4e-9) == pytest.approx((0.3 + 3 * 0.6) / 4, rel=1e-3)
    assert measure.time_average(time, values, 2e-9, 4e-9) == pytest.approx(0.6)


def test_time_average_of_a_ramp_in_either_half():
    time = np.linspace(0, 1, 11)
    assert measure.time_average(time, 2 * time, 0, 0.5) == pytest.approx(0.5)
    assert measure.time_average(time, 2 * time, 0.5, 1) == pytest.approx(1.5)


def test_time_average_rejects_bad_windows():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.time_average(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        measure.time_average(time, time, 0.6, 0.4)
    with pytest.raises(ValueError):
        measure.time_average(time, np.full(11, np.nan), 0, 1)


def test_paired_passes_good_series_and_refuses_bad_ones():
    first, second = measure.paired([1, 2, 3], [4.0, 5.0, 6.0], 3, "series")
    assert first.dtype == float and np.array_equal(second, [4.0, 5.0, 6.0])
    with pytest.raises(ValueError):
        measure.paired([1, 2], [1, 2], 3, "series")
    with pytest.raises(ValueError):
        measure.paired([1, 2, 3], [1, 2], 2, "series")
    with pytest.raises(ValueError):
        measure.paired([[1, 2], [3, 4]], [[1, 2], [3, 4]], 2, "series")
    with pytest.raises(ValueError):
        measure.paired([1, np.inf, 3], [1, 2, 3], 2, "series")


def test_edge_offsets_sign_and_size():
    references = np.arange(5) * 4e-9 + 1e-9
    edges = np.array([5e-9 - 0.7e-9, 9e-9 + 0.2e-9, 13e-9 - 0.05e-9])
    offsets = measure.edge_offsets(edges, references)
    assert offsets == pytest.approx([-0.7e-9, 0.2e-9, -0.05e-9], abs=1e-15)


def test_edge_offsets_pick_the_nearest_reference_in_either_order():
    references = np.array([0.0, 4e-9, 8e-9])
    assert measure.edge_offsets([3.9e-9, 0.1e-9], references) == pytest.approx([-0.1e-9, 0.1e-9], abs=1e-15)
    assert measure.edge_offsets([0.1e-9, 3.9e-9], references) == pytest.approx([0.1e-9, -0.1e-9], abs=1e-15)


def test_edge_offsets_reject_bad_input():
    references = np.array([0.0, 4e-9, 8e-9])
    with pytest.raises(ValueError):
        measure.edge_offsets([], references)
    with pytest.raises(ValueError):
        measure.edge_offsets([1e-9], [0.0])
    with pytest.raises(ValueError):
        measure.edge_offsets([np.nan], references)
    with pytest.raises(ValueError):
        measure.edge_offsets([1e-9], [4e-9, 0.0])
    with pytest.raises(ValueError):
        measure.edge_offsets([20e-9], references)


def test_drift_cancels_the_pattern_and_keeps_its_sign():
    cycles = np.arange(20)
    pattern = 1.5 * np.sin(2 * np.pi * cycles / 16) + 0.7 * (cycles % 16 == 5)
    for slope in (0.05, -0.05):
        assert measure.drift_per_cycle(pattern + slope * cycles, 16) == pytest.approx(slope, rel=1e-9)
    assert measure.drift_per_cycle(pattern, 16) == pytest.approx(0.0, abs=1e-12)
    # a one-cycle period sees the pattern as drift
    assert abs(measure.drift_per_cycle(pattern, 1)) > 0.01


def test_drift_needs_a_pair_and_finite_samples():
    with pytest.raises(ValueError):
        measure.drift_per_cycle(np.zeros(16), 16)
    with pytest.raises(ValueError):
        measure.drift_per_cycle([0.0, np.nan, 1.0], 1)
    with pytest.raises(ValueError):
        measure.drift_per_cycle(np.zeros(20), 2.5)
    with pytest.raises(ValueError):
        measure.drift_per_cycle(np.zeros((4, 5)), 1)

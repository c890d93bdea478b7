"""Lock error and frequency from reference-cycle phases"""

import numpy as np
import pytest

from wachi import cycle_measure

T_REF = 1 / 250e6


def ring(channel_n, cycles, ahead_s=None, relative=0.0):
    frequency = channel_n / T_REF * (1 + relative)
    times = np.arange(cycles) * T_REF
    phases = frequency * times
    if ahead_s is not None:
        phases = phases + np.asarray(ahead_s) * frequency
    return times, phases, np.full(cycles, frequency)


def test_clean_ring_has_no_lock_error():
    assert cycle_measure.lock_error_s(*ring(19.1875, 40), 19.1875) < 1e-18


def test_one_late_edge_gives_its_deviation_from_the_mean():
    ahead = np.zeros(40)
    ahead[-5] = -3e-12
    error = cycle_measure.lock_error_s(*ring(19.1875, 40, ahead), 19.1875)
    assert error == pytest.approx(3e-12 * 20 / 21, rel=1e-6)


def test_only_the_last_cycles_count():
    ahead = np.zeros(60)
    ahead[5] = 8e-12
    assert cycle_measure.lock_error_s(*ring(10.0625, 60, ahead), 10.0625) < 1e-18


def test_larger_of_two_deviations_is_taken_in_either_order():
    for late, early in ((-2e-12, 5e-12), (5e-12, -2e-12)):
        ahead = np.zeros(40)
        ahead[-10], ahead[-3] = late, early
        error = cycle_measure.lock_error_s(*ring(19.1875, 40, ahead), 19.1875)
        assert 4.5e-12 < error < 5.2e-12


def test_frequency_error_has_sign_and_size():
    assert cycle_measure.frequency_error(ring(19.1875, 17, relative=5e-3)[1], 19.1875) == pytest.approx(5e-3, rel=1e-9)
    assert cycle_measure.frequency_error(ring(10.0625, 17, relative=-5e-4)[1], 10.0625) == pytest.approx(-5e-4, rel=1e-9)


def test_frequency_error_against_the_wrong_channel_is_large():
    assert cycle_measure.frequency_error(ring(19.1875, 17)[1], 19.0) == pytest.approx(0.1875 / 19, rel=1e-9)


def test_ring_far_off_the_channel_is_refused():
    times, phases, frequencies = ring(19.1875, 40, relative=2.0)
    with pytest.raises(ValueError):
        cycle_measure.lock_error_s(times, phases, frequencies, 19.1875)


@pytest.mark.parametrize("phases", [[], [1.0, 2.0], [0.0, np.nan, 2.0, 3.0]])
def test_short_or_garbled_phases_are_refused(phases):
    with pytest.raises(ValueError):
        cycle_measure.frequency_error(phases, 19.1875)


def test_mismatched_lengths_are_refused():
    times, phases, frequencies = ring(19.1875, 30)
    with pytest.raises(ValueError):
        cycle_measure.lock_error_s(times[:-1], phases, frequencies, 19.1875)


# Cycle from which a condition holds to the end

def test_held_from_gives_the_index_after_the_last_miss():
    passing = np.array([False, True, False, True, True, True])
    assert cycle_measure.held_from(passing, 2) == 3
    assert cycle_measure.held_from(passing[::-1], 1) is None


def test_held_from_needs_the_tail_to_last():
    passing = np.array([False] * 4 + [True] * 6)
    assert cycle_measure.held_from(passing, 6) == 4
    assert cycle_measure.held_from(passing, 7) is None


def test_held_from_a_run_that_always_holds_is_zero():
    assert cycle_measure.held_from(np.ones(8, dtype=bool), 8) == 0


@pytest.mark.parametrize("passing", [np.array([1, 0, 1]), np.ones((2, 2), dtype=bool), np.array([])])
def test_held_from_garbled_or_missing_input_is_refused(passing):
    with pytest.raises(ValueError):
        cycle_measure.held_from(passing, 1)

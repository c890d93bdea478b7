"""Divider count tests"""

import numpy as np
import pytest

from wachi import counting

PERIOD = 100e-12
DELAY = 37e-12


def clock(cycles, start=0.0, drift=0.0):
    index = np.arange(cycles)
    return start + PERIOD * index * (1 + drift * index / cycles)


def divider(clock_edges, ratios, first=5):
    """Output edges a fixed delay after every ratio-th clock edge."""
    positions = first + np.concatenate([[0], np.cumsum(ratios)])
    return clock_edges[positions] + DELAY


# Cycle lengths

def test_cycle_lengths_of_a_clean_divider():
    edges = clock(400)
    print("ratio 10 and 20 on a 10 GHz clock")
    assert counting.cycle_lengths(edges, divider(edges, [10] * 5)) == pytest.approx([10] * 5)
    assert counting.cycle_lengths(edges, divider(edges, [20] * 5)) == pytest.approx([20] * 5)


def test_cycle_lengths_follow_a_drifting_clock():
    edges = clock(400, drift=0.2)
    assert counting.cycle_lengths(edges, divider(edges, [13] * 8)) == pytest.approx([13] * 8, abs=0.01)


def test_phase_outside_the_clock_raises():
    edges = clock(100)
    with pytest.raises(ValueError):
        counting.clock_phase(edges, [edges[-1] + PERIOD])


# Expected ratios

def test_change_in_mid_cycle_acts_from_the_next_edge():
    out = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert counting.expected_ratios(out, 19, [(1.5, 20)]).tolist() == [19, 19, 20, 20]
    assert counting.expected_ratios(out, 20, [(2.5, 19), (0.5, 13)]).tolist() == [20, 13, 13, 19]


# Count errors

def test_correct_divider_has_no_errors():
    edges = clock(400)
    ratios = [19, 19, 20, 19, 20]
    out = divider(edges, ratios)
    changes = [(out[1] + 9 * PERIOD, 20), (out[2] + 10 * PERIOD, 19), (out[3] + 9 * PERIOD, 20)]
    print("19 and 20 changed in mid-cycle")
    assert counting.count_errors(edges, out, out[-1], 19, changes) == 0


def test_swallow_missed_counts_high_and_is_an_error():
    edges = clock(400)
    out = divider(edges, [10, 10, 9, 10, 9])
    assert counting.count_errors(edges, out, out[-1], 10) == 2


def test_missed_input_edge_counts_low_and_is_an_error():
    edges = clock(400)
    out = divider(edges, [10, 11, 10, 10])
    assert counting.count_errors(edges, out, out[-1], 10) == 1


def test_change_taken_one_cycle_early_is_an_error():
    edges = clock(400)
    out = divider(edges, [19, 20, 20, 20])
    changes = [(out[1] + 9 * PERIOD, 20)]
    assert counting.count_errors(edges, out, out[-1], 19, changes) == 1


def test_stopped_divider_counts_its_missing_cycles():
    edges = clock(400)
    out = divider(edges, [10, 10])
    stop = out[-1] + 35 * PERIOD
    assert counting.count_errors(edges, out, stop, 10) == 3
    assert counting.count_errors(edges, out, out[-1] + 9 * PERIOD, 10) == 0


def test_half_period_wander_is_an_error():
    edges = clock(400)
    out = divider(edges, [10] * 4)
    out[2] += 0.5 * PERIOD
    assert counting.count_errors(edges, out, out[-1], 10) == 2


# Garbled input

def test_garbled_edges_raise():
    edges = clock(100)
    with pytest.raises(ValueError):
        counting.cycle_lengths(edges, [2e-9])
    with pytest.raises(ValueError):
        counting.cycle_lengths(edges, [3e-9, 2e-9, 4e-9])
    with pytest.raises(ValueError):
        counting.cycle_lengths(edges, [1e-9, np.nan, 3e-9])
    with pytest.raises(ValueError):
        counting.cycle_lengths([], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        counting.count_errors(edges, [1e-9, 2e-9], 1.5e-9, 10)

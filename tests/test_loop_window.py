"""Where the loop bench starts its lock window, from the model's step response"""

import numpy as np
import pytest

from benches import loop


def decaying(amplitude, cycles, length):
    """A step response that decays by e every `cycles` cycles."""
    return amplitude * np.exp(-np.arange(length) / cycles)


def drift(response, start):
    return abs(np.mean(response[start + loop.PATTERN:start + loop.WINDOW] - response[start:start + loop.WINDOW - loop.PATTERN]) / loop.PATTERN)


def test_window_starts_where_the_model_stops_drifting():
    response = decaying(-5e-12, 7.5, loop.SETTLE_LONGEST + loop.WINDOW)
    start = loop.window_start(response, 16)
    limit = loop.DRIFT_SHARE * loop.DRIFT_LIMIT
    # One cycle past the first start from 16 on whose window drifts less than the share of the limit
    assert drift(response, 16) >= limit
    assert drift(response, start - 1) < limit <= drift(response, start - 2)
    assert 16 < start < loop.SETTLE_LONGEST


def test_settled_response_keeps_its_start():
    response = decaying(-5e-12, 2.0, loop.SETTLE_LONGEST + loop.WINDOW)
    assert loop.window_start(response, 16) == 16
    assert loop.window_start(response, 9) == 9


def test_a_response_that_never_settles_stops_at_the_longest_start():
    ramp = -0.05e-12 * np.arange(loop.SETTLE_LONGEST + loop.WINDOW)
    assert loop.window_start(ramp, 16) == loop.SETTLE_LONGEST
    # The sign of the drift does not matter
    assert loop.window_start(-ramp, 16) == loop.SETTLE_LONGEST


def test_a_short_response_is_refused():
    with pytest.raises(ValueError):
        loop.window_start(np.zeros(loop.SETTLE_LONGEST + loop.WINDOW - 1), 16)
    with pytest.raises(ValueError):
        loop.window_start(np.full(loop.SETTLE_LONGEST + loop.WINDOW, np.nan), 16)

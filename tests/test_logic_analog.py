"""Logic bench's analog side tests"""

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from benches.logic.analog import straight_ends, tap_phases


def test_straight_ends_keep_the_curve_inside():
    vctrl = np.array([0.30, 0.33, 0.36])
    curve = PchipInterpolator(vctrl, np.array([0.97, 1.0, 1.02]))
    shape = straight_ends(curve, 0.30, 0.36)
    inside = np.linspace(0.30, 0.36, 7)
    assert shape(inside) == pytest.approx(curve(inside), rel=1e-12)


def test_straight_ends_continue_along_each_end_slope():
    vctrl = np.array([0.30, 0.33, 0.36])
    curve = PchipInterpolator(vctrl, np.array([0.97, 1.0, 1.02]))
    shape = straight_ends(curve, 0.30, 0.36)
    low, high = float(curve.derivative()(0.30)), float(curve.derivative()(0.36))
    assert low != pytest.approx(high)
    assert float(shape(0.20)) == pytest.approx(0.97 - 0.1 * low, rel=1e-12)
    assert float(shape(0.50)) == pytest.approx(1.02 + 0.14 * high, rel=1e-12)


def test_tap_phases_default_to_an_even_grid():
    phases = tap_phases({})
    assert phases[0] == 0
    assert np.diff(phases) == pytest.approx(np.full(31, 1 / 32))


def test_tap_phases_are_taken_from_tap_zero():
    measured = 0.1 + np.arange(32) / 32
    measured[8] += 0.01
    phases = tap_phases({"tap_phases": measured.tolist()})
    assert phases[0] == 0
    assert phases[8] == pytest.approx(8 / 32 + 0.01)
    assert phases[31] == pytest.approx(31 / 32)


@pytest.mark.parametrize("phases", [np.arange(31) / 32, np.append(np.arange(31) / 32, np.nan),
                                    np.append(np.arange(31) / 32, 0.5), np.append(np.arange(31) / 32, 1.2)])
def test_tap_phases_refuse_a_garbled_table(phases):
    with pytest.raises(ValueError):
        tap_phases({"tap_phases": phases.tolist()})

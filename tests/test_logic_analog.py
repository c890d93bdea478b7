"""Logic bench's analog side tests"""

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from benches.logic.analog import straight_ends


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

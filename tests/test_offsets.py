"""Mismatch, pump null and comparator offset tests"""

import numpy as np
import pytest

from wachi import offsets

CELLS = """* two cells
.subckt inv vdd vss a y
Nn y a vss vss nmos_lvt nfin=1 $ 1 fin: load
Np y a vdd vdd pmos_lvt nfin=4
Cw y vss {wire}
.ends inv

.subckt pair vdd vss a y
X1 vdd vss a m inv
X2 vdd vss m y
+ inv
R1 m 0 {1k*rscale}
.ends pair
"""


# Flattening

def test_flatten_gives_every_instance_its_own_devices_and_nets():
    cells = offsets.read_subcircuits(CELLS)
    lines = offsets.flatten(cells, "pair", "top", ["vdd", "0", "in", "out"])
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names)) == 7
    assert "Ntop.1.n top.m in 0 0 nmos_lvt nfin=1" in lines
    assert "Ntop.2.n out top.m 0 0 nmos_lvt nfin=1" in lines
    assert "Rtop.1 top.m 0 {1k*rscale}" in lines


def test_flatten_refuses_unknown_cell_and_wrong_port_count():
    cells = offsets.read_subcircuits(CELLS)
    with pytest.raises(ValueError):
        offsets.flatten(cells, "missing", "x", ["a"])
    with pytest.raises(ValueError):
        offsets.flatten(cells, "inv", "x", ["vdd", "0", "a"])


def test_read_refuses_parameters_and_open_subcircuit():
    with pytest.raises(ValueError):
        offsets.read_subcircuits(".subckt cell a b params: w=1\nR1 a b 1k\n.ends\n")
    with pytest.raises(ValueError):
        offsets.read_subcircuits(".subckt cell a b\nR1 a b 1k\n")
    with pytest.raises(ValueError):
        offsets.read_subcircuits("* nothing here\n")


# Threshold mismatch

def test_mismatch_is_fixed_by_the_seed_and_scaled_by_fins():
    cells = offsets.read_subcircuits(CELLS)
    lines = []
    for k in range(200):
        lines += offsets.flatten(cells, "inv", f"i{k}", ["vdd", "0", f"a{k}", f"y{k}"])
    first, drawn = offsets.apply_mismatch(lines, 3, 0.02)
    again, _ = offsets.apply_mismatch(lines, 3, 0.02)
    other, _ = offsets.apply_mismatch(lines, 4, 0.02)
    assert first == again
    assert first != other
    assert all("delvtrand=" in line for line in first if line.startswith("N"))
    single = np.array([value for name, value in drawn.items() if name.endswith(".n")])
    quad = np.array([value for name, value in drawn.items() if name.endswith(".p")])
    assert np.std(single) == pytest.approx(0.02, rel=0.15)
    assert np.std(quad) == pytest.approx(0.01, rel=0.15)


def test_mismatch_refuses_a_device_without_fins_or_twice_drawn():
    with pytest.raises(ValueError):
        offsets.apply_mismatch(["Nx d g s b nmos_lvt"], 1, 0.02)
    with pytest.raises(ValueError):
        offsets.apply_mismatch(["Nx d g s b nmos_lvt nfin=2 delvtrand=0.01"], 1, 0.02)
    with pytest.raises(ValueError):
        offsets.apply_mismatch(["R1 a b 1k"], 1, 0.02)
    with pytest.raises(ValueError):
        offsets.apply_mismatch(["Nx d g s b nmos_lvt nfin=2"], 1, 0.0)


# Null and gm

def test_null_and_gm_of_a_known_line():
    vhold = np.array([-0.04, -0.01, 0.02, 0.05])
    charge = 3e-6 * 0.5e-9 * (vhold - 0.012)
    null, gm = offsets.null_and_gm(vhold, charge, 0.5e-9)
    assert null == pytest.approx(0.012, abs=1e-6)
    assert gm == pytest.approx(3e-6, rel=1e-6)
    null, gm = offsets.null_and_gm(vhold, -charge, 0.25e-9)
    assert gm == pytest.approx(-6e-6, rel=1e-6)


def test_null_needs_exactly_one_sign_change():
    with pytest.raises(ValueError):
        offsets.null_and_gm([-0.04, 0.0, 0.04], [1e-16, 2e-16, 3e-16], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.null_and_gm([-0.04, 0.0, 0.04], [-1e-16, 1e-16, -1e-16], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.null_and_gm([0.04, 0.0, -0.04], [1e-16, 0.0, -1e-16], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.null_and_gm([-0.04, 0.0, 0.04], [-1e-16, np.nan, 1e-16], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.null_and_gm([-0.04, 0.0, 0.04], [-1e-16, 0.5e-16, 1e-16], 0.0)


def test_zero_crossing_interpolates_in_either_direction():
    assert offsets.zero_crossing([0.0, 1.0, 2.0], [-1.0, 1.0, 3.0]) == pytest.approx(0.5)
    assert offsets.zero_crossing([0.0, 1.0, 2.0], [3.0, 1.0, -1.0]) == pytest.approx(1.5)


# Comparator

def test_comparator_threshold_is_midway_between_the_decisions():
    levels = np.array([-0.003, -0.001, 0.001, 0.003, 0.005])
    assert offsets.comparator_threshold(levels, [0, 0, 0, 1, 1]) == pytest.approx(0.002)
    assert offsets.comparator_threshold(levels, [0, 1, 1, 1, 1]) == pytest.approx(-0.002)


def test_comparator_threshold_refuses_garbled_decisions():
    levels = [-0.002, 0.0, 0.002, 0.004]
    with pytest.raises(ValueError):
        offsets.comparator_threshold(levels, [1, 1, 0, 0])
    with pytest.raises(ValueError):
        offsets.comparator_threshold(levels, [0, 1, 0, 1])
    with pytest.raises(ValueError):
        offsets.comparator_threshold(levels, [0, 0, 0, 0])
    with pytest.raises(ValueError):
        offsets.comparator_threshold(levels, [0, 0, 2, 1])
    with pytest.raises(ValueError):
        offsets.comparator_threshold([0.0, -0.002, 0.002, 0.004], [0, 0, 1, 1])


def test_comparator_threshold_tolerates_only_the_slips_allowed():
    levels = np.array([-0.003, -0.001, 0.001, 0.003, 0.005])
    assert offsets.comparator_threshold(levels, [0, 0, 1, 0, 1], slips=1) == pytest.approx(0.002)
    assert offsets.comparator_threshold(levels, [0, 1, 0, 1, 1], slips=1) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        offsets.comparator_threshold(levels, [0, 1, 0, 1, 0], slips=1)
    with pytest.raises(ValueError):
        offsets.comparator_threshold(levels, [1, 1, 1, 1, 1], slips=1)


def test_applied_level_undoes_an_offset_and_gain_of_the_measured_input():
    applied = np.array([-0.024, -0.016, -0.008, 0.0, 0.008])
    measured = 1.07 * applied - 0.0035
    assert offsets.applied_level(applied, measured, -0.0227) == pytest.approx((-0.0227 + 0.0035) / 1.07)
    assert offsets.applied_level(applied[::-1], measured[::-1], -0.0227) == pytest.approx(-0.017944, abs=1e-6)
    assert offsets.applied_level(applied, measured, measured[2]) == pytest.approx(-0.008)


def test_applied_level_refuses_a_target_outside_or_a_garbled_series():
    applied = [-0.01, 0.0, 0.01]
    with pytest.raises(ValueError):
        offsets.applied_level(applied, [-0.012, -0.002, 0.008], 0.009)
    with pytest.raises(ValueError):
        offsets.applied_level(applied, [-0.012, 0.008, -0.002], 0.0)
    with pytest.raises(ValueError):
        offsets.applied_level(applied, [-0.012, np.nan, 0.008], 0.0)
    with pytest.raises(ValueError):
        offsets.applied_level(applied, [-0.012, 0.008], 0.0)
    with pytest.raises(ValueError):
        offsets.applied_level([0.0, 0.0, 0.01], [-0.012, -0.002, 0.008], 0.0)


def test_chopping_leaves_the_mean_of_both_states():
    assert offsets.chopped_offset(0.013, -0.011) == pytest.approx(0.001)
    assert offsets.chopped_offset(-0.011, 0.013) == pytest.approx(0.001)
    with pytest.raises(ValueError):
        offsets.chopped_offset(0.01, np.nan)


def test_gain_signature_at_five_gigahertz():
    assert offsets.gain_signature(200e-12, 2e10) == pytest.approx(0.0125)
    assert offsets.gain_signature(400e-12, 2e10) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        offsets.gain_signature(200e-12, -2e10)


# Chopped null

def test_chopped_null_is_the_gm_weighted_mean_of_the_states():
    held = np.array([-0.04, 0.0, 0.04])
    first = 3e-6 * 0.5e-9 * (held - 0.025)
    second = 2e-6 * 0.5e-9 * (held + 0.015)
    null, gm, null_a, null_b = offsets.chopped_null(held, first, held, second, 0.5e-9)
    assert null_a == pytest.approx(0.025, abs=1e-9)
    assert null_b == pytest.approx(-0.015, abs=1e-9)
    assert null == pytest.approx((3 * 0.025 - 2 * 0.015) / 5, abs=1e-9)
    assert gm == pytest.approx(2.5e-6, rel=1e-9)
    swapped = offsets.chopped_null(held, second, held, first, 0.5e-9)
    assert swapped[0] == pytest.approx(null, abs=1e-9)
    assert swapped[2] == pytest.approx(-0.015, abs=1e-9)
    null, gm, _, _ = offsets.chopped_null(held, -first, held, -second, 0.25e-9)
    assert gm == pytest.approx(-5e-6, rel=1e-9)


def test_chopped_null_of_a_pump_that_does_not_chop_is_its_own_null():
    held = np.array([-0.04, -0.01, 0.02, 0.05])
    charge = 3e-6 * 0.5e-9 * (held - 0.012)
    null, gm, null_a, null_b = offsets.chopped_null(held, charge, held, charge, 0.5e-9)
    assert null == null_a == null_b == pytest.approx(0.012, abs=1e-9)


def test_chopped_null_refuses_garbled_or_missing_states():
    held = np.array([-0.04, 0.0, 0.04])
    good = 3e-6 * 0.5e-9 * held
    with pytest.raises(ValueError):
        offsets.chopped_null(held, good, held[:2], good[:2], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.chopped_null(held, good, held, -good, 0.5e-9)
    with pytest.raises(ValueError):
        offsets.chopped_null(held, good, held, [1e-17, np.nan, 2e-17], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.chopped_null(held, good, held, [1e-17, -1e-17, 2e-17], 0.5e-9)
    with pytest.raises(ValueError):
        offsets.chopped_null(held[::-1], good, held, good, 0.5e-9)
    with pytest.raises(ValueError):
        offsets.chopped_null(held, good, held, good, 0.0)
    far = 3e-6 * 0.5e-9 * (held - 0.1)
    with pytest.raises(ValueError):
        offsets.chopped_null(held, far, held, far, 0.5e-9)

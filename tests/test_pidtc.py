"""Interpolator and DTC bench helper tests"""

import numpy as np
import pytest

from wachi import pidtc

NETLIST = """* cells
.subckt inv vdd vss in out nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} $ sized by parameter
Nn out in vss vss nmos_lvt nfin=4
Cw out vss {wire}
.ends
.subckt pair vdd vss a y load=1f
X1 vdd vss a m inv
X2 vdd vss m y inv nfin=8
Cload m vss {load*cscale}
.ends
.subckt port_list vdd vss vin clk_s
+ clk_h sign
.ends
"""


# Load code

def test_load_code_covers_every_ratio():
    codes = [pidtc.load_code(n_int) for n_int in range(10, 21)]
    assert codes[0] == 3 and codes[-1] == 0
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))
    for outside in (9, 21):
        with pytest.raises(ValueError):
            pidtc.load_code(outside)


# Netlist reading

def test_ports_with_a_continuation_line():
    assert pidtc.subckt_ports(NETLIST, "port_list") == ["vdd", "vss", "vin", "clk_s", "clk_h", "sign"]
    with pytest.raises(Exception):
        pidtc.subckt_ports(NETLIST, "nokit")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        pidtc.read_subckts(".subckt open a b\nR1 a b 1k\n")


def test_evaluate_suffixes():
    assert pidtc.evaluate("3.5f") == pytest.approx(3.5e-15)
    assert pidtc.evaluate("{(2)*3}") == pytest.approx(6)
    assert pidtc.evaluate("10k") == pytest.approx(1e4)
    with pytest.raises(ValueError):
        pidtc.evaluate("wire*2")


# Flattening

def test_every_instance_gets_its_own_draw():
    flattener = pidtc.Flattener(NETLIST, seed=3, vt_sigma=0.02)
    lines = flattener.expand(["xtop vdd 0 in out pair load=2f"])
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 4 and flattener.devices == 4
    offsets = [float(line.split("delvtrand=")[1]) for line in devices]
    assert len(set(offsets)) == 4
    assert any(line.startswith("Nxtop_x2_np out xtop.m vdd vdd pmos_lvt nfin=8") for line in devices)
    assert any(line.startswith("Nxtop_x1_np xtop.m in vdd vdd pmos_lvt nfin=2") for line in devices)
    assert "Cxtop_cload xtop.m 0 {(2e-15)*cscale}" in lines


def test_draws_follow_the_device_path_and_the_seed():
    first = pidtc.Flattener(NETLIST, seed=3, vt_sigma=0.02).expand(["xtop vdd 0 in out pair"])
    again = pidtc.Flattener(NETLIST, seed=3, vt_sigma=0.02).expand(["xother vdd 0 a b pair", "xtop vdd 0 in out pair"])
    other = pidtc.Flattener(NETLIST, seed=4, vt_sigma=0.02).expand(["xtop vdd 0 in out pair"])
    assert set(first) <= set(again)
    assert first != other
    plain = pidtc.Flattener(NETLIST).expand(["xtop vdd 0 in out pair"])
    assert not any("delvtrand" in line for line in plain)


def test_sigma_scales_with_fins():
    netlist = ".subckt one a\nNn a a 0 0 nmos_lvt nfin=1\n.ends\n.subckt four a\nNn a a 0 0 nmos_lvt nfin=4\n.ends\n"
    flattener = pidtc.Flattener(netlist, seed=1, vt_sigma=0.02)
    ones = [float(line.split("delvtrand=")[1]) for line in flattener.expand([f"x{k} n{k} one" for k in range(400)])]
    fours = [float(line.split("delvtrand=")[1]) for line in flattener.expand([f"xfour{k} n{k} four" for k in range(400)])]
    assert np.std(ones) == pytest.approx(0.02, rel=0.15)
    assert np.std(fours) == pytest.approx(0.01, rel=0.15)


def test_bad_instances_fail():
    flattener = pidtc.Flattener(NETLIST)
    with pytest.raises(ValueError):
        flattener.expand(["xtop vdd 0 in pair"])
    with pytest.raises(ValueError):
        flattener.expand(["xtop vdd 0 in out nokit"])
    with pytest.raises(ValueError):
        flattener.expand(["xtop vdd 0 in out pair width=3"])
    with pytest.raises(ValueError):
        flattener.expand(["Vsource a 0 1"])


# Tap unwrapping

def test_unwrap_makes_the_taps_rise_through_one_period():
    period = 200e-12
    ideal = 40e-12 + period / 32 * np.arange(32)
    wrapped = np.mod(ideal, period)
    assert pidtc.unwrap_taps(wrapped, period) == pytest.approx(ideal)
    shifted = wrapped.copy()
    shifted[10] += period
    assert pidtc.unwrap_taps(shifted, period) == pytest.approx(ideal)

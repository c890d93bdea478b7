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


# Tap sweep timing

def test_short_periods_hold_each_tap_longer():
    assert pidtc.cycles_per_tap(1 / 5.0e9) == 2.5
    assert pidtc.cycles_per_tap(1 / 3.5e9) == 2.5
    assert pidtc.cycles_per_tap(1 / 2.5e9) == 2
    # the window less one period must cover the latency at ss
    assert pidtc.cycles_per_tap(200e-12) * 200e-12 - 200e-12 >= 190e-12 + 50e-12
    assert pidtc.cycles_per_tap(400e-12) * 400e-12 - 400e-12 >= 340e-12 + 50e-12


# Tap unwrapping

def test_unwrap_makes_the_taps_rise_through_one_period():
    period = 200e-12
    ideal = 40e-12 + period / 32 * np.arange(32)
    wrapped = np.mod(ideal, period)
    assert pidtc.unwrap_taps(wrapped, period) == pytest.approx(ideal)
    shifted = wrapped.copy()
    shifted[10] += period
    assert pidtc.unwrap_taps(shifted, period) == pytest.approx(ideal)


# Interpolator instance

def test_interpolator_line_follows_the_port_list():
    banded = ["vdd", "vss", "a", "b", "code0", "code1"] + [f"band{bit}" for bit in range(6)] + ["out"]
    line = pidtc._pi_line(banded)
    print(line)
    assert line == "xpi vdd 0 phase_a phase_b code0 code1 band0 band1 band2 band3 band4 band5 phase_out pi"


def test_interpolator_line_refuses_an_unknown_port():
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._pi_line(["vdd", "vss", "a", "b", "code0", "code1", "code2", "out"])
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._pi_line(["vdd", "vss", "a", "b", "code0", "code1", "load0", "load1", "out"])


# Model taps

def test_model_taps_repeat_the_first_octant(monkeypatch):
    period = 200e-12
    steps = np.array([7.0, 5.0, 6.5, 6.5]) * 1e-12
    starts = 30e-12 + period / 8 * np.arange(8) + np.array([0, 1, 0, -1, 0, 2, 0, 1]) * 1e-12
    asked = {}

    def sweep(settings, folder, band, vctrl, period_guess, name, taps):
        asked["taps"] = list(taps)
        asked["band"] = band
        measured = np.concatenate([starts[0] + np.cumsum(np.append(0, steps[:3])), starts[1:]])
        return np.mod(measured, period), period

    monkeypatch.setattr(pidtc, "tap_sweep", sweep)
    delays, measured_period = pidtc.tap_delays({}, "folder", 5e9, setting=(53, 0.35))
    print(f"taps asked {asked['taps']}")
    assert asked["taps"] == [0, 1, 2, 3, 4, 8, 12, 16, 20, 24, 28]
    assert asked["band"] == 53
    assert measured_period == period
    expected = (starts[:, None] + np.append(0, np.cumsum(steps[:3]))).ravel()
    assert delays == pytest.approx(expected, abs=1e-16)
    # the octant steps repeat, and the step into the next octant is the octant's own
    assert np.diff(delays)[4:7] == pytest.approx(steps[:3], abs=1e-16)
    assert delays[4] - delays[3] == pytest.approx(starts[1] - starts[0] - steps[:3].sum(), abs=1e-16)


# Fallbacks of a run

def fake_runs(monkeypatch, tmp_path, failures):
    """Stand-in for ngspice: a deck whose text is in failures fails with that log."""
    ran = []

    def run(text, folder, name):
        ran.append(text)
        (tmp_path / f"{name}.log").write_text(failures.get(text, "ok"))
        if text in failures:
            raise pidtc.spice.SimulationError(f"{name} failed")
        return "ok"

    monkeypatch.setattr(pidtc.spice, "run", run)
    monkeypatch.setattr(pidtc, "_fallback", {"tight": set(), "rest": False})
    return ran


def test_first_step_failure_runs_from_rest(monkeypatch, tmp_path):
    deck = ".options method=gear\n.tran 1p 1n\n"
    rest = ".options method=gear\n.tran 1p 1n uic\n"
    ran = fake_runs(monkeypatch, tmp_path, {deck: "Timestep too small; initial timepoint: trouble with node vctrl"})
    pidtc._run(deck, tmp_path, "taps", rest=rest)
    assert ran == [deck, rest]
    assert not pidtc._fallback["tight"]
    pidtc._run(deck, tmp_path, "taps_next", rest=rest)
    assert ran == [deck, rest, rest]


def test_later_stop_tightens_the_fallback(monkeypatch, tmp_path):
    deck = ".options method=gear\n.tran 1p 1n\n"
    ran = fake_runs(monkeypatch, tmp_path, {deck: "doAnalyses: TRAN: Timestep too small; timestep = 1e-20"})
    tight = deck.replace(".options method=", ".options chgtol=1e-16 method=")
    pidtc._run(deck, tmp_path, "taps_5.0")
    assert ran == [deck, tight]
    # the next tap sweep starts tight, the DTC sweep does not
    pidtc._run(deck, tmp_path, "taps_2.5")
    pidtc._run("dtc deck", tmp_path, "dtc")
    assert ran == [deck, tight, tight, "dtc deck"]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    deck = ".options method=gear\n.tran 1p 1n\n"
    ran = fake_runs(monkeypatch, tmp_path, {deck: "Error: no such model"})
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._run(deck, tmp_path, "taps", rest="rest deck")
    assert ran == [deck]
    first_step = {deck: "Timestep too small; initial timepoint: trouble with node vctrl"}
    ran = fake_runs(monkeypatch, tmp_path, first_step)
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._run(deck, tmp_path, "taps")
    assert ran == [deck]


def test_a_tight_deck_that_stops_fails(monkeypatch, tmp_path):
    deck = ".options chgtol=1e-16 method=gear\n.tran 1p 1n\n"
    ran = fake_runs(monkeypatch, tmp_path, {deck: "doAnalyses: TRAN: Timestep too small; timestep = 1e-20"})
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._run(deck, tmp_path, "taps")
    assert ran == [deck]

"""Interpolator and DTC bench helper tests"""

import re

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
    assert pidtc.cycles_per_tap(1 / 5.0e9) == 2.25
    assert pidtc.cycles_per_tap(1 / 3.5e9) == 2.25
    assert pidtc.cycles_per_tap(1 / 2.5e9) == 1.75
    # the window less one period must cover the interpolator's settling at ss_wire2x
    for period in (200e-12, 400e-12):
        assert pidtc.cycles_per_tap(period) * period - period >= 250e-12 - 1e-15


def test_a_quadrant_change_holds_until_the_fourth_edge():
    for period in (200e-12, 400e-12):
        hold = pidtc.cycles_per_tap(period, quadrant_change=True)
        print(f"period {period * 1e12:.0f} ps: {hold} cycles after a quadrant change")
        # the last edge before the next change comes at least two and a half periods after the change
        assert hold * period - period >= 2.5 * period - 1e-15
        assert hold > pidtc.cycles_per_tap(period)


def test_holds_follow_the_quadrant_of_the_tap_before():
    period = 200e-12
    holds = pidtc.tap_holds(period, np.arange(32))
    longer = np.flatnonzero(holds > pidtc.cycles_per_tap(period))
    print(f"longer holds at taps {list(longer)}, {holds.sum()} cycles in all")
    assert list(longer) == [8, 16, 24]
    # neither sweep takes longer than with the former even holds
    assert holds.sum() <= 32 * 2.5
    assert pidtc.tap_holds(2 * period, np.arange(32)).sum() <= 32 * 2
    # a jump back into an earlier quadrant counts as well, and the first tap never does
    model = pidtc.tap_holds(period, [0, 1, 2, 3, 4, 5, 6, 7, 8, 16, 24])
    assert list(np.flatnonzero(model > 2.25)) == [8, 9, 10]
    assert list(np.flatnonzero(pidtc.tap_holds(period, [9, 2, 3]) > 2.25)) == [1]
    with pytest.raises(ValueError):
        pidtc.tap_holds(period, [])


def synthetic_taps(monkeypatch, period, settled, quadrant_error):
    """Stand-in for the tap deck, from the codes it applies.

    The code in force 100 ps after a ring edge sets the output edge, which
    follows at the tap's settled delay, less quadrant_error where that time
    is within 400 ps of a quadrant change.
    """
    ports = ("quad1", "quad0", "code2", "code1", "code0")

    def run_sweep(lines, step, stop, name, saved, folder, loop_like, finer=()):
        # the sources drive the code drivers' inputs, which invert
        levels = {}
        for line in lines:
            found = re.match(r"V(\w+)_n (\w+)_n 0 pwl\((.*)\)", line)
            if found and found.group(1) in ports and found.group(2) == found.group(1):
                levels[found.group(1)] = np.array(found.group(3).split(), dtype=float).reshape(-1, 2)
        grid = np.arange(0.0, stop + period, 1e-12)
        bits = [np.interp(grid, levels[port][:, 0], levels[port][:, 1]) < 0.35 for port in ports]
        taps = sum(weight * bit for weight, bit in zip((16, 8, 4, 2, 1), bits))
        changes = grid[1:][np.diff(taps // 8) != 0]
        ring = 10e-12 + period * np.arange(int(stop / period) + 1)
        output = []
        for edge in ring:
            entry = edge + 100e-12
            delay = settled[taps[min(int(round(entry / 1e-12)), taps.size - 1)]]
            earlier = changes[changes <= entry]
            if earlier.size and entry - earlier[-1] < 400e-12:
                delay -= quadrant_error
            output.append(edge + delay)

        def square(rises):
            wave = np.zeros_like(grid)
            for rise in rises:
                wave += np.clip((grid - rise) / 10e-12 + 0.5, 0, 1) - np.clip((grid - rise - period / 2) / 10e-12 + 0.5, 0, 1)
            return 0.7 * np.clip(wave, 0, 1)

        np.savetxt(folder / f"{name}.txt", np.column_stack([grid, square(ring), square(output)]))
        return "ok"

    monkeypatch.setattr(pidtc, "_context", lambda settings: ("", []))
    monkeypatch.setattr(pidtc, "Flattener", lambda *args: None)
    monkeypatch.setattr(pidtc, "_ring_lines", lambda *args: [])
    monkeypatch.setattr(pidtc, "_ring_ic", lambda *args: "")
    monkeypatch.setattr(pidtc, "_run_sweep", run_sweep)


def test_sweep_reads_each_tap_after_its_quadrant_settles(monkeypatch, tmp_path):
    period = 200e-12
    settled = 150e-12 + period / 32 * np.arange(32)
    synthetic_taps(monkeypatch, period, settled, 5e-12)
    settings = {"vdd": 0.7, "netlist": "", "header": ""}
    delays, measured = pidtc.tap_sweep(settings, tmp_path, 60, 0.35, period)
    print(f"period {measured * 1e12:.2f} ps, worst error {np.max(np.abs(delays - settled)) * 1e12:.3f} ps")
    assert measured == pytest.approx(period, rel=1e-4)
    assert delays == pytest.approx(settled, abs=0.05e-12)
    # held evenly for 2.5 cycles, the first tap of a quadrant still carries the change
    delays, _ = pidtc.tap_sweep(settings, tmp_path, 60, 0.35, period, cycles=2.5)
    early = np.flatnonzero(np.abs(delays - settled) > 1e-12)
    print(f"even hold: taps {list(early)} off")
    assert 8 in early and delays[8] == pytest.approx(settled[8] - 5e-12, abs=0.05e-12)


def test_sweep_without_output_edges_fails(monkeypatch, tmp_path):
    period = 200e-12
    synthetic_taps(monkeypatch, period, np.full(32, 150e-12), 0.0)
    monkeypatch.setattr(pidtc.measure, "edge_times", lambda time, volts, level: np.array([]))
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc.tap_sweep({"vdd": 0.7, "netlist": "", "header": ""}, tmp_path, 60, 0.35, period)


def test_schedule_adds_the_holds():
    starts = pidtc._tap_schedule(200e-12, np.array([2.25, 4.5, 2.25]))
    print(f"code changes at {starts * 1e9} ns")
    assert starts == pytest.approx(pidtc.LEAD + np.array([0, 450, 1350, 1800]) * 1e-12, abs=1e-18)


# Tap unwrapping

def test_unwrap_makes_the_taps_rise_through_one_period():
    period = 200e-12
    ideal = 40e-12 + period / 32 * np.arange(32)
    wrapped = np.mod(ideal, period)
    assert pidtc.unwrap_taps(wrapped, period) == pytest.approx(ideal)
    shifted = wrapped.copy()
    shifted[10] += period
    assert pidtc.unwrap_taps(shifted, period) == pytest.approx(ideal)


# Mux and interpolator instances

def test_interpolator_line_follows_the_port_list():
    banded = ["vdd", "vss", "a", "b", "code0", "code1", "code2"] + [f"band{bit}" for bit in range(6)] + ["out"]
    line = pidtc._pi_line(banded)
    print(line)
    assert line == "xpi vdd 0 phase_a phase_b code0 code1 code2 band0 band1 band2 band3 band4 band5 phase_out pi"
    swapped = ["vdd", "vss", "a", "b", "code2", "code1", "code0"] + [f"band{bit}" for bit in range(6)] + ["out"]
    assert pidtc._pi_line(swapped).startswith("xpi vdd 0 phase_a phase_b code2 code1 code0 band0")


def test_interpolator_line_refuses_an_unknown_port():
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._pi_line(["vdd", "vss", "a", "b", "code0", "code1", "code2", "load0", "out"])
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._pi_line(["vdd", "vss", "a", "b", "code0", "code1", "octant0", "out"])


def test_code_driver_line_follows_the_port_list():
    codes = ["ratio0", "quad0", "quad1", "pi0", "pi1", "pi2", "dtc0"]
    ports = ["vdd", "vss"] + [f"{code}_n" for code in codes] + codes
    line = pidtc._driver_line(ports, pidtc.TAP_CODE_NETS)
    print(line)
    assert line == ("xdrivers vdd 0 0 quad0_n quad1_n code0_n code1_n code2_n 0 "
                    "ratio0_spare quad0 quad1 code0 code1 code2 dtc0_spare code_drivers")
    # the inputs follow the outputs by name, whatever their order
    swapped = ["vdd", "vss", "pi2_n", "pi0_n"] + ["pi0", "pi2"]
    assert pidtc._driver_line(swapped, {"pi0": "code0", "pi2": "code2"}) == "xdrivers vdd 0 code2_n code0_n code0 code2 code_drivers"


def test_idle_code_drivers_are_left_out():
    lines = ["Nxdrivers_npi0n code0 code0_n 0 0 nmos_lvt nfin=3",
             "Nxdrivers_ndtc0p dtc0_spare 0 vdd vdd pmos_lvt nfin=3",
             "Cxdrivers_cw_pi0_n code0_n 0 1.5e-16",
             "Cxdrivers_cw_dtc0_n 0 0 1.5e-16",
             "Cxdrivers_cw_dtc0 dtc0_spare 0 1.5e-16",
             "Nxpi_nnb0 code0b code0 0 0 nmos_lvt nfin=1",
             "Cspare_wire dtc0_spare 0 1f"]
    kept = pidtc._without_idle_drivers(lines)
    print(kept)
    assert kept == [lines[0], lines[2], lines[5], lines[6]]


def test_code_driver_line_refuses_a_code_without_an_output():
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._driver_line(["vdd", "vss", "pi0_n", "pi0"], pidtc.TAP_CODE_NETS)


def test_mux_line_follows_the_port_list():
    ports = ["vdd", "vss"] + [f"p{phase}" for phase in range(8)] + ["quad0", "quad1", "a", "b"]
    line = pidtc._mux_line(ports)
    print(line)
    assert line == "xmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 phase_a phase_b phase_mux"
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._mux_line(ports[:10] + ["octant0", "quad0", "quad1", "a", "b"])


def test_band_plates_start_open_or_closed():
    netlist = (".subckt ring_bank vdd vss node band0 band1 band2 band3 band4 band5\n"
               + "".join(f"C{bit} node s{bit} 1f\n" for bit in range(6)) + ".ends\n"
               ".subckt ring vdd vss\nXbank0 vdd vss a0 b0 b1 b2 b3 b4 b5 ring_bank\nCa a0 vss 1f\n.ends\n")
    flattener = pidtc.Flattener(netlist)
    flattener.expand(["xring vdd 0 ring"])
    line = pidtc._ring_ic(flattener, 0.7, band=0b000101)
    print(line)
    levels = dict(item.split("=") for item in line.split()[1:])
    # closed bits (band bit low) start at vdd, open ones where they settle for a node at 0 V
    assert float(levels["v(xring.xbank0.s1)"]) == pytest.approx(0.7)
    assert float(levels["v(xring.xbank0.s0)"]) == pytest.approx(0.7 + 0.16 - 0.88 * 0.7, abs=1e-4)
    assert float(levels["v(xring.xbank0.s2)"]) == pytest.approx(0.7 + 0.16 - 0.88 * 0.7, abs=1e-4)
    every = dict(item.split("=") for item in pidtc._ring_ic(flattener, 0.7).split()[1:])
    assert float(every["v(xring.xbank0.s1)"]) < 0.7


# Model taps

def test_model_taps_repeat_the_first_quadrant(monkeypatch):
    period = 200e-12
    steps = np.array([7.0, 5.0, 6.5, 6.5, 6.0, 7.0, 5.5, 6.0]) * 1e-12
    starts = 30e-12 + period / 4 * np.arange(4) + np.array([0, 1, -2, 2]) * 1e-12
    asked = {}

    def sweep(settings, folder, band, vctrl, period_guess, name, taps, loop_like, cycles=None):
        asked["cycles"] = cycles
        asked["taps"] = list(taps)
        asked["band"] = band
        asked["loop_like"] = loop_like
        measured = np.concatenate([starts[0] + np.cumsum(np.append(0, steps[:7])), starts[1:]])
        return np.mod(measured, period), period

    monkeypatch.setattr(pidtc, "tap_sweep", sweep)
    delays, measured_period = pidtc.tap_delays({}, "folder", 5e9, setting=(53, 0.35))
    print(f"taps asked {asked['taps']}")
    assert asked["taps"] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 16, 24]
    assert asked["band"] == 53 and asked["loop_like"]
    # every tap holds as the pidtc bench's sweep, longer after a quadrant change
    assert asked["cycles"] is None
    assert measured_period == period
    expected = (starts[:, None] + np.append(0, np.cumsum(steps[:7]))).ravel()
    assert delays == pytest.approx(expected, abs=1e-16)
    # the quadrant steps repeat, and the step into the next quadrant is the quadrant's own
    assert np.diff(delays)[8:15] == pytest.approx(steps[:7], abs=1e-16)
    assert delays[8] - delays[7] == pytest.approx(starts[1] - starts[0] - steps[:7].sum(), abs=1e-16)


def test_model_decks_integrate_as_the_loop():
    tail = "\n".join(pidtc._tail("2p", 10e-9, "taps.txt", ["p1"], loop_like=pidtc.LOOP_INTEGRATION))
    print(tail)
    assert ".options klu bypass=1\n" in tail and ".tran 1p 1e-08 0 3p uic" in tail
    for absent in ("gear", "rshunt", "chgtol"):
        assert absent not in tail
    fast = "\n".join(pidtc._tail("2p", 10e-9, "taps.txt", ["p1"], loop_like=pidtc.FAST_INTEGRATION))
    assert ".options klu bypass=1 rshunt=1e12" in fast and ".tran 1p 1e-08 0 3p uic" in fast
    bench = "\n".join(pidtc._tail("4p", 10e-9, "taps.txt", ["p1"], charge="1e-16"))
    assert "chgtol=1e-16" in bench and "gear" in bench


def test_bench_sweep_falls_back_to_gear(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, {"3p": "doAnalyses: TRAN: Timestep too small; trouble with node vctrl"})
    pidtc._run_fast(lambda integration: integration[0], ".options method=gear\n", tmp_path, "taps_5.0")
    assert ran == ["3p", ".options method=gear\n"]
    ran = fake_runs(monkeypatch, tmp_path, {})
    pidtc._run_fast(lambda integration: integration[0], "gear deck", tmp_path, "taps_5.0")
    assert ran == ["3p"]
    ran = fake_runs(monkeypatch, tmp_path, {"3p": "Error: unknown subckt"})
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._run_fast(lambda integration: integration[0], "gear deck", tmp_path, "taps_5.0")
    assert ran == ["3p"]


def test_model_deck_runs_as_the_loop_then_at_2ps_then_with_the_shunt_then_with_gear(monkeypatch, tmp_path):
    def deck(integration):
        return integration[1] or f"plain {integration[0]}"

    ran = fake_runs(monkeypatch, tmp_path, {})
    pidtc._run_loop_like(deck, "gear", tmp_path, "model_taps")
    assert ran == ["plain 3p"]
    ran = fake_runs(monkeypatch, tmp_path, {"plain 3p": "doAnalyses: TRAN: Timestep too small; trouble with node band0"})
    pidtc._run_loop_like(deck, "gear", tmp_path, "model_taps")
    assert ran == ["plain 3p", "plain 2p"]
    ran = fake_runs(monkeypatch, tmp_path, {step: "Timestep too small" for step in ("plain 3p", "plain 2p")})
    pidtc._run_loop_like(deck, "gear", tmp_path, "model_taps")
    assert ran == ["plain 3p", "plain 2p", "rshunt=1e12"]
    ran = fake_runs(monkeypatch, tmp_path, {step: "Timestep too small" for step in ("plain 3p", "plain 2p", "rshunt=1e12")})
    pidtc._run_loop_like(deck, "gear", tmp_path, "model_taps")
    assert ran[:3] == ["plain 3p", "plain 2p", "rshunt=1e12"] and ran[-1] == "gear"
    ran = fake_runs(monkeypatch, tmp_path, {"plain 3p": "Error: no such model"})
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._run_loop_like(deck, "gear", tmp_path, "model_taps")
    assert ran == ["plain 3p"]
    ran = fake_runs(monkeypatch, tmp_path, {"plain 3p": "Timestep too small", "plain 2p": "Error: unknown subckt"})
    with pytest.raises(pidtc.spice.SimulationError):
        pidtc._run_loop_like(deck, "gear", tmp_path, "model_taps")
    assert ran == ["plain 3p", "plain 2p"]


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

"""Tests of the loop model and its fits"""

import numpy as np
import pytest

from wachi import characterise, loop_response, model

F_REF = 250e6
T_REF = 1 / F_REF


# Accumulator

def test_phase_codes_round_the_tap_up():
    print("tap and DTC code against the residue, at tap boundaries, taps offset by half a period")
    assert model.phase_codes(0x0000, 26) == (16, 0)
    assert model.phase_codes(0x3000, 26) == (22, 0)
    assert model.phase_codes(0x3001, 26) == (23, 26)
    assert model.phase_codes(0x37FF, 26) == (23, 0)
    assert model.phase_codes(0x3400, 32) == (23, 16)
    assert model.phase_codes(0x7FFF, 63) == (0, 0)
    assert model.phase_codes(0x8000, 63) == (0, 0)
    assert model.phase_codes(0x8001, 63) == (1, 63)
    assert model.phase_codes(0xFFFF, 63) == (16, 0)
    assert model.phase_codes(0xF801, 63) == (16, 63)


def test_dtc_code_rounds_to_the_nearest_code():
    print("DTC code G (2^11 - fine) / 2^11 rounded, half a code up, against truncation")
    assert model.dtc_code(1, 26) == 26
    assert model.dtc_code(1024, 33) == 17
    assert model.dtc_code(1025, 33) == 16
    assert model.dtc_code(2047, 63) == 0
    assert model.dtc_code(0, 63) == 0
    assert model.dtc_code(np.array([0, 1, 1024, 2047]), 40).tolist() == [0, 40, 20, 0]


def test_code_offset_is_the_same_on_either_side_of_the_tap_wrap():
    print("with ideal tables the codes' timing offset stays within a DTC step across the tap wrap")
    loop = synthetic(channel=19.1875, pulse_width=0.5e-9)
    frequency = loop.channel_n * F_REF
    loop.taps, loop.dtc = ideal_tables(frequency)
    loop.gain = 26
    offsets = [loop.code_offset(residue, frequency)[0] for residue in (0x0000, 0x7801, 0x7FFF, 0x8000, 0x8001, 0xF801)]
    assert max(offsets) - min(offsets) < 1 / frequency / 32 / 26 + 1e-15
    assert loop.code_offset(0x8000, frequency)[1] == 0


def test_accumulator_carry_sets_the_ratio():
    print("carry selects N_int + 1")
    residue, ratios = 0, []
    for _ in range(16):
        residue, ratio = model.accumulator_step(residue, 0x3000, 19)
        ratios.append(ratio)
    assert residue == 0
    assert ratios.count(20) == 3 and ratios.count(19) == 13


def test_fraction_word():
    print("channel words")
    assert model.fraction_word(19.1875) == (19, 0x3000)
    assert model.fraction_word(19.1875 + 2 ** -12) == (19, 0x3010)
    assert model.fraction_word(10.0625) == (10, 0x1000)
    with pytest.raises(ValueError):
        model.fraction_word(19.1)
    with pytest.raises(ValueError):
        model.fraction_word(21.0)


# Loop filter

def test_filter_update_conserves_charge_and_relaxes():
    print("exact update of the two-state filter")
    loop_filter = model.LoopFilter(10e3, 29e-12, 1e-12)
    phi, gamma = loop_filter.propagate(0.5e-9)
    state = phi @ np.array([0.35, 0.35]) + gamma * 2e-6
    charge = loop_filter.c2 * (state[0] - 0.35) + loop_filter.c1 * (state[1] - 0.35)
    assert charge == pytest.approx(2e-6 * 0.5e-9, rel=1e-9)
    tau = loop_filter.r1 * loop_filter.c1 * loop_filter.c2 / (loop_filter.c1 + loop_filter.c2)
    phi, _ = loop_filter.propagate(tau)
    difference = phi @ np.array([1.0, 0.0])
    assert difference[0] - difference[1] == pytest.approx(np.exp(-1), rel=1e-9)


# A synthetic loop with a known answer

def synthetic(channel=19.1875, gain=2.5e-5, kprime=0.7, hold=1.0, pulse_width=0.05e-9):
    """A linear ring, sampler and pump: sampled voltage 0.35 - 2e10 e, pump charge chosen for the given gain."""
    frequency = channel * F_REF
    vctrl = np.linspace(0.2, 0.5, 7)
    ring = characterise.RingFit(50, vctrl, frequency * (1 + kprime * (vctrl - 0.35)), frequency)
    slope = 2e10
    error = np.linspace(-30e-12, 30e-12, 61)
    vhold = np.linspace(-0.3, 1.0, 131)
    detector = characterise.DetectorFit(error, 0.35 - slope * error, hold, vhold, -(gain / slope) * (vhold - 0.35),
                                        0.35, 0.4e-9, pulse_width, 0.35)
    return model.LoopModel(ring, detector, model.LoopFilter(10e3, 29e-12, 1e-12), channel)


def test_linearised_loop_matches_continuous_type_two_loop():
    print("model linearised about lock against the continuous loop gain")
    loop = synthetic()
    frequency = np.array([1e5, 1e6, 3e6])
    closed = loop.closed_loop(frequency)
    s = 2j * np.pi * frequency
    loop_gain = 2.5e-5 / T_REF * loop.filter.impedance(frequency) * 0.7 / s
    expected = loop_gain / (1 + loop_gain)
    assert np.abs(closed) == pytest.approx(np.abs(expected), rel=0.03)
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-3)


def test_bandwidth_follows_the_loop_gain():
    print("doubling the gain raises the bandwidth, and never by a factor of 2 for a factor of 1")
    low, _ = synthetic(gain=1.5e-5).bandwidth_and_peaking()
    high, _ = synthetic(gain=3.0e-5).bandwidth_and_peaking()
    assert 1.4 < high / low < 2.1
    assert 2e6 < low < 20e6


def test_hold_memory_raises_peaking():
    print("a slower hold adds a pole and peaking")
    _, sharp = synthetic(hold=1.0).bandwidth_and_peaking()
    _, slow = synthetic(hold=0.5).bandwidth_and_peaking()
    assert slow > sharp + 0.05


def ideal_tables(frequency, lsb=None):
    period = 1 / frequency
    taps = 40e-12 + np.arange(32) * period / 32
    lsb = lsb if lsb is not None else period / 32 / 26
    return taps, np.arange(64) * lsb


def test_phase_step_settles_with_the_right_sign():
    print("a 20 ps step decays to the lock error")
    loop = synthetic(pulse_width=0.5e-9)
    loop.taps, loop.dtc = ideal_tables(loop.channel_n * F_REF)
    errors = loop.phase_step(50, loop.lock_vctrl(), 20e-12, 500)
    assert errors[0] == pytest.approx(20e-12, abs=1e-15)
    assert abs(errors[-1] - loop.detector.lock_error) < 0.05e-12
    assert np.all(np.diff(errors[:5]) < 0)
    with pytest.raises(ValueError):
        loop.phase_step(49, loop.lock_vctrl(), 20e-12, 10)


def test_phase_step_starts_on_the_given_residue_and_frequency():
    print("a step taken from residue 3F with a bent tap table follows that residue's codes; a vctrl off lock drifts")
    loop = synthetic(channel=19.1875, pulse_width=0.5e-9)
    frequency = loop.channel_n * F_REF
    taps, dtc = ideal_tables(frequency)
    taps = taps.copy()
    taps[2] += 2e-12
    loop.taps, loop.dtc = taps, dtc
    residue = 3 * loop.fraction % 65536
    assert model.phase_codes(residue, loop.gain)[0] == 2
    at_zero = loop.phase_step(50, loop.lock_vctrl(), 10e-12, 40)
    at_three = loop.phase_step(50, loop.lock_vctrl(), 10e-12, 40, residue)
    assert at_zero[0] == pytest.approx(10e-12, abs=1e-15)
    assert at_three[0] == pytest.approx(10e-12, abs=1e-15)
    # tap 2 comes round again 16 cycles later only in the run that started on it
    assert at_three[16] - at_zero[16] == pytest.approx(2e-12 * np.sign(at_three[16] - at_zero[16]), rel=0.2)
    fast = loop.phase_step(50, loop.vctrl_at(frequency * (1 + 2e-4)), 10e-12, 40, residue)
    slow = loop.phase_step(50, loop.vctrl_at(frequency * (1 - 2e-4)), 10e-12, 40, residue)
    assert np.sign(fast[3] - at_three[3]) == -np.sign(slow[3] - at_three[3]) != 0
    assert loop.vctrl_at(frequency) == pytest.approx(loop.lock_vctrl(), abs=1e-9)
    with pytest.raises(ValueError):
        loop.phase_step(50, loop.lock_vctrl(), 10e-12, 5, 1 << 16)


def test_ideal_tables_cancel_the_fractional_pattern():
    print("ideal interpolator and DTC leave no pattern; an interpolator error makes a spur at F f_ref")
    channel = 19 + 2 ** -6
    loop = synthetic(channel=channel, pulse_width=0.5e-9)
    frequency = channel * F_REF
    taps, dtc = ideal_tables(frequency, lsb=1 / frequency / 32 / 26)
    loop.taps, loop.dtc, loop.gain = taps, dtc, 26
    state, _ = loop.run(300)
    _, records = loop.run(512, state, residue=(300 * loop.fraction) % 65536)
    theta = np.array([record.theta for record in records])
    clean = np.ptp(theta) / frequency

    bent = taps.copy()
    bent[8:16] += 1e-12
    loop.taps = bent
    _, records = loop.run(512, state, residue=(300 * loop.fraction) % 65536)
    deviation = -np.array([record.theta for record in records]) / frequency
    spur, where = loop_response.largest_spur_dbc(deviation, F_REF, frequency, 64)
    assert clean < 0.05e-12
    assert where == pytest.approx(F_REF / 64, rel=1e-9)
    assert -80 < spur < -30


def test_missing_tables_fail():
    print("no tables and no source: the pattern cannot be run")
    loop = synthetic()
    with pytest.raises(RuntimeError):
        loop.run(5)
    with pytest.raises(ValueError):
        model.LoopModel(loop.ring, loop.detector, loop.filter, 19.1875, taps=np.zeros(31), dtc=np.zeros(64))


# Fits

def test_ring_fit_merges_close_points():
    print("a slope between two close points is not trusted")
    vctrl = np.array([0.35, 0.391, 0.394, 0.5])
    frequency = 4.7e9 * (1 + 0.5 * (vctrl - 0.35))
    frequency[2] *= 1.0003
    fit = characterise.RingFit(52, vctrl, frequency, 4.797e9)
    assert fit.vctrl.size == 3
    assert fit.gain == pytest.approx(0.5 * 4.7 / 4.797, rel=0.05)
    assert float(fit.f(fit.lock_vctrl)) == pytest.approx(4.797e9, rel=1e-9)
    with pytest.raises(ValueError):
        characterise.RingFit(52, vctrl[1:3], frequency[1:3], 4.797e9)


def test_hold_fit_and_detector_lock():
    print("hold share and lock of a known sampler and pump")
    before = np.array([0.5, 0.4, 0.2, 0.3])
    sampled = np.array([0.1, 0.6, 0.5, 0.0])
    assert characterise.fit_hold(before, sampled, before + 0.8 * (sampled - before)) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        characterise.fit_hold(before, before, before)
    loop = synthetic()
    assert loop.detector.lock_error == pytest.approx(0.0, abs=1e-15)
    assert loop.detector.gain == pytest.approx(2.5e-5, rel=1e-6)


def test_escape_threshold_in_both_orders():
    print("escape thresholds on each side")
    offsets = np.array([-1.4, -1.0, -0.7, -0.3, 0.3, 0.7, 1.0, 1.4]) * 1e-9
    flags = np.array([1, 1, 0, 0, 0, 0, 0, 1])
    assert characterise.escape_threshold(offsets, flags, -1) == pytest.approx(0.85e-9)
    assert characterise.escape_threshold(offsets, flags, 1) == pytest.approx(1.2e-9)
    assert characterise.escape_threshold(offsets, flags[::-1], 1) == pytest.approx(0.85e-9)
    assert characterise.escape_threshold(offsets, np.zeros(8), 1) == np.inf


NETLIST = """* test cells
.subckt loop_filter vdd vss vctrl preset vpreset
R1 vctrl zero {10k*rscale}
C1 zero vss {29p*cscale}
C2 vctrl vss {1p*cscale}
.ends loop_filter
.subckt pll vdd vss vctrl band0 quad0
xring vdd vss vctrl band0 p0 p2 ring
xmux vdd vss p0 p2 quad0 phase_a mux
xpi vdd vss phase_a phase_out pi
xsspd vdd vss phase_out sample sspd
Nbal bal p2 vss vss nmos_lvt nfin=1
Cbal bal vss {wire}
.ends pll
.subckt pi vdd vss a out
.ends pi
.subckt ring vdd vss vctrl band0 p0 p2
.ends ring
.subckt mux vdd vss p0 p2 quad0 a
.ends mux
.subckt sspd vdd vss vin sample
.ends sspd
"""


def test_netlist_reading(tmp_path):
    print("filter values and the ring's top-level loads from a netlist")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert characterise.element_value(path, "loop_filter", "C1") == pytest.approx(29e-12)
    assert characterise.element_value(path, "loop_filter", "R1") == pytest.approx(10e3)
    settings = characterise.Settings("header", str(path), tmp_path, 0.7, "tt", 25)
    _, kept = characterise.ring_load_cell(settings)
    assert kept == ["cbal", "nbal", "xmux", "xpi"]
    cell, _ = characterise.ring_load_cell(settings)
    assert "xpi vdd vss phase_a phase_out pi" in cell
    path.write_text(NETLIST.replace(".subckt pi vdd vss a out", ".subckt pi vdd vss a b out"))
    with pytest.raises(Exception):
        characterise.ring_load_cell(settings)
    with pytest.raises(Exception):
        characterise.subckt(path, "nosuchcell")
    with pytest.raises(Exception):
        characterise.spice_number("1x2p")


def test_plates_start_closed_at_vdd_and_open_where_they_settle(tmp_path):
    print("band 5 opens bits 0 and 2; a ring plate follows its node's start, an interpolator plate starts as for 0 V")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ring_bank vdd vss node band0 band1 band2 band3 band4 band5\n"
                    + "".join(f"C{bit} node s{bit} 1f\nN{bit} vdd band{bit} s{bit} vdd pmos_lvt nfin=1\n" for bit in range(6))
                    + ".ends\n.subckt ring vdd vss a0 b0\nXbank0 vdd vss a0 c0 c1 c2 c3 c4 c5 ring_bank\n"
                    "Xbank1 vdd vss b0 c0 c1 c2 c3 c4 c5 ring_bank\n.ends\n"
                    ".subckt top vdd vss\nXring vdd vss ra rb ring\nXpib vdd vss ramp c0 c1 c2 c3 c4 c5 ring_bank\n.ends\n")
    settings = characterise.Settings("header", str(path), tmp_path, 0.7, "tt", 25)
    start = characterise.plate_start(settings, "top", "x", 0b000101, {"x.ra": 0.0, "x.rb": 0.7})
    assert start["x.xring.xbank0.s1"] == pytest.approx(0.7)
    assert start["x.xring.xbank0.s0"] == pytest.approx(0.86 - 0.88 * 0.7)
    assert start["x.xring.xbank1.s2"] == pytest.approx(0.86)
    assert start["x.xpib.s0"] == pytest.approx(0.86 - 0.88 * 0.7)
    assert start["x.xpib.s3"] == pytest.approx(0.7)
    assert len(start) == 18


def test_detector_fit_takes_the_pump_from_the_fine_sweep():
    print("coarse-sweep pump points near the fine range are left out")
    def cycles(error, after, charge):
        count = len(error)
        return {"error": np.array(error), "sampled": 0.35 - 2e10 * np.array(error), "before": np.full(count, 0.35),
                "after": np.array(after), "vmid": np.full(count, 0.34), "charge": np.array(charge),
                "pulse_start": np.full(count, 0.48e-9), "pulse_width": np.full(count, 0.5e-9)}
    fine_after = np.linspace(0.5, 0.1, 12)
    fine = cycles(np.linspace(-8e-12, 12e-12, 12), fine_after, -1.6e-15 * (fine_after - 0.3))
    coarse = cycles([-40e-12, -40e-12, -20e-12, 0.0, 20e-12], [0.0, 0.7, 0.31, 0.29, 0.0],
                    [0.0, -0.5e-15, -0.9e-15, 0.9e-15, 0.5e-15])
    fit = characterise.fit_detector(coarse, fine, 0.39)
    assert 0.31 not in fit.vhold and 0.29 not in fit.vhold
    assert fit.vhold[0] == pytest.approx(0.0) and fit.vhold[-1] == pytest.approx(0.7)
    assert float(fit.pump(0.3)) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        characterise.fit_detector({key: value[:2] for key, value in coarse.items()}, {key: value[:4] for key, value in fine.items()}, 0.39)


def test_burst_source_edges_and_overlap():
    print("PWL bursts: edge centres where asked, overlapping edges refused")
    line = characterise.burst_source("x", "node", [(1e-9, 1.1e-9)], 0.7, 20e-12)[0]
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(1e-9, times, levels) == pytest.approx(0.35)
    assert np.interp(1.1e-9, times, levels) == pytest.approx(0.35)
    inverted = characterise.burst_source("x", "node", [(1e-9, 1.1e-9)], 0.7, 20e-12, invert=True)[0]
    assert "0.7" in inverted.split("(")[1].split()[1]
    with pytest.raises(ValueError):
        characterise.burst_source("x", "node", [(1e-9, 1.005e-9)], 0.7, 20e-12)


def test_fll_offsets_change_sign_once_through_a_rest():
    print("leads first, one rest cycle, then lags")
    offsets = characterise.fll_offsets()
    count = len(characterise.FLL_OFFSETS)
    assert offsets[0] == offsets[count + 1] == characterise.FLL_REST
    assert all(value < 0 for value in offsets[1:count + 1])
    assert all(value > characterise.FLL_REST for value in offsets[count + 2:])
    assert 0.0 not in offsets


def test_band_search_lands_on_the_highest_band_below(monkeypatch, tmp_path):
    print("mid-window band choice on a made-up band table")
    runs = []

    def fake(settings, band, vctrl, n_int, expected_hz=4e9):
        runs.append(band)
        return 2e9 + band * 50e6 + (0 if band < 40 else 20e6)

    monkeypatch.setattr(characterise, "ring_frequency", fake)
    table = characterise.RingTable(characterise.Settings("h", "n", tmp_path, 0.7, "tt", 25))
    assert table.band_at_middle(3.01e9, 12) == 20
    assert table.band_at_middle(3.0e9, 12) == 20
    assert table.band_at_middle(4.015e9, 16) == 39
    assert table.band_at_middle(2.02e9, 10) == 0
    assert table.band_at_middle(1.9e9, 10) == 0
    assert table.band_at_middle(9e9, 20) == 63
    assert len(runs) == len(set(runs))


def test_settings_from_a_loop_bench_dict(tmp_path, monkeypatch):
    print("the loop bench's settings dict becomes model settings with the corner's scales")
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.2")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.8")
    given = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": 0.665, "corner": "ss", "temp": 125.0}
    settings = characterise.as_settings(given, tmp_path / "model")
    assert (settings.rscale, settings.cscale, settings["vdd"], settings.get("corner")) == (1.2, 0.8, 0.665, "ss")
    assert settings.folder.is_dir()
    with pytest.raises(KeyError):
        characterise.as_settings({"header": "h.spice"})


def test_ring_fit_steps_one_band_when_the_window_is_missed(monkeypatch, tmp_path):
    print("a band that cannot reach the target inside the window gives way to the next")

    def fake(settings, band, vctrl, n_int, expected_hz=4e9):
        return 4.0e9 * (1 + 0.05 * (band - 40)) * (1 + 0.3 * (vctrl - 0.35))

    monkeypatch.setattr(characterise, "ring_frequency", fake)
    table = characterise.RingTable(characterise.Settings("h", "n", tmp_path, 0.7, "tt", 25))
    fit = table.fit_band(41, 4.22e9, 16)
    assert fit.band == 41 and fit.gain == pytest.approx(0.3 * 4.2e9 / 4.22e9, rel=0.02)
    with pytest.raises(characterise.BandMiss) as miss:
        table.fit_band(40, 4.19e9, 16)
    assert miss.value.direction == 1
    fit = table.fit(4.19e9, 16)
    assert fit.band == 41 and float(fit.f(fit.lock_vctrl)) == pytest.approx(4.19e9, rel=1e-9)


def test_run_stepped_retries_only_a_stalled_step(monkeypatch, tmp_path):
    print("a stalled step is run again at the next; any other failure raises")
    settings = characterise.Settings("h", "n", tmp_path, 0.7, "tt", 25)
    tried = []

    def fake(settings, lines, name):
        tried.append(lines[0])
        if lines[0] == 2e-12:
            raise characterise.spice.SimulationError("deck: ngspice reported 'Timestep too small'")
        if lines[0] == 5e-12:
            raise characterise.spice.SimulationError("deck: ngspice reported 'Error'")

    monkeypatch.setattr(characterise, "run_deck", fake)
    assert characterise.run_stepped(settings, lambda step: ([step], 7.0), [2e-12, 1e-12], "deck") == 7.0
    assert tried == [2e-12, 1e-12]
    with pytest.raises(characterise.spice.SimulationError):
        characterise.run_stepped(settings, lambda step: ([step], 7.0), [5e-12, 1e-12], "deck")
    with pytest.raises(characterise.spice.SimulationError):
        characterise.run_stepped(settings, lambda step: ([step], 7.0), [2e-12], "deck")


def test_run_or_rest_falls_back_only_without_an_operating_point(monkeypatch, tmp_path):
    print("a failed operating point is run again from rest; a plain error raises")
    settings = characterise.Settings("h", "n", tmp_path, 0.7, "tt", 25)
    calls = []

    def fake(settings, lines, name):
        calls.append(lines[0])
        if lines[0] is None:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.")
            raise characterise.spice.SimulationError("deck: ngspice reported 'Error'")

    monkeypatch.setattr(characterise, "run_deck", fake)
    assert characterise.run_or_rest(settings, lambda step, rest: ([rest], 3.0), [1e-12], "deck", lambda: 0.34) == 3.0
    assert calls == [None, 0.34]
    (tmp_path / "other.log").write_text("Error: something else")

    def broken(settings, lines, name):
        raise characterise.spice.SimulationError("other: ngspice reported 'Error'")

    monkeypatch.setattr(characterise, "run_deck", broken)
    with pytest.raises(characterise.spice.SimulationError):
        characterise.run_or_rest(settings, lambda step, rest: ([rest], 3.0), [1e-12], "other")


def test_tap_table_is_reused_in_its_band_scaled_to_the_period(monkeypatch, tmp_path):
    print("a second channel in the same band takes the first table, scaled; another band runs its own")
    from wachi import pidtc
    asked = []

    def fake_taps(settings, folder, frequency_hz, setting=None, log=print):
        asked.append((setting, frequency_hz))
        return np.arange(32) / 32 / frequency_hz + 50e-12, 1 / frequency_hz

    monkeypatch.setattr(pidtc, "tap_delays", fake_taps)
    monkeypatch.setattr(pidtc, "dtc_delays", lambda settings, folder: np.zeros(64))
    settings = characterise.Settings("h", "n", tmp_path, 0.7, "tt", 25)
    shared = {}
    first, _ = model.code_tables(settings, 4.75e9, shared, (52, 0.364))
    second, _ = model.code_tables(settings, 4.79e9, shared, (52, 0.3775))
    assert len(asked) == 1
    assert second == pytest.approx(first * 4.75 / 4.79, rel=1e-12)
    assert second[1] - second[0] == pytest.approx(1 / 32 / 4.79e9, rel=1e-12)
    model.code_tables(settings, 4.79e9, shared, (53, 0.35))
    model.code_tables(settings, 4.9e9, shared, (52, 0.40))
    assert [setting[0] for setting, _ in asked] == [52, 53, 52]

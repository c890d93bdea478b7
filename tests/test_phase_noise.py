"""Phase noise and jitter tests"""

import numpy as np
import pytest

from wachi import phase_noise, spice

CARRIER = 4.797e9
KT = phase_noise.BOLTZMANN * 298.15


def grid(points=41):
    return np.logspace(4, 8, points)


# Jitter integration

def test_white_phase_noise_integrates_to_closed_form():
    print("white S_phi against A*(f_hi - f_lo)")
    level = 1e-14
    jitter = phase_noise.integrate_jitter(grid(), np.full(41, level), CARRIER)
    expected = np.sqrt(level * (1e8 - 1e4)) / (2 * np.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=1e-4)


def test_one_over_f_squared_integrates_to_closed_form():
    print("a/f^2 against a*(1/f_lo - 1/f_hi)")
    offsets = grid(9)
    coefficient = 1e-2
    jitter = phase_noise.integrate_jitter(offsets, coefficient / offsets ** 2, CARRIER, f_lo=1e4, f_hi=1e7)
    expected = np.sqrt(coefficient * (1 / 1e4 - 1 / 1e7)) / (2 * np.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=1e-4)


def test_single_sideband_level_is_half_of_s_phi():
    print("L = -100 dBc/Hz flat means S_phi = 2e-10 rad^2/Hz")
    s_phi = phase_noise.s_phi_from_ssb(np.full(41, -100.0))
    assert s_phi == pytest.approx(2e-10)
    assert phase_noise.ssb_dbc(2e-10) == pytest.approx(-100.0)
    jitter = phase_noise.integrate_jitter(grid(), s_phi, CARRIER)

    # Taking L itself as S_phi, or S_phi as two-sided, would be off by sqrt(2)
    expected = np.sqrt(2e-10 * (1e8 - 1e4)) / (2 * np.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert jitter / np.sqrt(2) != pytest.approx(expected, rel=1e-2)


def test_band_limits_are_kept():
    print("a narrower band holds less jitter")
    s_phi = 1e-4 / grid() ** 2
    wide = phase_noise.integrate_jitter(grid(), s_phi, CARRIER)
    narrow = phase_noise.integrate_jitter(grid(), s_phi, CARRIER, f_lo=1e5)
    assert narrow < wide
    assert narrow == pytest.approx(np.sqrt(1e-4 * (1e-5 - 1e-8)) / (2 * np.pi * CARRIER), rel=1e-4)


@pytest.mark.parametrize("offsets, s_phi, carrier, band", [
    (grid(), np.full(40, 1e-14), CARRIER, (1e4, 1e8)),
    (grid()[::-1], np.full(41, 1e-14), CARRIER, (1e4, 1e8)),
    (grid(), np.full(41, -1e-14), CARRIER, (1e4, 1e8)),
    (grid(), np.where(grid() > 1e6, np.nan, 1e-14), CARRIER, (1e4, 1e8)),
    (grid(), np.zeros(41), CARRIER, (1e4, 1e8)),
    (grid(), np.full(41, 1e-14), 0.0, (1e4, 1e8)),
    (grid(), np.full(41, 1e-14), CARRIER, (1e3, 1e8)),
    (grid(), np.full(41, 1e-14), CARRIER, (1e8, 1e4)),
    ([], [], CARRIER, (1e4, 1e8)),
])
def test_garbled_spectrum_fails(offsets, s_phi, carrier, band):
    print("garbled spectrum must raise")
    with pytest.raises(ValueError):
        phase_noise.integrate_jitter(offsets, s_phi, carrier, f_lo=band[0], f_hi=band[1])


def test_reference_profile_levels():
    print("reference profile at its own points, flat beyond")
    s_phi = phase_noise.reference_s_phi([1e4, 2.5e8, 1e9])
    assert phase_noise.ssb_dbc(s_phi) == pytest.approx([-140.0, -160.0, -160.0])
    with pytest.raises(ValueError):
        phase_noise.reference_s_phi([0.0, 1e6])


# Figure of merit and raised device noise

def test_figure_of_merit_known_answer():
    print("L(1 MHz) -89.8 dBc/Hz at 4.797 GHz and 1.122 mW gives -162.92 dBc/Hz")
    fom = phase_noise.figure_of_merit_dbc(-89.8, 1e6, 4.797e9, 1.122e-3)
    assert fom == pytest.approx(-89.8 - 73.6194 + 0.4999, abs=0.01)

    # Twice the power costs 3 dB, twice the carrier at the same L gains 6 dB
    assert phase_noise.figure_of_merit_dbc(-89.8, 1e6, 4.797e9, 2.244e-3) == pytest.approx(fom + 3.0103, abs=1e-3)
    assert phase_noise.figure_of_merit_dbc(-89.8, 1e6, 9.594e9, 1.122e-3) == pytest.approx(fom - 6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    (np.nan, 1e6, 4.797e9, 1.122e-3),
    (-89.8, 0.0, 4.797e9, 1.122e-3),
    (-89.8, 1e6, 0.5e6, 1.122e-3),
    (-89.8, 1e6, 4.797e9, -1.122e-3),
    (-89.8, 1e6, 4.797e9, None),
])
def test_garbled_figure_of_merit_fails(arguments):
    print("a missing, negative or non-finite input must raise")
    with pytest.raises((ValueError, TypeError)):
        phase_noise.figure_of_merit_dbc(*arguments)


def test_ring_figure_of_merit_reads_the_white_region():
    print("white 1.6e3 rad^2 Hz at 10 MHz, 4.8 GHz and 1 mW: L = -110.97 dBc/Hz, FOM -164.59 dBc/Hz")
    ring = {"white_coef": 1.6e3, "flicker_coef": 0.0, "frequency_hz": 4.8e9, "ring_power_mw": 1.0}
    expected = 10 * np.log10(1.6e3 / 1e14 / 2) - 20 * np.log10(480)
    assert phase_noise.ring_figure_of_merit(ring) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(-164.594, abs=1e-3)

    # Taking S_phi for L would read 3 dB high; the power enters in mW
    assert phase_noise.ring_figure_of_merit(ring | {"ring_power_mw": 2.0}) == pytest.approx(expected + 3.0103, abs=1e-3)

    # Flicker at a tenth of the white part at 10 MHz is the most that is accepted
    edge = ring | {"flicker_coef": 0.1 * 1.6e3 * 1e7}
    assert phase_noise.ring_figure_of_merit(edge) == pytest.approx(expected + 10 * np.log10(1.1), abs=1e-6)
    with pytest.raises(ValueError):
        phase_noise.ring_figure_of_merit(ring | {"flicker_coef": 0.2 * 1.6e3 * 1e7})


def test_garbled_ring_result_fails():
    print("a ring result with a missing or unusable coefficient must raise")
    ring = {"white_coef": 1.6e3, "flicker_coef": 4.9e8, "frequency_hz": 4.8e9, "ring_power_mw": 1.1}
    for broken in ({key: value for key, value in ring.items() if key != "ring_power_mw"},
                   ring | {"white_coef": 0.0}, ring | {"flicker_coef": np.nan}, ring | {"ring_power_mw": -1.0}):
        with pytest.raises(ValueError):
            phase_noise.ring_figure_of_merit(broken)


def test_raised_sources_scale_device_noise_only():
    print("+5 dB is 3.162 times the power on the device sources, the resistor kept, jitter 1.778 times")
    offsets = grid()
    sources = {"ring": 1e-2 / offsets ** 2, "filter resistor": np.full(41, 1e-15), "pump": np.full(41, 4e-15)}
    raised = phase_noise.raised_sources(sources, ["ring", "pump"])
    assert raised["ring"] == pytest.approx(sources["ring"] * 3.16228, rel=1e-5)
    assert raised["pump"] == pytest.approx(sources["pump"] * 3.16228, rel=1e-5)
    assert raised["filter resistor"] == pytest.approx(sources["filter resistor"])
    assert sources["pump"][0] == 4e-15
    before = phase_noise.integrate_jitter(offsets, sources["ring"], CARRIER)
    after = phase_noise.integrate_jitter(offsets, raised["ring"], CARRIER)
    assert after / before == pytest.approx(1.77828, rel=1e-4)

    # A lowered source would give 0.316 times, not 3.162
    lowered = phase_noise.raised_sources(sources, ["pump"], -5.0)
    assert lowered["pump"] == pytest.approx(sources["pump"] / 3.16228, rel=1e-5)


def test_garbled_raise_fails():
    print("an unknown source, no source, a garbled density or raise must raise")
    sources = {"ring": np.full(41, 1e-12), "pump": np.full(41, 4e-15)}
    with pytest.raises(ValueError):
        phase_noise.raised_sources(sources, ["ring", "sampler"])
    with pytest.raises(ValueError):
        phase_noise.raised_sources(sources, [])
    with pytest.raises(ValueError):
        phase_noise.raised_sources(sources | {"dtc": np.full(41, np.nan)}, ["ring"])
    with pytest.raises(ValueError):
        phase_noise.raised_sources(sources | {"dtc": np.array([])}, ["ring"])
    with pytest.raises(ValueError):
        phase_noise.raised_sources(sources, ["ring"], np.nan)


# Impulse sensitivity sum

def test_constant_sensitivity_gives_known_coefficients():
    print("constant sensitivity: h^2 S / (2 pi)^2 and h^2 K / (2 pi)^2")
    sensitivity = np.full((1, 16), 3e13)
    white, flicker = phase_noise.phase_noise_coefficients(sensitivity, np.full((1, 16), 4e-24), np.full((1, 16), 2e-17))
    assert white[0] == pytest.approx(9e26 * 4e-24 / (2 * np.pi) ** 2)
    assert flicker[0] == pytest.approx(9e26 * 2e-17 / (2 * np.pi) ** 2)


def test_sensitivity_of_both_signs_cancels_flicker_only():
    print("a sensitivity that swaps sign halfway keeps its white part and loses its flicker")
    half = np.r_[np.full(8, 3e13), np.full(8, -3e13)]
    same = np.full(16, 3e13)
    density = np.full((1, 16), 4e-24)
    corner = np.full((1, 16), 2e-17)
    white_half, flicker_half = phase_noise.phase_noise_coefficients(half[None, :], density, corner)
    white_same, flicker_same = phase_noise.phase_noise_coefficients(same[None, :], density, corner)
    assert white_half[0] == pytest.approx(white_same[0])
    assert flicker_half[0] == pytest.approx(0.0, abs=1e-30)
    assert flicker_same[0] > 0

    # Flicker present only in the positive half moves the phase
    gated = np.r_[np.full(8, 2e-17), np.zeros(8)][None, :]
    _, flicker_gated = phase_noise.phase_noise_coefficients(half[None, :], density, gated)
    assert flicker_gated[0] == pytest.approx((0.5 * 3e13 * np.sqrt(2e-17)) ** 2 / (2 * np.pi) ** 2)


def test_garbled_sources_fail():
    print("mismatched or negative sources must raise")
    with pytest.raises(ValueError):
        phase_noise.phase_noise_coefficients(np.ones((2, 4)), np.ones((2, 3)), np.ones((2, 4)))
    with pytest.raises(ValueError):
        phase_noise.phase_noise_coefficients(np.ones((2, 4)), -np.ones((2, 4)), np.ones((2, 4)))
    with pytest.raises(ValueError):
        phase_noise.phase_noise_coefficients(np.ones(4), np.ones(4), np.ones(4))
    with pytest.raises(ValueError):
        phase_noise.phase_noise_coefficients(np.full((1, 2), np.nan), np.ones((1, 2)), np.ones((1, 2)))


def test_periodic_moments_of_a_sine():
    print("sine samples: mean 0, rms 1/sqrt(2)")
    phase = np.random.default_rng(3).permutation(np.arange(64) / 64)
    mean, rms = phase_noise.periodic_moments(phase, np.sin(2 * np.pi * phase) + 0.25)
    assert mean == pytest.approx(0.25, abs=1e-3)
    assert rms == pytest.approx(np.sqrt(0.5 + 0.0625), rel=2e-3)


def test_kick_response_sign_and_size():
    print("an edge that comes 62 fs early after a kick is a phase advance")
    period = 208e-12
    kicks = [1e-9, 1.4e-9]
    edges = np.arange(0.5e-9, 2.0e-9, period / 16)
    shift = np.where(edges > kicks[0] + 20e-12, -62e-15, 0.0) + np.where(edges > kicks[1] + 20e-12, 31e-15, 0.0)
    steps = phase_noise.kick_response(edges, shift, kicks, period, 2.0e-9)
    assert steps == pytest.approx([2 * np.pi * 62e-15 / period, -2 * np.pi * 31e-15 / period])


def test_kick_response_needs_a_clean_start():
    print("runs that differ before the first kick must raise")
    period = 208e-12
    edges = np.arange(0.5e-9, 2.0e-9, period / 16)
    with pytest.raises(spice.SimulationError):
        phase_noise.kick_response(edges, np.full(edges.size, 20e-15), [1e-9], period, 2.0e-9)
    with pytest.raises(spice.SimulationError):
        phase_noise.kick_response(edges, np.zeros(edges.size), [1e-9, 1.05e-9], period, 2.0e-9)


def test_kick_schedule_leaves_time_to_settle():
    print("kicks follow each other by 1.3 to 2.3 periods and keep their phases, in either order of targets")
    period = 200e-12
    targets = [("a", phase / 10, 1e-16) for phase in range(10)]
    for order in (targets, targets[::-1]):
        schedule = phase_noise.schedule_kicks(order, period, 1e-9)
        times = np.array([at for _, at in schedule])
        gaps = np.diff(times) / period
        assert np.all(gaps >= 1.3 - 1e-9) and np.all(gaps < 2.3 + 1e-9)
        for index, at in schedule:
            assert (at / period - order[index][1]) % 1.0 == pytest.approx(0.0, abs=1e-9) or \
                (at / period - order[index][1]) % 1.0 == pytest.approx(1.0, abs=1e-9)
        assert sorted(index for index, _ in schedule) == list(range(10))


# In-loop sources

def test_edge_variance_known_answer():
    print("white current over a transition, plus kT/C, over the slope")
    white = np.full(4, 2e-24)
    variance = phase_noise.edge_variance(20e-12, white, 20e-6, 2e10, 25.0)
    expected = 2e-24 * 20e-12 / 2 / (20e-6) ** 2 + KT / (20e-6 * 2e10)
    assert variance == pytest.approx(expected)

    # A falling edge has both current and slope negative
    assert phase_noise.edge_variance(20e-12, white, -20e-6, -2e10, 25.0) == pytest.approx(expected)
    with pytest.raises(ValueError):
        phase_noise.edge_variance(20e-12, white, 20e-6, -2e10, 25.0)
    with pytest.raises(ValueError):
        phase_noise.edge_variance(20e-12, -white, 20e-6, 2e10, 25.0)
    with pytest.raises(ValueError):
        phase_noise.edge_variance(0.0, white, 20e-6, 2e10, 25.0)


def test_sampler_known_answer():
    print("kT/Cs on the sample and the hold's residue referred through its share")
    psd = phase_noise.sampler_psd(7e-15, 1.3e-15, 2e10, 25.0, 250e6)
    volts = KT / 7e-15 + KT * (8.3e-15) / (7e-15 * 1.3e-15)
    assert psd == pytest.approx(2 * volts / 4e20 / 250e6)
    with pytest.raises(ValueError):
        phase_noise.sampler_psd(7e-15, 0.0, 2e10, 25.0)
    with pytest.raises(ValueError):
        phase_noise.sampler_psd(7e-15, 1.3e-15, -2e10, 25.0)


def test_pump_known_answer():
    print("pump input noise over the pulse's duty and the slope squared")
    assert phase_noise.pump_psd(2e-13, 2e10, 0.5e-9, 250e6) == pytest.approx(2e-13 / 0.125 / 4e20)
    with pytest.raises(ValueError):
        phase_noise.pump_psd(2e-13, 2e10, 5e-9, 250e6)
    with pytest.raises(ValueError):
        phase_noise.pump_psd(-1.0, 2e10, 0.5e-9, 250e6)


# Netlist reading

NETLIST = """* test cells
.subckt inverter vdd vss a y fins=2
Np y a vdd vdd pmos_lvt nfin={fins}
Nn y a vss vss nmos_lvt nfin={fins} $ comment
.ends
.subckt stack vdd vss a y
Np1 vdd a m vdd pmos_lvt nfin=3
Np2 m a y vdd pmos_lvt
+ nfin=3
Cm m vss {2f*cscale}
Xload vdd vss y z inverter fins=4
.ends stack
"""


def test_flatten_and_groups(tmp_path):
    print("a stack is one group between two fixed nets, sizes reach the instance")
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    found = phase_noise.read_subcircuits(path)
    elements = phase_noise.flatten(found, "stack", "x1.", ["vdd", "0", "a", "y"])
    devices = [element for element in elements if element[0] == "n"]
    assert [device[1] for device in devices] == ["x1.np1", "x1.np2", "x1.xload.np", "x1.xload.nn"]
    assert devices[1][2] == ["x1.m", "a", "y", "vdd"] and devices[1][4] == "nfin=3"
    assert devices[2][4] == "nfin=4" and devices[2][2] == ["x1.z", "y", "vdd", "vdd"]
    groups = phase_noise.channel_groups(devices, {"vdd", "0", "a", "y", "x1.z"})
    assert sorted(sorted(outer) for _, outer in groups) == [["0", "x1.z"], ["vdd", "x1.z"], ["vdd", "y"]]


def test_garbled_netlist_fails(tmp_path):
    print("a missing file, an open .subckt or an unknown cell must raise")
    with pytest.raises(spice.SimulationError):
        phase_noise.read_subcircuits(tmp_path / "none.sp")
    path = tmp_path / "open.sp"
    path.write_text(".subckt open a b\nR1 a b 1k\n")
    with pytest.raises(ValueError):
        phase_noise.read_subcircuits(path)
    path.write_text(NETLIST)
    with pytest.raises(spice.SimulationError):
        phase_noise.flatten(phase_noise.read_subcircuits(path), "nokit_cell", "", [])
    with pytest.raises(spice.SimulationError):
        phase_noise.flatten(phase_noise.read_subcircuits(path), "stack", "", ["vdd", "0"])


def test_values_with_parameters():
    print("suffixes and parameters, and unknown names must raise")
    assert phase_noise.spice_value("{7f*cscale}", {"cscale": 1.2}) == pytest.approx(8.4e-15)
    assert phase_noise.spice_value("2Meg", {}) == pytest.approx(2e6)
    assert phase_noise.spice_value("{860k*rscale}", {"rscale": 0.8}) == pytest.approx(688e3)
    for text in ("{7f*nokit}", "7f;3", "", "{}", "{7f*}", "{1/0}"):
        with pytest.raises(ValueError):
            phase_noise.spice_value(text, {})


def test_garbled_raw_file_fails(tmp_path):
    print("a raw file with missing values must raise")
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e6\n")
    with pytest.raises(spice.SimulationError):
        phase_noise.read_ascii_raw(path)
    path.write_text("not a raw file\n")
    with pytest.raises(spice.SimulationError):
        phase_noise.read_ascii_raw(path)
    with pytest.raises(spice.SimulationError):
        phase_noise.read_ascii_raw(tmp_path / "none.raw")


def test_ring_noise_refuses_bad_operating_points():
    print("a band outside six bits or vctrl outside the supply must raise before any run")
    settings = {"header": "h", "netlist": "n", "vdd": 0.7, "temp": 25.0}
    with pytest.raises(ValueError):
        phase_noise.ring_noise(settings, "unused", 64, 0.35)
    with pytest.raises(ValueError):
        phase_noise.ring_noise(settings, "unused", 20, 0.8)
    with pytest.raises(ValueError):
        phase_noise.ring_noise(settings | {"netlist": None}, "unused", 20, 0.35)
    with pytest.raises(ValueError):
        phase_noise.loop_noise(settings, "unused", 20, 0.35, slope=-1.0)


def test_frozen_deck_holds_given_nets_and_solves_the_rest():
    print("held nets get sources, inner nets stay free, the sense net needs a held value")
    devices = [("x.np1", ["vdd", "a", "x.m", "vdd"], "pmos_lvt", "nfin=3"),
               ("x.np2", ["x.m", "a", "y", "vdd"], "pmos_lvt", "nfin=3")]
    deck = phase_noise.frozen_noise_deck("header.spice", devices, [([0, 1], {"vdd": 0.7, "a": 0.2, "y": 0.35}, "y")])
    lines = deck.splitlines()
    assert sum(line.startswith("Vc0n") for line in lines) == 3
    assert "N0d0 c0n1 c0n0 c0i_x_m c0n1 pmos_lvt nfin=3" in lines
    assert "N0d1 c0i_x_m c0n0 c0s c0n1 pmos_lvt nfin=3" in lines
    assert "Vs0 c0n2 c0s 0" in lines and "H0 h0 0 Vs0 1" in lines
    assert any(line.startswith("noise v(h0)") for line in lines)
    with pytest.raises(spice.SimulationError):
        phase_noise.frozen_noise_deck("header.spice", devices, [([0, 1], {"vdd": 0.7, "a": 0.2}, "y")])
    with pytest.raises(spice.SimulationError):
        phase_noise.frozen_noise_deck("header.spice", devices, [])


def test_capacitor_coupled_switch():
    print("a switch behind a large capacitor folds down through every harmonic, behind a small one hardly at all")
    phase = np.arange(256) / 256
    sensitivity = 2e12 + 3e13 * np.cos(2 * np.pi * phase) + 1e13 * np.sin(6 * np.pi * phase)
    density = 4 * KT / 100.0
    large = phase_noise.capacitor_coupled(sensitivity, density, 1e-9, 200e-12, 25.0)
    expected = (3e13 ** 2 / 2 + 1e13 ** 2 / 2) * density / (2 * np.pi) ** 2
    assert large == pytest.approx(expected, rel=1e-3)

    # 100 Ohm and 10 fF at 5 GHz: w R C = 0.0314 on the fundamental, 0.0942 on the third
    small = phase_noise.capacitor_coupled(sensitivity, density, 10e-15, 200e-12, 25.0)
    first, third = (2 * np.pi * 5e9 * 100 * 10e-15) ** 2, (2 * np.pi * 15e9 * 100 * 10e-15) ** 2
    expected = (3e13 ** 2 / 2 * first / (1 + first) + 1e13 ** 2 / 2 * third / (1 + third)) * density / (2 * np.pi) ** 2
    assert small == pytest.approx(expected, rel=1e-3)
    assert phase_noise.capacitor_coupled(sensitivity, 0.0, 10e-15, 200e-12, 25.0) == 0.0
    with pytest.raises(ValueError):
        phase_noise.capacitor_coupled(sensitivity[:8], density, 10e-15, 200e-12, 25.0)
    with pytest.raises(ValueError):
        phase_noise.capacitor_coupled(sensitivity, density, -1e-15, 200e-12, 25.0)

#!/usr/bin/env python3
"""Phase-select, interpolator and DTC bench"""

# inl_ps and inl_2g5_ps are the largest deviation of the sampling error from
# its least-squares straight line over every 16-bit residue r, after the DTC
# gain trim. The sampling error at r is r/2^16*T plus the DTC delay at the
# accumulator's DTC code less the delay of the accumulator's tap, from the
# measured tap and code delays. The trim is where sign-LMS on G balances over
# every residue, and the worse of the two gains it dithers between is taken.
# inl_cal_ps is the worst INL at 5.0 GHz over the G codes that pll_logic's own
# calibration holds once settled, run in Icarus around the typical model with
# this run's tap and DTC tables.
#
# Every device, ring and sampler included, gets its own threshold offset
# (delvtrand) drawn from the seed and its instance path, with sigma
# vt_sigma/sqrt(nfin).

import os
import sys

import numpy as np

from benches.logic import analog, calibration
from wachi import nonlinearity, pidtc, spice

# Only the two ends of the range are swept with mismatch, because every run
# is taken at 32 corner and seed points in sign-off.
FREQUENCIES = (5.0e9, 2.5e9)
NEAR = 0.03

# The channel next to 5.0 GHz whose fine residue moves 2^-12 a cycle, so that
# the calibration finds its pairs only across the wrap of the fine residue
CALIBRATION_CHANNEL = 19.9375 + 2 ** -12


def say(text):
    print(f"[pidtc] {text}", flush=True)


def fail(text):
    print(f"[pidtc] FAILED: {text}", flush=True)
    sys.exit(1)


def main():
    settings = spice.environment()
    if not settings["header"] or not settings["netlist"]:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if "SIGNOFF_MC_SEED" not in os.environ:
        fail("no mismatch seed (mc_seed) was given")
    # The seed arrives as 1 from the row's condition and as 1.0 from --at.
    seed_value = float(os.environ["SIGNOFF_MC_SEED"])
    if seed_value != int(seed_value) or seed_value < 1:
        fail(f"mc_seed {os.environ['SIGNOFF_MC_SEED']} is not a whole number of one or more")
    seed = int(seed_value)
    vt_sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
    folder = settings["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {settings['corner']} at {settings['temp']:g} C, vdd {settings['vdd']:.3f} V, "
        f"seed {seed}, vt sigma {vt_sigma * 1e3:.1f} mV for one fin")

    try:
        # find band and vctrl
        found, _ = pidtc.find_setting(settings, folder, FREQUENCIES, seed, vt_sigma, log=say)

        # sweep the taps
        sweeps = {}
        for target, (band, vctrl) in zip(FREQUENCIES, found):
            delays, period = pidtc.tap_sweep(settings, folder, band, vctrl, 1 / target, seed, vt_sigma,
                                              name=f"taps_{target / 1e9:.1f}")
            if abs(1 / (period * target) - 1) > NEAR:
                raise spice.SimulationError(f"the ring ran at {1 / period / 1e9:.4f} GHz, not near {target / 1e9:.2f} GHz")
            steps = np.diff(np.append(delays, delays[0] + period)) * 1e12
            step_pct = nonlinearity.step_deviation_pct(delays, period)
            say(f"{1 / period / 1e9:.4f} GHz, band {band}: steps {steps.min():.2f} to {steps.max():.2f} ps "
                f"against {period / 32 * 1e12:.2f} ps, worst {step_pct:.1f} %")
            say("  tap delays ps: " + " ".join(f"{value * 1e12:.1f}" for value in delays))
            sweeps[target] = (delays, period, step_pct)

        # sweep the DTC codes
        dtc = pidtc.dtc_sweep(settings, folder, seed, vt_sigma)
        dtc_range = dtc[-1] - dtc[0]
        code_steps = np.diff(dtc) * 1e12
        say(f"DTC range {dtc_range * 1e12:.2f} ps, code steps {code_steps.min():.3f} to {code_steps.max():.3f} ps")

        # trim G and take the nonlinearity
        inl = {}
        for target in (5.0e9, 2.5e9):
            delays, period, _ = sweeps[target]
            gain, value, _, on_rail = nonlinearity.trim(delays, dtc, period)
            if on_rail:
                say(f"{target / 1e9:.1f} GHz: G runs to its rail at {gain}, where the calibration sets cal_fail")
            say(f"{target / 1e9:.1f} GHz: G settles at {gain}, INL {value * 1e12:.2f} ps")
            inl[target] = value
    except (spice.SimulationError, ValueError) as error:
        fail(str(error))

    # run the logic's calibration on these tables and take the INL at every G it holds
    # A failed calibration leaves inl_cal_ps unprinted, which fails its row,
    # and keeps the bench's other figures.
    inl_cal = None
    delays, period, _ = sweeps[5.0e9]
    parameters = analog.load(analog.PARAMETERS)
    parameters["dtc_delays_s"] = dtc.tolist()
    parameters["tap_phases"] = ((delays - delays[0]) / period).tolist()
    before = spice.cpu_seconds()
    try:
        low, high, mean = calibration.held_gains(folder, parameters, CALIBRATION_CHANNEL, log=say)
    except RuntimeError as error:
        say(f"FAILED: calibration: {error}; inl_cal_ps is not given")
    else:
        residues = np.arange(2 ** nonlinearity.RESIDUE_BITS)
        held = {gain: nonlinearity.inl(nonlinearity.sampling_error(delays, dtc, period, gain, residues), residues)
                for gain in range(low, high + 1)}
        say(f"5.0 GHz: the calibration holds G {low} to {high} (mean {mean:.2f}), INL "
            + ", ".join(f"{value * 1e12:.2f} ps at {gain}" for gain, value in held.items()))
        inl_cal = max(held.values())
    say(f"calibration in Icarus: {spice.cpu_seconds() - before:.0f} s of CPU")

    say(f"ngspice and Icarus used {spice.cpu_seconds():.0f} s of CPU")
    print(f"inl_ps = {inl[5.0e9] * 1e12:.3f}")
    print(f"inl_2g5_ps = {inl[2.5e9] * 1e12:.3f}")
    if inl_cal is not None:
        print(f"inl_cal_ps = {inl_cal * 1e12:.3f}")
    print(f"dtc_range_ps = {dtc_range * 1e12:.3f}")
    print(f"pi_step_pct = {max(sweep[2] for sweep in sweeps.values()):.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Loop model bench: bandwidth, peaking, jitter, fractional spur and cold start"""

import os
import resource
import sys

import numpy as np

from wachi import characterise, loop_response, model, nonlinearity, spice
from wachi.characterise import progress

CHANNELS = [19.1875, 10.0625, 19.9375]
SPUR_CHANNEL = 19 + 2 ** -6
JITTER_CHANNEL = 19.1875 + 2 ** -12
JITTER_CORNERS = ["tt"]
COLD_START_CHANNELS = [10.0625, 19.1875, 19.9375, 19.1875 + 2 ** -12]
COLD_START_MODULE = "benches.logic.test_cold_start"
CALIBRATION_CHANNEL = 19.1875 + 2 ** -12
SETTLE_CYCLES = 1500
BAND_LOW, BAND_HIGH = 1e4, 1e8

# Sources made by transistors, which the raised jitter scales
DEVICE_SOURCES = ("ring", "sampler and pump", "interpolator and DTC", "reference buffer and clock")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.cpu_seconds() + own.ru_utime + own.ru_stime


def report_fit(fitted):
    ring, detector, fll, loop_filter = fitted.ring, fitted.detector, fitted.fll, fitted.filter
    progress(f"  ring: band {ring.band}, lock vctrl {fitted.lock_vctrl():.4f} V, K' {ring.gain:.3f} /V "
             f"from {ring.vctrl.size} points ({', '.join(f'{v:.3f}' for v in ring.vctrl)} V)")
    low, high = detector.saturation
    progress(f"  sampler and pump: gain {detector.gain * 1e6:.2f} uC/s at {detector.lock_error * 1e12:.2f} ps of error, "
             f"hold share {detector.hold:.3f}, charge {low * 1e15:.3f} to {high * 1e15:.3f} fC, "
             f"pulse {detector.pulse_width * 1e9:.3f} ns from {detector.pulse_start * 1e9:.3f} ns, vmid {detector.vmid:.4f} V")
    progress(f"  filter: R1 {loop_filter.r1 / 1e3:.2f} kOhm, C1 {loop_filter.c1 * 1e12:.2f} pF, C2 {loop_filter.c2 * 1e12:.3f} pF")
    if fll is None:
        progress("  helper pump: not fitted, as no figure of this bench uses it")
        return
    lead, lag = fll.dead_zone()
    progress(f"  helper pump: dead zone {lead * 1e9:.3f} ns lead, {lag * 1e9:.3f} ns lag, "
             f"{fll.current() * 1e6:.2f} uA beyond it, escape beyond {fll.escape_lead * 1e9:.3f} ns lead and "
             f"{fll.escape_lag * 1e9:.3f} ns lag")


def pattern_run(fitted, cycles):
    """The model on its channel from lock: the output's timing deviation (s) of each cycle after settling."""
    state, _ = fitted.run(SETTLE_CYCLES)
    _, records = fitted.run(cycles, state, residue=(SETTLE_CYCLES * fitted.fraction) % (1 << model.FRACTION_BITS))
    theta = np.array([record.theta for record in records])
    return -theta / (fitted.channel_n * model.F_REF), records


def pattern_period(fraction):
    return (1 << model.FRACTION_BITS) // np.gcd(fraction, 1 << model.FRACTION_BITS)


def fractional_spur(settings, shared):
    fitted = model.fit(settings, settings.folder, SPUR_CHANNEL, shared)
    progress(f"channel N = {SPUR_CHANNEL} ({SPUR_CHANNEL * model.F_REF / 1e9:.4f} GHz), fractional spur")
    report_fit(fitted)
    period = pattern_period(fitted.fraction)
    deviation, _ = pattern_run(fitted, 8 * period)
    spur, where = loop_response.largest_spur_dbc(deviation, model.F_REF, fitted.channel_n * model.F_REF, period)
    progress(f"  largest fractional spur {spur:.1f} dBc at {where / 1e6:.3f} MHz (model)")
    return spur


def jitter(settings, shared):
    """Integrated jitter with phase noise by source (model and estimates), and its table in the run folder."""
    from wachi import phase_noise

    fitted = model.fit(settings, settings.folder, JITTER_CHANNEL, shared)
    carrier = fitted.channel_n * model.F_REF
    progress(f"channel N = 19.1875 + 2^-12 ({carrier / 1e9:.6f} GHz), jitter")
    report_fit(fitted)
    missing = [name for name in ("ring_noise", "loop_noise", "integrate_jitter", "reference_s_phi") if not hasattr(phase_noise, name)]
    if missing:
        raise RuntimeError(f"jitter not run: wachi.phase_noise has no {', '.join(missing)}")

    offsets = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), 401)
    closed = fitted.closed_loop(offsets)
    error_transfer = np.abs(1 - closed) ** 2
    through = np.abs(closed) ** 2
    omega = 2 * np.pi * carrier
    sources = {}

    # Fractional pattern first, from the model's own run, as it needs the interpolator tables
    # The pattern is taken with G at the sign-LMS balance over every residue, not at its reset code.
    period = pattern_period(fitted.fraction)
    try:
        fitted.taps, fitted.dtc = fitted.table_source()
        fitted.gain, _, _, on_rail = nonlinearity.trim(fitted.taps, fitted.dtc, 1 / carrier)
        progress(f"  DTC gain trimmed to {fitted.gain}" + (", at its rail" if on_rail else ""))
        deviation, _ = pattern_run(fitted, 2 * period)
    except RuntimeError as error:
        pattern_failure = f"the fractional pattern was not run: {error}"
        progress(f"  FAILED: {pattern_failure}; the random sources follow without it")
        pattern, pattern_rms = np.zeros_like(offsets), None
    else:
        pattern_failure = None
        pattern = loop_response.tone_density(deviation, model.F_REF, carrier, period, offsets)
        pattern_rms = loop_response.pattern_jitter_s(deviation, model.F_REF, period, BAND_LOW, BAND_HIGH)

    failures = [pattern_failure] if pattern_failure else []

    # Ring through 1 - H
    try:
        ring = phase_noise.ring_noise(settings, settings.folder / "ring_noise", fitted.ring.band, fitted.lock_vctrl())
    except (RuntimeError, ValueError) as error:
        failures.append(f"ring noise: {error}")
        progress(f"  FAILED: ring noise: {error}")
    else:
        ring_offsets, ring_s_phi = ring["offsets_hz"], ring["s_phi"]
        ring_open = np.exp(np.interp(np.log(offsets), np.log(ring_offsets), np.log(ring_s_phi)))
        sources["ring"] = ring_open * error_transfer

    # Filter resistor through the ring's tuning, then 1 - H
    resistor = loop_response.resistor_s_phi(offsets, fitted.filter.r1, fitted.filter.c1, fitted.filter.c2,
                                            fitted.ring.gain * carrier, settings.temp + 273.15)
    sources["filter resistor"] = resistor * error_transfer

    # In-loop white sources, as timing at the sampler, through H
    lock = fitted.detector.lock_error
    slope = abs(float(fitted.sample(lock + 0.5e-12) - fitted.sample(lock - 0.5e-12))) / 1e-12
    try:
        loop = phase_noise.loop_noise(settings, settings.folder / "loop_noise", fitted.ring.band, fitted.lock_vctrl(), slope=slope)
    except (RuntimeError, ValueError) as error:
        failures.append(f"in-loop sources: {error}")
        progress(f"  FAILED: in-loop sources: {error}")
        loop = None
    if loop is not None:
        timing = loop["sources_s2_per_hz"] if isinstance(loop, dict) and "sources_s2_per_hz" in loop else loop
        groups = {"sampler and pump": ("sampler", "pump"), "interpolator and DTC": ("interpolator", "phase_buffers", "dtc"),
                  "reference buffer and clock": ("reference_buffer", "sampling_clock")}
        if unknown := set(timing) - {name for names in groups.values() for name in names}:
            raise RuntimeError(f"loop noise sources {sorted(unknown)} belong to no group")
        for group, names in groups.items():
            density = sum(float(timing[name]) for name in names if name in timing)
            sources[group] = omega ** 2 * density * through

    # Reference oscillator, as assumed in wachi.phase_noise, scaled to the output
    sources["reference oscillator"] = phase_noise.reference_s_phi(offsets) * fitted.channel_n ** 2 * through

    # Integrate and tabulate
    total = np.zeros_like(offsets)
    table = settings.folder / "phase_noise_by_source.txt"
    names = list(sources)
    with open(table, "w") as out:
        out.write("# Phase noise by source, one-sided S_phi in dBrad^2/Hz, at N = 19.1875 + 2^-12, "
                  f"{settings.corner}, {settings.temp:g} C (model)\n")
        out.write(f"# Random parts: {phase_noise.NOISE_MODEL}\n")
        out.write("# The fractional pattern is tones, spread over the cells of this grid; -300 marks a cell without one.\n")
        out.write("# offset_hz  " + "  ".join(name.replace(" ", "_") for name in names) + "  fractional_pattern\n")
        for index, offset in enumerate(offsets):
            values = [sources[name][index] for name in names] + [max(pattern[index], 1e-30)]
            out.write(f"{offset:11.4e}  " + "  ".join(f"{10 * np.log10(value):8.2f}" for value in values) + "\n")
    for name in names:
        value = phase_noise.integrate_jitter(offsets, sources[name], carrier, BAND_LOW, BAND_HIGH)
        total += sources[name]
        progress(f"  jitter from {name}: {value * 1e12:.3f} ps rms (estimate)")
    random_part = phase_noise.integrate_jitter(offsets, total, carrier, BAND_LOW, BAND_HIGH)
    progress(f"  random jitter, all sources: {random_part * 1e12:.3f} ps rms (estimate)")
    progress(f"  phase noise by source in {table}")
    progress("  the random parts are estimates from simulated sensitivities and device noise, "
             "with BSIM-CMG's default noise parameters; the ASAP7 cards set none")
    if failures:
        raise RuntimeError("jitter not given: " + "; ".join(failures))

    # Every transistor source raised by 5 dB. The filter resistor is ideal and
    # its 4kTR does not depend on the device cards, so it is kept, as are the
    # assumed crystal and the fractional pattern, which is not noise.
    raised = phase_noise.raised_sources(sources, DEVICE_SOURCES)
    raised_part = phase_noise.integrate_jitter(offsets, sum(raised.values()), carrier, BAND_LOW, BAND_HIGH)
    progress(f"  random jitter with every device's noise {phase_noise.DEVICE_NOISE_RAISE_DB:+.0f} dB "
             f"({', '.join(DEVICE_SOURCES)}): {raised_part * 1e12:.3f} ps rms (estimate)")

    # Ring's figure of merit in its 1/f^2 region
    fom = phase_noise.ring_figure_of_merit(ring, phase_noise.FOM_OFFSET)
    progress(f"  ring: L(1 MHz) {ring['l_1mhz_dbc']:.2f} dBc/Hz, {ring['ring_power_mw']:.3f} mW, "
             f"{ring['frequency_hz'] / 1e9:.4f} GHz, flicker corner {ring['flicker_corner_hz'] / 1e3:.0f} kHz; "
             f"figure of merit {fom:.2f} dBc/Hz at {phase_noise.FOM_OFFSET / 1e6:g} MHz (estimate)")

    progress(f"  jitter from the fractional pattern: {pattern_rms * 1e12:.3f} ps rms (model, deterministic)")
    return (float(np.sqrt(random_part ** 2 + pattern_rms ** 2)), float(np.sqrt(raised_part ** 2 + pattern_rms ** 2)), fom)


def cold_start(settings, shared):
    """coldstart_us of each channel, the logic in Icarus around the model fitted at this corner from reset with G at its reset code, and the parameters' path."""
    from benches import logic_bench
    from benches.logic import fit_parameters

    # Write the analog side's parameters from this run's own block runs
    progress("cold start: the logic in Icarus around the model fitted at this corner")
    fits = {channel: model.fit(settings, settings.folder, channel, shared) for channel in COLD_START_CHANNELS}
    parameters = fit_parameters.collect(settings, shared, fits, "benches/model.py", window_ends=False)
    path = settings.folder / "logic_parameters.json"
    fit_parameters.write(parameters, path)
    os.environ["LOGIC_PARAMETERS"] = str(path)

    # Run every channel and read its figure
    before = spice.cpu_seconds()
    tests, rows = logic_bench.simulate(settings.folder / "cold_start", COLD_START_MODULE)
    progress(f"  cold starts in Icarus: {spice.cpu_seconds() - before:.1f} CPU-s")
    figures, failures = [], []
    for name in logic_bench.cases(COLD_START_MODULE):
        own = {row["figure"]: row for row in rows if row.get("test") == name and "figure" in row}
        if name not in tests or "coldstart_us" not in own:
            failures.append(f"cold start case {name} gave no figure")
            continue
        row = own["coldstart_us"]
        progress(f"  N = {own['channel']['value']:.6f}: cold start {row['value']:.3f} us ({row['detail']}) (model and RTL)")
        figures.append(row["value"])
    return figures, failures, path


def calibration_offset(settings, path):
    """Mean G that the logic's calibration holds around the model fitted at this corner, less the G at which the model's DTC spans one interpolator step."""
    from benches.logic import analog, calibration

    parameters = analog.load(path)
    low, high, mean = calibration.held_gains(settings.folder, parameters, CALIBRATION_CHANNEL, log=progress)
    step = 1 / (CALIBRATION_CHANNEL * model.F_REF * model.TAPS)
    span = nonlinearity.span_gain(np.array(parameters["dtc_delays_s"]), step)
    if span is None:
        raise RuntimeError("the model's DTC never spans one interpolator step")
    progress(f"  calibration on N = {CALIBRATION_CHANNEL:.6f}: G {low} to {high}, mean {mean:.2f}, "
             f"against {span:.2f}, where the model's DTC spans one interpolator step (model and RTL)")
    return mean - span


def main():
    settings = characterise.settings_from_environment()
    progress(f"corner {settings.corner}, {settings.temp:g} C, vdd {settings.vdd:.3f} V, rscale {settings.rscale}, "
             f"cscale {settings.cscale}, wire {settings.wire:.3g} F")
    failures = []

    # The first channel's fit also fits the helper pump, which the cold start needs
    shared = {}

    # Bandwidth and peaking, linearised about lock
    for channel in CHANNELS:
        fitted = model.fit(settings, settings.folder, channel, shared)
        bandwidth, peaking = fitted.bandwidth_and_peaking()
        progress(f"channel N = {channel} ({channel * model.F_REF / 1e9:.4f} GHz): bandwidth and peaking "
                 f"from the model linearised about lock")
        report_fit(fitted)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}", flush=True)
        print(f"peaking_db = {peaking:.4f}", flush=True)

    # Fractional spur near an integer channel
    try:
        print(f"frac_spur_dbc = {fractional_spur(settings, shared):.3f}", flush=True)
    except RuntimeError as error:
        failures.append(str(error))
        progress(f"FAILED: {error}")

    # Jitter at typical, also with the device noise raised, and the ring's figure of merit
    if settings.corner in JITTER_CORNERS:
        try:
            nominal, raised, fom = jitter(settings, shared)
            print(f"jitter_ps = {nominal * 1e12:.4f}", flush=True)
            print(f"jitter_5db_ps = {raised * 1e12:.4f}", flush=True)
            print(f"ring_fom_dbc = {fom:.2f}", flush=True)
        except (RuntimeError, ImportError, ValueError) as error:
            failures.append(str(error))
            progress(f"FAILED: {error}")

    # Cold start at every channel of the range and on the DTC's channel
    path = None
    try:
        figures, missing, path = cold_start(settings, shared)
    except (RuntimeError, ValueError) as error:
        figures, missing = [], [f"cold start not run: {error}"]
    for figure in figures:
        print(f"coldstart_us = {figure:.4f}", flush=True)
    for text in missing:
        failures.append(text)
        progress(f"FAILED: {text}")

    # DTC gain calibration on the same parameters, from lock with G at its reset code
    # A failed calibration leaves cal_offset_codes unprinted, which fails its
    # row, and keeps the bench's other figures, which a loop fault must still move.
    try:
        if path is None:
            raise RuntimeError("no parameters were written")
        print(f"cal_offset_codes = {calibration_offset(settings, path):.3f}", flush=True)
    except (RuntimeError, ValueError) as error:
        progress(f"FAILED: calibration: {error}; cal_offset_codes is not given")

    for name, seconds in settings.runs:
        progress(f"  run {name}: {seconds:.1f} CPU-s")
    total = cpu_seconds()
    progress(f"CPU time {total:.0f} s at {settings.corner}")
    print(f"cpu_s = {total:.1f}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"[model] failed: {error}", file=sys.stderr)
        sys.exit(1)

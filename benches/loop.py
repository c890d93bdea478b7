"""Closed-loop lock bench"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from wachi import characterise, measure, model, pidtc, spice

F_REF = 250e6
T_REF = 1 / F_REF
N_INT = 19
FRAC = 0x3000
RATIO = N_INT + FRAC / 2**16
F_TARGET = RATIO * F_REF
# The sampler's range ends about 5 ps to the positive side of the lock point
# and 11 ps to its negative side, so the step is placed on the negative side.
# The alignment runs measure the whole deck's sampler against the model's
# (within 0.6 ps at tt, ss and ss_wire2x), and the step counts from there.
PHASE_ERROR = -5e-12
# A sample this far from the nearest rising crossing may lie on a falling
# edge, and one this close to either rail on the sampler's floor or ceiling
NEAR_CROSSING = 40e-12
RAIL_MARGIN = 0.1
# The sampling gate has opened fully this long after clk_s falls
SAMPLE_SETTLE = 20e-12
# The logic leaves reset before the first reference edge, so that the codes
# already step when the alignment measures the held frequency, because their
# first step moves the ring's frequency by up to 2e-4.
RESET_RELEASE = 0.5e-9
# The ring's frequency settles from its start for about 8 ns, and a hold
# window inside that read it 300 to 500 ppm fast at tt and ss. The codes then
# pull the ring in a pattern of four reference cycles (about +240, +130, +10
# and -90 ppm at tt), and a window of two cycles read its mean about 100 ppm
# off, so the hold runs 26 ns and is read over its last four cycles.
LOOP_RELEASE = 26e-9
HOLD_WINDOW = 4 * T_REF
# The second trim goes into the lock run unconfirmed, because the lock run's
# own hold measures what it leaves, and the model starts from that (at ss a
# third run only confirmed +32 ppm after a trim of -729 ppm)
ALIGN_RUNS = 2
WINDOW = 20
SPUR_CYCLES = 16
# Model runs that place its start against its own settled pattern
MODEL_PASSES = 2
# Cycles in which the residue of N = 19.1875 repeats
PATTERN = 2**16 // np.gcd(FRAC, 2**16)
SETTLE_MIN = 8
# The step's fast part decays with a time constant of about 7.5 cycles at
# ss_wire2x and the zero's slow tail follows, so the lock window starts at
# most 16 cycles after the release, past twice that time constant, where the
# model settles the step to a tenth.
SETTLE_MAX = 16
# Where the model's step response still drifts by DRIFT_SHARE of the drift
# limit over a window from cycle 16, the window starts one cycle past the
# first start from which it no longer does, up to SETTLE_LONGEST cycles after
# the release. The transistors' tail is the slower at ss_wire2x, where a
# window from cycle 16 drifted by 0.0345 ps a cycle against the model's 0.027
# (note on the lock window's start).
DRIFT_SHARE = 0.75
SETTLE_LONGEST = 28
# The deck stopped at 4 ps in its first 0.3 ns, at the same instant with any
# of the clocked cells, and ran through at 3 ps. The model's tap and DTC tables
# are integrated the same way, so the step is theirs.
MAX_STEP = pidtc.LOOP_INTEGRATION[0]
# At -40 C singular solves of the kit's cards stopped the deck with trap at
# 3 ps, and it ran through at 2 ps (note on the stops at ff named on the
# gate loads)
COLD_MAX_STEP = pidtc.COLD_LOOP_INTEGRATION[0]
COLD = 0.0
OPTIONS = "klu bypass=1"
# A lock window counts as settled below this drift of the sampled error
DRIFT_LIMIT = 0.02e-12
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ring", "phase_mux", "pi", "dtc", "refbuf", "sample_timing", "sspd", "gm_pump",
          "loop_filter", "pfd", "fll_pump", "vctrl_mon", "mmd", "bias", "outbuf"]
CODE_PORTS = ["ratio0", "ratio1", "ratio2", "ratio3", "ratio4", "quad0", "quad1", "pi0", "pi1", "pi2",
              "dtc0", "dtc1", "dtc2", "dtc3", "dtc4", "dtc5", "div_rst", "chop"]
SAVED = ["clk_out", "escape", "vctrl", "supply", "phase_out", "clk_s", "p0", "zero", "div", "ref_clean", "ref",
         "quad0", "quad1", "pi0", "pi1", "pi2", "vhold", "vmid", "sampled"]
DUTY_CODE = 64
OUTPUTS = ["clk_out", "sign", "escape", "low", "high", "div", "vctrl"]


def say(text):
    print(f"[loop] {text}", flush=True)


def head(settings, stand_ins):
    lines = [f"* {settings['corner']} loop", f'.include "{settings["header"]}"']
    lines += [f'.include "{ROOT / "benches" / "behavioural" / (block + ".sp")}"' for block in stand_ins]
    lines += [f'.include "{settings["netlist"]}"']
    return lines


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def top_ports(settings):
    """Port names of the pll top level, read from the netlist under test."""
    text = Path(settings["netlist"]).read_text()
    found = re.search(r"^\.subckt\s+pll\s+(.*(?:\n\+.*)*)", text, re.I | re.M)
    if not found:
        raise spice.SimulationError("the netlist holds no pll subcircuit")
    return found.group(1).replace("\n+", " ").split()


def top_instance(settings, nets):
    """The pll instance, with every input that nets leaves out tied low through 1 kOhm."""
    ports = top_ports(settings)
    lines, tied = [], []
    for port in ports:
        if port not in nets and port not in OUTPUTS:
            lines.append(f"Rtie_{port} {port} 0 1k")
            tied.append(port)
    lines.append("xpll " + " ".join(nets.get(port, port) for port in ports) + " pll")
    return lines, tied


# Closed loop

def logic_lines(vdd, skew):
    """The accumulator through d_cosim, bridged with 10 ps edges into the inverters that drive the codes.

    The divider's skew in whole VCO periods reaches the logic as a static
    input, which it takes up over the counts after the divider's first.
    """
    library = ROOT / "build" / "cosim" / "pll_logic_cosim.so"
    if not library.is_file():
        raise spice.SimulationError(f"{library} is missing: run make cosim")
    fcw = bits((N_INT << 16) | FRAC, 21)

    # d_cosim fills its vectors from the most significant bit
    inputs = ["one" if bit else "zero" for bit in reversed(fcw + bits(skew, 4))] + ["logic_rst_n", "logic_ref"]
    outputs = [f"~{port}_d" for port in reversed(CODE_PORTS)]
    lines = [f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
             f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise=10p t_fall=10p)",
             ".model logic_one d_pullup", ".model logic_zero d_pulldown",
             f'.model logic_model d_cosim simulation="{library}" delay=20p',
             "Aone one logic_one", "Azero zero logic_zero",
             "Ainputs [ref rst_n] [logic_ref logic_rst_n] logic_in",
             f"Alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic_model"]
    for port in CODE_PORTS:
        lines.append(f"A{port} [{port}_d] [{port}_n] logic_out")
    lines.append("xdrivers vdd 0 " + " ".join(f"{port}_n" for port in CODE_PORTS) + " " + " ".join(CODE_PORTS) + " code_drivers")
    return lines


def start_levels(settings, vmid, band):
    """Initial levels of the nodes that no operating point gives: the ring's stages, the ring's and the interpolator's band plates, vmid, vhold and the window references.

    The window references sit on a resistor ladder with 0.5 pF on each tap,
    which would take tens of ns to charge from 0 V while the monitor's input
    node is pushed past vdd.
    """
    fitted = characterise.as_settings(settings, settings["folder"])
    ring = characterise.ring_start(fitted, "xpll.xring")
    ring |= characterise.plate_start(fitted, "pll", "xpll", band, ring)
    top, middle, bottom = (characterise.element_value(fitted.netlist, "bias", name) for name in ("Rtop", "Rmid", "Rbot"))
    total = top + middle + bottom
    ladder = {"xpll.vlo": settings["vdd"] * bottom / total, "xpll.vhi": settings["vdd"] * (bottom + middle) / total}
    return {"xpll.vmid": vmid, "xpll.vhold": vmid} | ladder | ring


def carried_levels(start, path):
    """Start levels for the next run, with vmid and vhold at vmid's mean over the last nanosecond of this one.

    vmid sits on 2 pF and settles over more than a run. The band plates are
    held through their weak devices and settle within a run, so none is
    carried.
    """
    data = spice.read_columns(path, ["xpll.vmid"], 0)
    late = data["time"] >= data["time"][-1] - 1e-9
    levels = dict(start)
    levels["xpll.vmid"] = levels["xpll.vhold"] = float(data["xpll.vmid"][late].mean())
    return levels


def loop_deck(settings, stand_ins, band, skew, vpreset, ref_delay, stop, start, name, carry=False):
    """The whole loop, started from rest with the ring, the filter and the detector's references set.

    The chopped comparator's latch gives the deck no operating point, so it
    starts from rest (uic). The slow nodes (the filter, vmid on its 2 pF,
    vhold and the ring's band plates) start at the levels in start, and the
    rest settle well before the release. With carry the run also writes the
    levels that carried_levels reads.
    """
    vdd = settings["vdd"]
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "clk_out": "clk_out", "en": "en", "fll_en": "fll_en",
            "preset": "preset", "vpreset": "vpreset", "sign": "sign", "escape": "escape", "low": "low",
            "high": "high", "div": "div", "vctrl": "vctrl"}
    nets |= {port: port for port in CODE_PORTS}
    for index in range(6):
        nets[f"band{index}"] = f"band{index}"
    for index in range(7):
        nets[f"dcc{index}"] = f"dcc{index}"
    instance, _ = top_instance(settings, nets)
    lines = head(settings, stand_ins)
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vref_source ref_source 0 pulse(0 {vdd} {ref_delay:.6g} 25p 25p {T_REF / 2 - 25e-12:.6g} {T_REF:.6g})",
              "Rref ref_source ref 200",
              f"Vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 25e-12:.4g} {vdd})",
              "Rrst rst_source rst_n 200",
              f"Vpreset_source preset_source 0 pwl(0 {vdd} {LOOP_RELEASE:.4g} {vdd} {LOOP_RELEASE + 25e-12:.4g} 0)",
              "Rpreset preset_source preset 200",
              f"Vpreset vpreset_source 0 {vpreset:.6g}", "Rvpreset vpreset_source vpreset 1k",
              "Ren en vdd 1k", "Rfll_en fll_en 0 1k"]
    for index, bit in enumerate(bits(band, 6)):
        lines.append(f"Rband{index} band{index} {'vdd' if bit else '0'} 1k")
    # Hold the duty code at its middle, where the corrector starts its search
    for index, bit in enumerate(bits(DUTY_CODE, 7)):
        lines.append(f"Rdcc{index} dcc{index} {'vdd' if bit else '0'} 1k")
    lines += logic_lines(vdd, skew)
    lines += instance
    levels = {"vctrl": vpreset, "xpll.xfilter.zero": vpreset} | start
    saves = [f"wrdata {name}_wave.txt v(clk_out) v(escape) v(vctrl) i(Vdd) v(xpll.phase_out) v(xpll.clk_s) v(xpll.p0) "
             "v(xpll.xfilter.zero) v(div) v(xpll.ref_clean) v(ref) v(quad0) v(quad1) v(pi0) v(pi1) v(pi2) v(xpll.vhold) v(xpll.vmid) "
             f"v(xpll.xsspd.{settings['sampling_node']})"]
    if carry:
        saves.append(f"wrdata {name}_carry.txt v(xpll.vmid)")
    lines += ["Cload clk_out 0 100f",
              ".ic " + " ".join(f"v({node})={level:.5g}" for node, level in levels.items()),
              f".options {OPTIONS}",
              f".tran 1p {stop:.6g} 0 {COLD_MAX_STEP if settings['temp'] < COLD else MAX_STEP} uic",
              ".control", "set wr_singlescale", "run", *saves,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampled_error(wave, vdd, after):
    """Time from each sampling instant to the nearest rising crossing of the interpolator output."""
    samples = measure.window(measure.edge_times(wave["time"], wave["clk_s"], vdd / 2, rising=False), after, wave["time"][-1] - T_REF / 4)
    crossings = measure.edge_times(wave["time"], wave["phase_out"], vdd / 2)
    if samples.size == 0 or crossings.size < 2:
        raise spice.SimulationError("no sampling instants or no interpolator edges")
    nearest = crossings[np.abs(crossings[None, :] - samples[:, None]).argmin(axis=1)]
    return samples, nearest - samples


def detector_offset(wave, vdd, detector, null):
    """Offset of the whole deck's sampler from the model's, or None where no sample lies on its slope.

    Each sample near a rising crossing and clear of the rails gives the
    error at which the model samples the same voltage, read on the model's
    slope through its null, and the offset is the median of the measured
    less the modelled errors.
    """
    grid = np.linspace(detector.error[0], detector.error[-1], 2001)
    curve = detector.sample(grid)
    slope = np.sign(np.diff(curve))
    centre = int(np.clip(np.searchsorted(grid, null), 1, grid.size - 2))
    direction = slope[centre]
    if direction == 0:
        raise spice.SimulationError("the model's sampler has no slope at its null")
    low, high = centre, centre
    while low > 0 and slope[low - 1] == direction:
        low -= 1
    while high < slope.size - 1 and slope[high + 1] == direction:
        high += 1
    branch_error, branch_voltage = grid[low:high + 2], curve[low:high + 2]
    if direction < 0:
        branch_error, branch_voltage = branch_error[::-1], branch_voltage[::-1]
    samples, error = sampled_error(wave, vdd, 0.0)
    sampled = np.interp(samples + SAMPLE_SETTLE, wave["time"], wave["sampled"])
    offsets = []
    for time, measured, voltage in zip(samples, error, sampled):
        usable = (abs(measured) < NEAR_CROSSING and RAIL_MARGIN < voltage < vdd - RAIL_MARGIN
                  and branch_voltage[0] <= voltage <= branch_voltage[-1])
        line = f"t {time * 1e9:6.2f} ns  sampled error {measured * 1e12:7.2f} ps  sampled {voltage:.4f} V"
        if usable:
            modelled = float(np.interp(voltage, branch_voltage, branch_error))
            offsets.append(measured - modelled)
            line += f"  model error {modelled * 1e12:7.2f} ps"
        say(line)
    return float(np.median(offsets)) if offsets else None


def run_loop(settings, stand_ins, band, skew, vpreset, ref_delay, stop, start, name, carry=False):
    text = loop_deck(settings, stand_ins, band, skew, vpreset, ref_delay, stop, start, name, carry)
    spice.run(text, settings["folder"], name)
    wave = spice.read_columns(settings["folder"] / f"{name}_wave.txt", SAVED, stop)
    if carry:
        return wave, carried_levels(start, settings["folder"] / f"{name}_carry.txt")
    return wave


def first_residue(wave, vdd, fitted, sample):
    """Accumulator residue at the first sample after the release, checked against the codes on the deck's nets.

    The accumulator leaves reset at zero and adds the fraction on every
    falling reference edge, and the codes of the new residue are launched
    on the same edge.
    """
    falling = measure.window(measure.edge_times(wave["time"], wave["ref"], vdd / 2, rising=False), RESET_RELEASE, sample)
    residue = falling.size * FRAC % (1 << model.FRACTION_BITS)
    level = {name: int(np.interp(sample, wave["time"], wave[name]) > vdd / 2) for name in ("quad1", "quad0", "pi2", "pi1", "pi0")}
    tap = 16 * level["quad1"] + 8 * level["quad0"] + 4 * level["pi2"] + 2 * level["pi1"] + level["pi0"]
    expected, _ = model.phase_codes(residue, fitted.gain)
    if tap != expected:
        raise spice.SimulationError(f"the codes at the first sample give tap {tap}, but {falling.size} falling edges "
                                    f"give residue {residue:#06x} and tap {expected}")
    return residue


def release_frequency(wave, vdd, gain):
    """Ring frequency that the loop meets at the release.

    The p0 edges of the last HOLD_WINDOW of the hold, a whole pattern of the
    codes' pull, give the held frequency, every period kept, at vctrl's mean
    over those edges. After the release vctrl settles onto the filter's zero
    node, which the pump's current through the preset switches leaves a
    little apart from it, so the frequency is moved by K' times that
    difference.
    """
    edges = measure.window(measure.edge_times(wave["time"], wave["p0"], vdd / 2), LOOP_RELEASE - HOLD_WINDOW, LOOP_RELEASE)
    held = measure.mean_frequency_hz(edges)
    vctrl = measure.time_average(wave["time"], wave["vctrl"], edges[0], edges[-1])
    return held * (1 + gain * (np.interp(LOOP_RELEASE, wave["time"], wave["zero"]) - vctrl))


def divider_offsets(wave, vdd, after):
    """Time from each reference edge at the PFD to the divider's edge near it, for divider edges after a time.

    A divider edge more than half a reference cycle past the last reference
    edge of the run has no reference edge to be measured against, so it is
    left out.
    """
    references = measure.edge_times(wave["time"], wave["ref_clean"], vdd / 2)
    if references.size < 2:
        raise spice.SimulationError("the reference at the PFD gave fewer than two edges")
    edges = measure.window(measure.edge_times(wave["time"], wave["div"], vdd / 2), after, references[-1] + T_REF / 2)
    if edges.size == 0:
        raise spice.SimulationError("the divider gave no edge")
    return measure.edge_offsets(edges, references)


def divider_skew(wave, vdd):
    """Whole VCO periods that centre the divider's edges on the reference.

    The divider's first count after release is short, and centring it by
    whole VCO periods is what the sequencer will do at the hand-over. The
    logic takes the skew up one period a count, over the counts after the
    first, and its input holds 0 to 15.
    """
    offset = float(np.mean(divider_offsets(wave, vdd, RESET_RELEASE)))
    skew = int(round(-offset * F_TARGET))
    if not 0 <= skew <= 15:
        raise spice.SimulationError(f"the divider's edges are {offset * 1e9:.3f} ns off, more than the logic's skew can take up")
    say(f"divider edges lie {offset * 1e9:+.3f} ns from the reference; the counts after the first take up {skew:+d} VCO periods")
    return skew


def align(settings, stand_ins, band, vpreset, gain, detector, start):
    """Trim the preset on the whole deck and place the reference so the first sample after release is PHASE_ERROR from the deck's null.

    Each run holds the preset, measures the frequency that the loop will meet
    and the first sampling error after the release, and trims the preset by
    the model's K', or from the second run on by the K' that the two last
    holds measured where it lies within a factor of 2 of the model's, because
    at ss the model's K' left the second trim 50 ppm short. The trim changes
    the ring's phase at the release by the
    frequency step times the release time, which is added to the measured
    error. Each run starts with vmid where the one before it ended, and
    moves the model's null by the offset of the deck's sampler that it
    measures. The first run also finds the divider's skew, which the second
    applies.
    """
    vdd = settings["vdd"]
    stop = LOOP_RELEASE + 1.5 * T_REF
    ref_delay = 1e-9
    skew = 0
    null = detector.lock_error
    offset = 0.0
    previous = None
    for attempt in range(ALIGN_RUNS):
        wave, start = run_loop(settings, stand_ins, band, skew, vpreset, ref_delay, stop, start, f"align{attempt}", carry=True)
        if attempt == 0:
            skew = divider_skew(wave, vdd)
        frequency = release_frequency(wave, vdd, gain)
        step = F_TARGET / frequency - 1
        trim_gain = gain
        if previous is not None and vpreset != previous[0]:
            measured_gain = (frequency / previous[1] - 1) / (vpreset - previous[0])
            if 0.5 * gain < measured_gain < 2 * gain:
                trim_gain = measured_gain
            say(f"the last two holds give K' {measured_gain:.3f} /V against the model's {gain:.3f} /V; the trim takes {trim_gain:.3f} /V")
        previous = (vpreset, frequency)
        vpreset += step / trim_gain
        say(f"held preset runs the ring at {frequency / 1e9:.5f} GHz ({step * 1e6:+.0f} ppm to go); preset trimmed to {vpreset:.5f} V")
        found = detector_offset(wave, vdd, detector, null)
        if found is None:
            say(f"no sample lies on the sampler's slope; the offset from the model stays {offset * 1e12:+.2f} ps")
        else:
            offset = found
            say(f"the whole deck samples {offset * 1e12:+.2f} ps from the model")
        samples, error = sampled_error(wave, vdd, LOOP_RELEASE)
        expected = error[0] - step * samples[0]
        # The error is known only modulo a VCO period, so the reference moves
        # by the nearest equivalent and stays centred on the divider's edge.
        move = expected - null - offset - PHASE_ERROR
        ref_delay += move - round(move * F_TARGET) / F_TARGET
        say(f"first sample after release is {error[0] * 1e12:.1f} ps from its crossing, {expected * 1e12:.1f} ps after the trim; "
            f"reference moved to {ref_delay * 1e12:.1f} ps")
    return vpreset, ref_delay, start, skew, offset


def model_drift(predicted, start):
    """The drift that the lock window would measure on the model's step response, for a window from cycle start."""
    return measure.drift_per_cycle(predicted[start:start + WINDOW], PATTERN)


def window_start(predicted, settle):
    """The lock window's first cycle: settle, or one past the first later start where the model drifts by less than DRIFT_SHARE of the limit, up to SETTLE_LONGEST."""
    if predicted.size < SETTLE_LONGEST + WINDOW:
        raise ValueError(f"the model's response holds {predicted.size} cycles, fewer than {SETTLE_LONGEST + WINDOW}")
    start = settle
    while start < SETTLE_LONGEST and abs(model_drift(predicted, start)) >= DRIFT_SHARE * DRIFT_LIMIT:
        start += 1
    return settle if start == settle else min(start + 1, SETTLE_LONGEST)


def report(settings, wave, cpu):
    vdd = settings["vdd"]
    edges = measure.edge_times(wave["time"], wave["clk_out"], vdd / 2)
    end = wave["time"][-1]
    start = end - WINDOW * T_REF
    samples, error = sampled_error(wave, vdd, LOOP_RELEASE)
    drift = measure.drift_per_cycle(error[samples > start], PATTERN)
    verdict = "settled" if abs(drift) < DRIFT_LIMIT else "not settled"
    say(f"the sampled error drifts {drift * 1e12:+.4f} ps a cycle over the lock window ({verdict})")
    for time, value in zip(samples, error):
        say(f"t {time * 1e9:7.2f} ns  sampled error {value * 1e12:7.2f} ps  vctrl {np.interp(time, wave['time'], wave['vctrl']):.5f} V  "
            f"vhold {np.interp(time + T_REF / 2, wave['time'], wave['vhold']):.4f} V")
    figures = {
        "phase_error_ps": measure.lock_error_ps(edges, F_REF, RATIO, cycles=WINDOW),
        "power_mw": measure.average_power_mw(wave["time"], -wave["supply"], vdd, start, end),
        "ref_spur_dbc": measure.ref_spur_dbc(edges, F_REF, RATIO, cycles=SPUR_CYCLES),
        "escapes": measure.count_pulses(wave["time"], wave["escape"], vdd / 2, start, end),
        "divider_offset_ns": float(np.max(np.abs(divider_offsets(wave, vdd, start))) * 1e9),
        "final_sampled_error_ps": float(np.max(np.abs(error[samples > start])) * 1e12),
        "drift_ps_per_cycle": abs(drift) * 1e12,
        "cpu_s": cpu,
    }
    np.savetxt(settings["folder"] / "sampled_error.txt", np.column_stack([samples, error]), header="time_s error_s")
    thinned = slice(None, None, max(1, wave["time"].size // 4000))
    np.savetxt(settings["folder"] / "lock_vctrl.txt", np.column_stack([wave["time"][thinned], wave["vctrl"][thinned]]), header="time_s vctrl_v")
    return figures, samples, error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="comma-separated blocks to replace by behavioural stand-ins (development only)")
    arguments = parser.parse_args()
    stand_ins = [block for block in arguments.stand_in.split(",") if block]
    if unknown := set(stand_ins) - set(BLOCKS):
        parser.error(f"unknown blocks {sorted(unknown)}")
    settings = spice.environment()
    if not settings["header"] or not settings["netlist"]:
        parser.error("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if stand_ins:
        say(f"behavioural stand-ins: {', '.join(stand_ins)} (not a sign-off run)")

    # Fit the model and take its preset
    # The helper pump is left out, as the lock run starts with it disabled
    fitted = model.fit(settings, settings["folder"], RATIO, {"fll": None})
    band, vpreset, gain = fitted.ring.band, fitted.ring.lock_vctrl, fitted.ring.gain
    null = fitted.detector.lock_error
    predicted = fitted.phase_step(band, vpreset, null + PHASE_ERROR, SETTLE_LONGEST + WINDOW)
    steady = fitted.phase_step(band, vpreset, null, SETTLE_MAX + WINDOW)
    settled = measure.settling_cycles(predicted[:SETTLE_MAX + WINDOW], steady, PHASE_ERROR)
    settle = window_start(predicted, int(np.clip(settled, SETTLE_MIN, SETTLE_MAX)))
    say(f"preset band {band}, vctrl {vpreset:.5f} V, K' {gain:.3f} /V; the model's null is {null * 1e12:.2f} ps "
        f"and it settles a {PHASE_ERROR * 1e12:.0f} ps step to a tenth in {settled} cycles; the lock window starts "
        f"{settle} cycles after the release, where the model drifts {model_drift(predicted, settle) * 1e12:+.4f} ps a cycle over it")
    start = start_levels(settings, characterise.bias_vmid(characterise.as_settings(settings, settings["folder"])), band)
    settings["sampling_node"] = characterise.sampling_node(characterise.as_settings(settings, settings["folder"]))
    vpreset, ref_delay, start, skew, offset = align(settings, stand_ins, band, vpreset, gain, fitted.detector, start)

    # Run the whole loop
    cycles = settle + WINDOW
    stop = LOOP_RELEASE + cycles * T_REF
    say(f"closed loop for {cycles} reference cycles ({settle} to settle, {WINDOW} in the lock window)")
    before = spice.cpu_seconds()
    wave = run_loop(settings, stand_ins, band, skew, vpreset, ref_delay, stop, start, "lock")
    figures, samples, error = report(settings, wave, spice.cpu_seconds())
    say(f"the closed-loop run took {spice.cpu_seconds() - before:.0f} CPU-seconds")

    # Compare with the model on the same phase and frequency step
    # The model starts from the residue that the logic holds at the first
    # sample and from the frequency that the lock run held before its
    # release. Each response is its sampled error less its own settled
    # fractional pattern, because the transistors' pattern and the model's
    # differ by the interpolator's and DTC's nonlinearity, which is no part
    # of the step. The two settle onto lock points a few ps apart, so the
    # model starts the measured step away from the pattern that its own run
    # settles onto, which a frequency step moves, and a second pass takes
    # the pattern of the first.
    vdd = settings["vdd"]
    residue = first_residue(wave, vdd, fitted, samples[0])
    frequency_error = release_frequency(wave, vdd, gain) / F_TARGET - 1
    start_vctrl = fitted.vctrl_at(F_TARGET * (1 + frequency_error))
    say(f"the first sample after release holds residue {residue:#06x}, and the held preset ran the ring "
        f"{frequency_error * 1e6:+.0f} ppm off the channel")
    measured_response = measure.pattern_response(error, PATTERN)
    modelled = fitted.phase_step(band, start_vctrl, null, error.size, residue)
    for _ in range(MODEL_PASSES):
        settled = measure.settled_pattern(modelled, PATTERN)[0]
        modelled = fitted.phase_step(band, start_vctrl, settled + measured_response[0], error.size, residue)
    modelled_response = measure.pattern_response(modelled, PATTERN)
    np.savetxt(settings["folder"] / "agreement.txt", np.column_stack([error, modelled]), header="transistor_error_s model_error_s")
    for cycle in range(0, error.size, 2):
        say(f"cycle {cycle:3d}  transistors {measured_response[cycle] * 1e12:7.2f} ps  model {modelled_response[cycle] * 1e12:7.2f} ps")
    figures["agree_pct"] = measure.agreement_pct(measured_response, modelled_response)
    figures["step_ps"] = float(measured_response[0] * 1e12)
    figures["frequency_error_ppm"] = frequency_error * 1e6
    figures["detector_offset_ps"] = offset * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"[loop] failed: {error}", file=sys.stderr)
        sys.exit(1)

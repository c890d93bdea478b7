"""Closed-loop lock bench"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from wachi import characterise, measure, model, spice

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
# The logic leaves reset before the first reference edge, and its registers
# are written from the third rising edge on, so that the codes already step
# when the alignment measures the held frequency, because their first step
# moves the ring's frequency by up to 2e-4.
RESET_RELEASE = 0.5e-9
# Verilator starts every flip-flop at 0 and sees no reset without a falling
# edge of rst_n, so rst_n starts high and falls at once, which holds the
# divider in reset until the logic releases it.
RESET_PULSE = 20e-12
# Host writes, each held from a falling edge over the next rising edge, by the
# rising edge that takes it (counted from the first after the reset release):
# the band, then the manual start with the band override and the LMS on, then
# the divider's skew. The logic asserts loop_en on the edge after the write
# that clears the manual start.
BAND_WRITE, START_WRITE, SHIFT_WRITE = 2, 3, 4
RELEASE_EDGE = 9
REGISTER = {"CTRL": 0x2, "BAND": 0x3, "DIV_SHIFT": 0x9}
CTRL_ENABLE, CTRL_LMS, CTRL_BAND_OVERRIDE, CTRL_MANUAL = 0x1, 0x2, 0x4, 0x10
# The band reaches the ring at the start write, and the ring's frequency then
# settles for about 8 ns. The codes pull the ring in a pattern of four
# reference cycles (about +240, +130, +10 and -90 ppm at tt), and a window of
# two cycles read its mean about 100 ppm off, so the held frequency is read
# over the last four cycles before the release.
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
# most 16 cycles after the release, past twice that time constant.
SETTLE_MAX = 16
# The deck stopped at 4 ps in its first 0.3 ns, at the same instant with any
# of the clocked cells, and ran through at 3 ps. The model's tap and DTC tables
# are integrated the same way (wachi.pidtc.LOOP_INTEGRATION).
MAX_STEP = "3p"
# At -40 C singular solves of the kit's cards stopped the deck with trap at
# 3 ps, and it ran through at 2 ps (note on the stops at ff named on the
# gate loads)
COLD_MAX_STEP = "2p"
COLD = 0.0
OPTIONS = "klu bypass=1"
# A lock window counts as settled below this drift of the sampled error
DRIFT_LIMIT = 0.02e-12
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ring", "phase_mux", "pi", "dtc", "refbuf", "sample_timing", "sspd", "gm_pump",
          "loop_filter", "pfd", "fll_pump", "vctrl_mon", "mmd", "bias", "outbuf", "duty_det"]
CODE_PORTS = ["ratio0", "ratio1", "ratio2", "ratio3", "ratio4", "quad0", "quad1", "pi0", "pi1", "pi2",
              "dtc0", "dtc1", "dtc2", "dtc3", "dtc4", "dtc5", "div_rst", "chop"]
CONTROL_PORTS = ["band0", "band1", "band2", "band3", "band4", "band5", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc5",
                 "dcc6", "loop_en", "fll_en", "fll_bypass", "preset_en", "duty_chop"]
# Outputs of the logic's vector, least significant first; the monitors reach
# no block and are only saved
LOGIC_MONITORS = ["bias_en", "locked", "cal_fail", "state0", "state1", "state2", "state3"]
LOGIC_OUTPUTS = CODE_PORTS + ["band0", "band1", "band2", "band3", "band4", "band5", "bias_en", "preset_en", "fll_en",
                              "fll_bypass", "loop_en", "locked", "cal_fail", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4",
                              "dcc5", "dcc6", "duty_chop", "state0", "state1", "state2", "state3"]
SAVED = ["clk_out", "escape", "vctrl", "supply", "phase_out", "clk_s", "p0", "zero", "div", "ref_clean", "ref",
         "quad0", "quad1", "pi0", "pi1", "pi2", "vhold", "vmid", "sampled", "loop_en", "locked", "div_late"]
OUTPUTS = ["clk_out", "sign", "escape", "low", "high", "div", "div_late", "vctrl", "duty_sign"]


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

def first_edge(ref_delay):
    """Index of the first rising reference edge after the reset release."""
    return int(np.ceil((RESET_RELEASE - ref_delay) / T_REF + 1e-9))


def release_time(ref_delay):
    """A quarter cycle before the rising edge on which the logic starts the sampling loop."""
    return ref_delay + (first_edge(ref_delay) + RELEASE_EDGE) * T_REF - T_REF / 4


def host_writes(band, skew):
    """Register writes of the manual start, by the rising edge that takes each."""
    start = CTRL_ENABLE | CTRL_LMS | CTRL_BAND_OVERRIDE
    writes = {BAND_WRITE: (REGISTER["BAND"], band), START_WRITE: (REGISTER["CTRL"], start | CTRL_MANUAL),
              RELEASE_EDGE - 1: (REGISTER["CTRL"], start)}
    if skew:
        writes[SHIFT_WRITE] = (REGISTER["DIV_SHIFT"], skew)
    return writes


def bus_stimulus(path, ref_delay, writes):
    """A d_source file that holds each write's strobe, address and data from the falling edge before the taking edge to the one after it.

    Its columns are bus_wdata[15:0], bus_addr[3:0] and bus_we, most
    significant bit first, as the logic's input vector takes them.
    """
    def row(time, address, data, strobe):
        levels = [(data >> bit) & 1 for bit in reversed(range(16))] + [(address >> bit) & 1 for bit in reversed(range(4))] + [strobe]
        return f"{time:.6e} " + " ".join(f"{level}s" for level in levels)

    first = first_edge(ref_delay)
    lines = [row(0.0, 0, 0, 0)]
    for edge in sorted(writes):
        address, data = writes[edge]
        taken = ref_delay + (first + edge) * T_REF
        lines.append(row(taken - T_REF / 2, address, data, 1))
        # Release the bus unless the next write follows at once
        if edge + 1 not in writes:
            lines.append(row(taken + T_REF / 2, 0, 0, 0))
    Path(path).write_text("\n".join(lines) + "\n")


def logic_lines(vdd, folder, name, ref_delay, writes):
    """pll_logic through d_cosim, its host bus from a stimulus file, bridged with 10 ps edges into the inverters that drive the top.

    The second bank of drivers carries the band, the duty code, the enables
    and the duty detector's chop, which need the same drive as the codes.
    """
    library = ROOT / "build" / "cosim" / "pll_logic_cosim.so"
    if not library.is_file():
        raise spice.SimulationError(f"{library} is missing: run make cosim")
    stimulus = Path(folder) / f"{name}_bus.txt"
    bus_stimulus(stimulus, ref_delay, writes)
    bus = [f"bus_wdata{bit}" for bit in reversed(range(16))] + [f"bus_addr{bit}" for bit in reversed(range(4))] + ["bus_we"]
    analog_in = ["duty_sign", "high", "low", "div_late", "escape", "sign", "div", "rst_n", "ref"]

    # d_cosim fills its vectors from the most significant bit
    outputs = [f"{port}_d" if port in LOGIC_MONITORS else f"~{port}_d" for port in reversed(LOGIC_OUTPUTS)]
    lines = [f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
             f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise=10p t_fall=10p)",
             f'.model logic_bus d_source(input_file="{stimulus}")',
             f'.model logic_model d_cosim simulation="{library}" delay=20p',
             f"Abus [{' '.join(bus)}] logic_bus",
             f"Ainputs [{' '.join(analog_in)}] [{' '.join(f'{net}_d' for net in analog_in)}] logic_in",
             f"Alogic [{' '.join(bus)} {' '.join(f'{net}_d' for net in analog_in)}] [{' '.join(outputs)}] logic_model"]
    for port in LOGIC_OUTPUTS:
        lines.append(f"A{port} [{port}_d] [{port if port in LOGIC_MONITORS else port + '_n'}] logic_out")
    lines.append("xdrivers vdd 0 " + " ".join(f"{port}_n" for port in CODE_PORTS) + " " + " ".join(CODE_PORTS) + " code_drivers")
    lines.append("xcontrols vdd 0 " + " ".join(f"{port}_n" for port in CONTROL_PORTS) + " " + " ".join(CONTROL_PORTS) + " code_drivers")
    return lines


def start_levels(settings, vmid, band):
    """Initial levels of the nodes that no operating point gives: the ring's stages, the ring's and the interpolator's band plates, vmid, vhold, the window references and the duty detector's averages.

    The window references sit on a resistor ladder with 0.5 pF on its taps,
    and the monitor's input node is pushed past vdd while they charge from 0 V.
    """
    fitted = characterise.as_settings(settings, settings["folder"])
    ring = characterise.ring_start(fitted, "xpll.xring")
    ring |= characterise.plate_start(fitted, "pll", "xpll", band, ring)
    top, upper, lower, bottom = (characterise.element_value(fitted.netlist, "bias", name) for name in ("Rtop", "Rmidhi", "Rmidlo", "Rbot"))
    total = top + upper + lower + bottom
    vdd = settings["vdd"]
    ladder = {"xpll.vlo": vdd * bottom / total, "xpll.vpreset": vdd * (bottom + lower) / total,
              "xpll.vhi": vdd * (bottom + lower + upper) / total}
    averages = {f"xpll.xdet.{node}": vdd / 2 for node in ("avg_out1", "avg_out", "avg_outb1", "avg_outb")}
    return {"xpll.vmid": vmid, "xpll.vhold": vmid} | ladder | averages | ring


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
    """The whole loop with pll_logic, started from rest with the ring, the filter and the detector's references set.

    The chopped comparator's latch gives the deck no operating point, so it
    starts from rest (uic). The slow nodes (the filter, vmid on its 2 pF,
    vhold and the ring's band plates) start at the levels in start, and the
    rest settle well before the release. The filter starts at vpreset and
    holds it while both pumps are off. With carry the run also writes the
    levels that carried_levels reads.
    """
    vdd = settings["vdd"]
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "clk_out": "clk_out", "en": "en", "preset": "preset_en",
            "sign": "sign", "escape": "escape", "low": "low", "high": "high", "div": "div", "div_late": "div_late",
            "vctrl": "vctrl", "duty_sign": "duty_sign"}
    nets |= {port: port for port in CODE_PORTS + CONTROL_PORTS}
    instance, _ = top_instance(settings, nets)
    lines = head(settings, stand_ins)
    # Tie the bias on, because its disabled state still leaves stack nodes
    # without a DC path; the logic asserts bias_en from the manual start on.
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vref_source ref_source 0 pulse(0 {vdd} {ref_delay:.6g} 25p 25p {T_REF / 2 - 25e-12:.6g} {T_REF:.6g})",
              "Rref ref_source ref 200",
              f"Vrst rst_source 0 pwl(0 {vdd} {RESET_PULSE:.4g} {vdd} {RESET_PULSE + 25e-12:.4g} 0 "
              f"{RESET_RELEASE:.4g} 0 {RESET_RELEASE + 25e-12:.4g} {vdd})",
              "Rrst rst_source rst_n 200",
              "Ren en vdd 1k"]
    lines += logic_lines(vdd, settings["folder"], name, ref_delay, host_writes(band, skew))
    lines += instance
    lines += [f"Cwire_{net} {net} 0 {{wire}}" for net in LOGIC_MONITORS]
    levels = {"vctrl": vpreset, "xpll.xfilter.zero": vpreset} | start
    saves = [f"wrdata {name}_wave.txt v(clk_out) v(escape) v(vctrl) i(Vdd) v(xpll.phase_out) v(xpll.clk_s) v(xpll.p0) "
             "v(xpll.xfilter.zero) v(div) v(xpll.ref_clean) v(ref) v(quad0) v(quad1) v(pi0) v(pi1) v(pi2) v(xpll.vhold) v(xpll.vmid) "
             f"v(xpll.xsspd.{settings['sampling_node']}) v(loop_en) v(locked) v(div_late)"]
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


def first_residue(wave, vdd, fitted, sample, ref_delay):
    """Accumulator residue at the first sample after the release, checked against the codes on the deck's nets.

    The logic's reset is released through two flip-flops on the first two
    rising edges after rst_n. The accumulator then leaves reset at zero and
    adds the fraction on every falling reference edge, and the codes of the
    new residue are launched on the same edge.
    """
    released = ref_delay + (first_edge(ref_delay) + 1) * T_REF
    falling = measure.window(measure.edge_times(wave["time"], wave["ref"], vdd / 2, rising=False), released, sample)
    residue = falling.size * FRAC % (1 << model.FRACTION_BITS)
    level = {name: int(np.interp(sample, wave["time"], wave[name]) > vdd / 2) for name in ("quad1", "quad0", "pi2", "pi1", "pi0")}
    tap = 16 * level["quad1"] + 8 * level["quad0"] + 4 * level["pi2"] + 2 * level["pi1"] + level["pi0"]
    expected, _ = model.phase_codes(residue, fitted.gain)
    if tap != expected:
        raise spice.SimulationError(f"the codes at the first sample give tap {tap}, but {falling.size} falling edges "
                                    f"give residue {residue:#06x} and tap {expected}")
    return residue


def release_frequency(wave, vdd, gain, release):
    """Ring frequency that the loop meets at the release.

    The p0 edges of the last HOLD_WINDOW of the hold, a whole pattern of the
    codes' pull, give the held frequency, every period kept, at vctrl's mean
    over those edges. After the release vctrl settles onto the filter's zero
    node, which leakage may leave a little apart from it while both pumps
    are off, so the frequency is moved by K' times that difference.
    """
    edges = measure.window(measure.edge_times(wave["time"], wave["p0"], vdd / 2), release - HOLD_WINDOW, release)
    held = measure.mean_frequency_hz(edges)
    vctrl = measure.time_average(wave["time"], wave["vctrl"], edges[0], edges[-1])
    return held * (1 + gain * (np.interp(release, wave["time"], wave["zero"]) - vctrl))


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
    ref_delay = 1e-9
    skew = 0
    null = detector.lock_error
    offset = 0.0
    previous = None
    for attempt in range(ALIGN_RUNS):
        release = release_time(ref_delay)
        wave, start = run_loop(settings, stand_ins, band, skew, vpreset, ref_delay, release + 1.5 * T_REF, start,
                               f"align{attempt}", carry=True)
        if attempt == 0:
            skew = divider_skew(wave, vdd)
        frequency = release_frequency(wave, vdd, gain, release)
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
        samples, error = sampled_error(wave, vdd, release)
        expected = error[0] - step * samples[0]
        # The error is known only modulo a VCO period, so the reference moves
        # by the nearest equivalent and stays centred on the divider's edge.
        move = expected - null - offset - PHASE_ERROR
        ref_delay += move - round(move * F_TARGET) / F_TARGET
        say(f"first sample after release is {error[0] * 1e12:.1f} ps from its crossing, {expected * 1e12:.1f} ps after the trim; "
            f"reference moved to {ref_delay * 1e12:.1f} ps")
    return vpreset, ref_delay, start, skew, offset


def report(settings, wave, cpu, release):
    vdd = settings["vdd"]
    edges = measure.edge_times(wave["time"], wave["clk_out"], vdd / 2)
    end = wave["time"][-1]
    start = end - WINDOW * T_REF
    samples, error = sampled_error(wave, vdd, release)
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
    predicted = fitted.phase_step(band, vpreset, null + PHASE_ERROR, SETTLE_MAX + WINDOW)
    steady = fitted.phase_step(band, vpreset, null, SETTLE_MAX + WINDOW)
    settle = int(np.clip(measure.settling_cycles(predicted, steady, PHASE_ERROR), SETTLE_MIN, SETTLE_MAX))
    say(f"preset band {band}, vctrl {vpreset:.5f} V, K' {gain:.3f} /V; the model's null is {null * 1e12:.2f} ps "
        f"and it settles a {PHASE_ERROR * 1e12:.0f} ps step in {settle} cycles")
    start = start_levels(settings, characterise.bias_vmid(characterise.as_settings(settings, settings["folder"])), band)
    settings["sampling_node"] = characterise.sampling_node(characterise.as_settings(settings, settings["folder"]))
    vpreset, ref_delay, start, skew, offset = align(settings, stand_ins, band, vpreset, gain, fitted.detector, start)

    # Run the whole loop
    cycles = settle + WINDOW
    release = release_time(ref_delay)
    stop = release + cycles * T_REF
    say(f"closed loop for {cycles} reference cycles ({settle} to settle, {WINDOW} in the lock window)")
    before = spice.cpu_seconds()
    wave = run_loop(settings, stand_ins, band, skew, vpreset, ref_delay, stop, start, "lock")
    figures, samples, error = report(settings, wave, spice.cpu_seconds(), release)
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
    residue = first_residue(wave, vdd, fitted, samples[0], ref_delay)
    frequency_error = release_frequency(wave, vdd, gain, release) / F_TARGET - 1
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

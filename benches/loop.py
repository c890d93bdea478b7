"""Closed-loop lock bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from wachi import measure, spice

F_REF = 250e6
T_REF = 1 / F_REF
N_INT = 19
FRAC = 0x3000
RATIO = N_INT + FRAC / 2**16
F_TARGET = RATIO * F_REF
PHASE_ERROR = 30e-12
RESET_RELEASE = 2e-9
LOOP_RELEASE = 8e-9
CYCLES = 100
MAX_STEP = "4p"
WHOLE_LOOP_CORNERS = ["tt"]
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ring", "phase_mux", "pi", "dtc", "refbuf", "sample_timing", "sspd", "gm_pump",
          "loop_filter", "pfd", "fll_pump", "vctrl_mon", "mmd", "bias", "outbuf"]
CODE_PORTS = ["ratio0", "ratio1", "ratio2", "ratio3", "ratio4", "quad0", "quad1", "pi0", "pi1", "pi2",
              "dtc0", "dtc1", "dtc2", "dtc3", "dtc4", "dtc5", "div_rst"]
SAVED = ["clk_out", "escape", "vctrl", "supply", "phase_out", "clk_s", "p0"]


def say(text):
    print(f"[loop] {text}", flush=True)


def head(settings, stand_ins):
    lines = [f"* {settings['corner']} loop", f'.include "{settings["header"]}"']
    lines += [f'.include "{ROOT / "benches" / "behavioural" / (block + ".sp")}"' for block in stand_ins]
    lines += [f'.include "{settings["netlist"]}"']
    return lines


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def ring_start(path, vdd):
    """Stage levels that start the ring at once, with the crossing at stage 0 out of step."""
    levels = {"a0": 0, "a1": vdd, "a2": 0, "a3": vdd, "b0": vdd, "b1": 0, "b2": vdd, "b3": 0}
    return " ".join(f"v({path}.{node})={level}" for node, level in levels.items())


# Preset search

def ring_deck(settings, stand_ins, band, vctrl, stop):
    vdd = settings["vdd"]
    lines = head(settings, stand_ins)
    lines += [f"Vdd vdd 0 {vdd}", f"Vctrl_source vctrl_source 0 {vctrl}", "Rctrl vctrl_source vctrl 10k", "Cctrl vctrl 0 1p"]
    for index, bit in enumerate(bits(band, 6)):
        lines.append(f"Rband{index} band{index} {'vdd' if bit else '0'} 1k")
    lines += ["Rquad0 quad0 0 1k", "Rquad1 quad1 0 1k",
              "xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring",
              "xmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 phase_a phase_b phase_mux",
              "xout vdd 0 p0 clk_out outbuf", "Cload clk_out 0 100f",
              f".ic v(vctrl)={vctrl} " + ring_start("xring", vdd),
              ".options klu bypass=1",
              f".tran 1p {stop:.4g} 0 2p",
              ".control", "set wr_singlescale", "run",
              "wrdata ring_wave.txt v(p0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(settings, stand_ins, band, vctrl):
    stop = 4e-9
    spice.run(ring_deck(settings, stand_ins, band, vctrl, stop), settings["folder"], "ring_point")
    wave = spice.read_columns(settings["folder"] / "ring_wave.txt", ["p0"], stop)
    return measure.frequency_hz(wave["time"], wave["p0"], settings["vdd"] / 2, skip=4)


def find_preset(settings, stand_ins):
    """Band by binary search at mid-window, then vctrl by secant steps inside that band."""
    vdd = settings["vdd"]
    middle = vdd / 2
    band = 0
    for weight in (32, 16, 8, 4, 2, 1):
        trial = band + weight
        frequency = ring_frequency(settings, stand_ins, trial, middle)
        say(f"band {trial} at {middle:.3f} V: {frequency / 1e9:.4f} GHz")
        if frequency <= F_TARGET:
            band = trial
    low, high = 0.2, vdd - 0.2
    f_low = ring_frequency(settings, stand_ins, band, low)
    f_high = ring_frequency(settings, stand_ins, band, high)
    say(f"band {band}: {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz")
    if not f_low <= F_TARGET <= f_high:
        band += 1 if f_high < F_TARGET else -1
        f_low = ring_frequency(settings, stand_ins, band, low)
        f_high = ring_frequency(settings, stand_ins, band, high)
        say(f"band {band}: {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz")
        if not f_low <= F_TARGET <= f_high:
            raise spice.SimulationError("no band reaches the channel inside the vctrl window")
    points = [(low, f_low), (high, f_high)]
    for _ in range(3):
        (v1, f1), (v2, f2) = points[-2:]
        vctrl = v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1)
        frequency = ring_frequency(settings, stand_ins, band, vctrl)
        say(f"band {band} at {vctrl:.4f} V: {frequency / 1e9:.5f} GHz")
        points.append((vctrl, frequency))
        if abs(frequency / F_TARGET - 1) < 2e-4:
            break
    (v1, f1), (v2, f2) = points[-2:]
    gain = (f2 - f1) / (v2 - v1) / F_TARGET
    return band, points[-1][0], gain


# Closed loop

def logic_lines(vdd):
    """The accumulator through d_cosim, bridged with 10 ps edges into the kit inverters that drive the codes."""
    library = ROOT / "build" / "cosim" / "pll_logic_cosim.so"
    if not library.is_file():
        raise spice.SimulationError(f"{library} is missing: run make cosim")
    fcw = bits((N_INT << 16) | FRAC, 21)

    # d_cosim fills its vectors from the most significant bit
    inputs = ["one" if bit else "zero" for bit in reversed(fcw)] + ["logic_rst_n", "logic_ref"]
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


def loop_deck(settings, stand_ins, band, vpreset, ref_delay, stop, release, name):
    vdd = settings["vdd"]
    lines = head(settings, stand_ins)
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vref_source ref_source 0 pulse(0 {vdd} {ref_delay:.6g} 25p 25p {T_REF / 2 - 25e-12:.6g} {T_REF:.6g})",
              "Rref ref_source ref 200",
              f"Vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 25e-12:.4g} {vdd})",
              "Rrst rst_source rst_n 200",
              f"Vpreset_source preset_source 0 pwl(0 {vdd} {release:.4g} {vdd} {release + 25e-12:.4g} 0)",
              "Rpreset preset_source preset 200",
              f"Vpreset vpreset_source 0 {vpreset:.6g}", "Rvpreset vpreset_source vpreset 1k",
              "Ren en vdd 1k", "Rfll_en fll_en 0 1k"]
    for index, bit in enumerate(bits(band, 6)):
        lines.append(f"Rband{index} band{index} {'vdd' if bit else '0'} 1k")
    lines += logic_lines(vdd)
    lines += ["xpll vdd 0 ref clk_out en fll_en preset vpreset band0 band1 band2 band3 band4 band5 "
              + " ".join(CODE_PORTS) + " sign escape low high div vctrl pll",
              "Cload clk_out 0 100f",
              f".ic v(vctrl)={vpreset:.6g} v(xpll.xfilter.zero)={vpreset:.6g} " + ring_start("xpll.xring", vdd),
              ".options klu bypass=1",
              f".tran 1p {stop:.6g} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "run",
              f"wrdata {name}_wave.txt v(clk_out) v(escape) v(vctrl) i(Vdd) v(xpll.phase_out) v(xpll.clk_s) v(xpll.p0)",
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


def run_loop(settings, stand_ins, band, vpreset, ref_delay, stop, name):
    text = loop_deck(settings, stand_ins, band, vpreset, ref_delay, stop, LOOP_RELEASE, name)
    spice.run(text, settings["folder"], name)
    return spice.read_columns(settings["folder"] / f"{name}_wave.txt", SAVED, stop)


def align(settings, stand_ins, band, vpreset, gain):
    """Trim the preset voltage on the whole deck, and place the reference so the first sample after release is 30 ps early.

    The trim changes the ring's phase at release by the frequency step times
    the release time, which is added to the measured sampling error. The pump
    also pulls vctrl a little through the preset switches, so a second run
    measures the error again and moves the reference by what is left.
    """
    vdd = settings["vdd"]
    stop = LOOP_RELEASE + 1.5 * T_REF
    ref_delay = 1e-9
    wave = run_loop(settings, stand_ins, band, vpreset, ref_delay, stop, "align")
    frequency = measure.frequency_hz(wave["time"], wave["p0"], vdd / 2, skip=int(2e-9 * F_TARGET))
    step = F_TARGET / frequency - 1
    vpreset += step / gain
    say(f"held preset runs the ring at {frequency / 1e9:.5f} GHz; preset trimmed to {vpreset:.5f} V")
    samples, error = sampled_error(wave, vdd, LOOP_RELEASE)
    expected = error[0] - step * samples[0]
    ref_delay += expected - PHASE_ERROR
    say(f"first sample after release is {error[0] * 1e12:.1f} ps from its crossing, {expected * 1e12:.1f} ps after the trim; "
        f"reference moved to {ref_delay * 1e12:.1f} ps")

    wave = run_loop(settings, stand_ins, band, vpreset, ref_delay, stop, "check")
    samples, error = sampled_error(wave, vdd, LOOP_RELEASE)
    ref_delay += error[0] - PHASE_ERROR
    say(f"check run: first sample after release is {error[0] * 1e12:.1f} ps from its crossing; reference moved to {ref_delay * 1e12:.1f} ps")
    return vpreset, ref_delay


def report(settings, wave, cpu):
    vdd = settings["vdd"]
    edges = measure.edge_times(wave["time"], wave["clk_out"], vdd / 2)
    end = wave["time"][-1]
    start = end - 20 * T_REF
    samples, error = sampled_error(wave, vdd, LOOP_RELEASE)
    for time, value in zip(samples[::10], error[::10]):
        say(f"t {time * 1e9:7.2f} ns  sampled error {value * 1e12:7.2f} ps  vctrl {np.interp(time, wave['time'], wave['vctrl']):.4f} V")
    figures = {
        "phase_error_ps": measure.lock_error_ps(edges, F_REF, RATIO, cycles=20),
        "power_mw": measure.average_power_mw(wave["time"], -wave["supply"], vdd, start, end),
        "ref_spur_dbc": measure.ref_spur_dbc(edges, F_REF, RATIO, cycles=16),
        "escapes": measure.count_pulses(wave["time"], wave["escape"], vdd / 2, start, end),
        "final_sampled_error_ps": float(np.max(np.abs(error[samples > start])) * 1e12),
        "cpu_s": cpu,
    }
    np.savetxt(settings["folder"] / "sampled_error.txt", np.column_stack([samples, error]), header="time_s error_s")
    thinned = slice(None, None, max(1, wave["time"].size // 4000))
    np.savetxt(settings["folder"] / "lock_vctrl.txt", np.column_stack([wave["time"][thinned], wave["vctrl"][thinned]]), header="time_s vctrl_v")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="comma-separated blocks to replace by behavioural stand-ins (development only)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    stand_ins = [block for block in arguments.stand_in.split(",") if block]
    if unknown := set(stand_ins) - set(BLOCKS):
        parser.error(f"unknown blocks {sorted(unknown)}")
    settings = spice.environment()
    if not settings["header"] or not settings["netlist"]:
        parser.error("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if stand_ins:
        say(f"behavioural stand-ins: {', '.join(stand_ins)} (not a sign-off run)")
    if settings["corner"] not in WHOLE_LOOP_CORNERS:
        raise spice.SimulationError(
            f"the whole transistor loop is run only at {', '.join(WHOLE_LOOP_CORNERS)}: it takes about 90 CPU-minutes a corner, "
            f"and the split runs that serve at the other corners are not built yet")

    band, vpreset, gain = find_preset(settings, stand_ins)
    say(f"preset band {band}, vctrl {vpreset:.5f} V, K' {gain:.3f} /V")
    vpreset, ref_delay = align(settings, stand_ins, band, vpreset, gain)

    stop = LOOP_RELEASE + arguments.cycles * T_REF
    say(f"closed loop for {arguments.cycles} reference cycles")
    wave = run_loop(settings, stand_ins, band, vpreset, ref_delay, stop, "lock")
    figures = report(settings, wave, spice.cpu_seconds())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"[loop] failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Duty corrector bench"""

# duty_pct is the output duty at 5.0 GHz after the correction loop has run
# its two searches and applied the mean of their flipping codes, taken over
# the whole periods of the last 4 ns of the run. The buffer, its edge loads and the detector are
# transistors, the loop is the RTL through d_cosim, and the input is an
# ideal clock of duty duty_in with 15 ps edges.
#
# Every device gets its own threshold offset (delvtrand) drawn from the seed
# and its instance path, with sigma vt_sigma/sqrt(nfin). With offset_sigma
# given instead of a seed, no device is drawn and the detector's plus input
# device alone carries offset_sigma times the sigma of the input pair, so
# the run prints duty_offset_pct.

import math
import os
import re
import sys
from pathlib import Path

from wachi import duty, pidtc, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "dcc_loop_cosim.so"

FREQUENCY = 5.0e9
T_REF = 4e-9
REF_DELAY = 0.5e-9
RESET_RELEASE = 1.5e-9
INPUT_EDGE = 15e-12
CODE_EDGE = 10e-12
LOAD = "100f"
STEP = "1p"
MAX_STEP = "2p"
# The loop launches its first trial on the first falling edge after reset
# (2.5 ns) and decides after four reference cycles on the first two trials
# of each search and after two on the other five, so the mean is applied at
# 146.5 ns. Tracking is left to the RTL testbench, because a pair of
# tracking decisions costs 16 ns here.
WAITS = (4, 4, 2, 2, 2, 2, 2) * 2
DECISION_TIMES = [REF_DELAY + T_REF / 2 + T_REF * sum(WAITS[:index + 1]) for index in range(len(WAITS))]
LAST_DECISION = DECISION_TIMES[-1]
MEASURE = 4e-9
STOP = LAST_DECISION + 0.5e-9 + MEASURE
DUTY_INPUTS = (40, 60)
INPUT_DEVICE = "Nxdet_ninplus"
INPUT_PAIR_FINS = 8
# The default tolerances stopped the deck on its time step at 15.8 ns at tt
# whichever source was named. A current tolerance of 0.1 nA runs through at
# two thirds of the CPU time of a relative tolerance of 1e-4, which is kept
# for a run that still stops.
OPTIONS = ".options method=trap abstol=1e-10 klu"
CAREFUL = ".options method=trap reltol=1e-4 klu"
SAVED = ["clk_out", "done", "chop", "sign"] + [f"dcc{bit}" for bit in range(7)]


def say(text):
    print(f"[duty] {text}", flush=True)


def fail(text):
    print(f"[duty] FAILED: {text}", flush=True)
    sys.exit(1)


def condition(name):
    """A condition of the row as a float, or None where it is not given."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        fail(f"{name} = {text} is not a number")


def input_source(duty_in, vdd):
    """The 5.0 GHz input, whose crossings of vdd/2 are duty_in of each period apart."""
    period = 1 / FREQUENCY
    high = duty_in / 100 * period - INPUT_EDGE
    return [f"Vin in_source 0 pulse(0 {vdd} 0 {INPUT_EDGE:.4g} {INPUT_EDGE:.4g} {high:.6g} {period:.6g})",
            "Rin in_source in 200", "Cin in 0 {wire}"]


def logic_lines(vdd):
    """dcc_loop through d_cosim, with its code driven into the buffer through 1 kOhm."""
    if not LIBRARY.is_file():
        raise spice.SimulationError(f"{LIBRARY} is missing: run make cosim")

    # d_cosim fills its vectors from the most significant bit
    outputs = ["done_d", "chop_d"] + [f"dcc{bit}_d" for bit in reversed(range(7))]
    lines = [f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
             f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} "
             f"t_rise={CODE_EDGE:.3g} t_fall={CODE_EDGE:.3g})",
             f'.model logic_model d_cosim simulation="{LIBRARY}" delay=20p',
             "Ainputs [sign enable rst_n ref] [logic_sign logic_enable logic_rst_n logic_ref] logic_in",
             f"Alogic [logic_sign logic_enable logic_rst_n logic_ref] [{' '.join(outputs)}] logic_model"]
    for name in ["done", "chop"] + [f"dcc{bit}" for bit in range(7)]:
        lines += [f"A{name} [{name}_d] [{name}_a] logic_out", f"R{name} {name}_a {name} 1k", f"C{name} {name} 0 {{wire}}"]
    return lines


def deck(settings, duty_in, seed, vt_sigma, offset_sigma):
    """The buffer, its complement and the detector on transistors around the loop."""
    vdd = settings["vdd"]
    text = Path(settings["netlist"]).read_text()
    flattener = pidtc.Flattener(text, seed, vt_sigma)
    devices = flattener.expand([
        "xout vdd 0 in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 clk_out outbuf",
        # Complement the output for the detector
        # Its threshold sets half of its skew into the corrected duty, so the
        # pMOS has 10 fins to the nMOS's 8, which puts the threshold within
        # 10 mV of vdd/2 at every corner (13 to 18 mV low with equal fins).
        "Ncomplementp clk_outb clk_out vdd vdd pmos_lvt nfin=10",
        "Ncomplementn clk_outb clk_out 0 0 nmos_lvt nfin=8",
        "xdet vdd 0 clk_out clk_outb ref chop sign duty_det",
    ])
    if offset_sigma is not None:
        devices = force_offset(devices, offset_sigma * math.sqrt(2) * vt_sigma / math.sqrt(INPUT_PAIR_FINS))
    lines = [f"* {settings['corner']} duty corrector at duty_in {duty_in:g} %",
             f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"',
             "Vdd vdd 0 {vdd}",
             f"Vref ref_source 0 pulse(0 {vdd} {REF_DELAY:.4g} 25p 25p {T_REF / 2 - 25e-12:.6g} {T_REF:.6g})",
             "Rref ref_source ref 200", "Cref ref 0 {wire}",
             f"Vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 25e-12:.4g} {vdd})",
             "Rrst rst_source rst_n 200",
             "Renable enable vdd 1k",
             f"Cload clk_out 0 {LOAD}", "Cwire_outb clk_outb 0 {wire}"]
    lines += input_source(duty_in, vdd)
    lines += logic_lines(vdd)
    lines += devices

    # Start the averages where the middle code leaves them
    # The buffer inverts, so out starts near 100 - duty_in. Started from
    # rest, the averages would need most of the first decision to get there.
    start = 1 - duty_in / 100
    levels = {"xdet.avg_out1": start * vdd, "xdet.avg_out": start * vdd,
              "xdet.avg_outb1": (1 - start) * vdd, "xdet.avg_outb": (1 - start) * vdd}
    lines.append(".ic " + " ".join(f"v({node})={level:.4g}" for node, level in levels.items()))
    lines += [OPTIONS, f".tran {STEP} {STOP:.6g} 0 {MAX_STEP} uic", ".control", "set wr_singlescale", "run",
              "wrdata duty_wave.txt " + " ".join(f"v({name})" for name in SAVED), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def force_offset(lines, shift):
    """Device lines with the detector's plus input device shifted by shift (V) and no other draw."""
    found = [index for index, line in enumerate(lines) if line.split()[0] == INPUT_DEVICE]
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} devices named {INPUT_DEVICE} in the expanded deck")
    fins = re.search(r"\bnfin=(\d+)", lines[found[0]])
    if fins is None or int(fins.group(1)) != INPUT_PAIR_FINS:
        raise spice.SimulationError(f"{INPUT_DEVICE} is not the {INPUT_PAIR_FINS}-fin input device the offset is sized for")
    lines = list(lines)
    lines[found[0]] += f" delvtrand={shift:.6g}"
    return lines


def codes(wave, vdd):
    """The code that the loop drives at each time point."""
    return sum(((wave[f"dcc{bit}"] > vdd / 2).astype(int) << bit) for bit in range(7))


def main():
    settings = spice.environment()
    if not settings["header"] or not settings["netlist"]:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    duty_in = condition("duty_in")
    if duty_in not in DUTY_INPUTS:
        fail(f"duty_in must be one of {DUTY_INPUTS}, not {os.environ.get('SIGNOFF_DUTY_IN')}")
    offset_sigma = condition("offset_sigma")
    seed = None
    if offset_sigma is None:
        seed_value = condition("mc_seed")
        if seed_value is None:
            fail("neither a mismatch seed (mc_seed) nor a detector offset (offset_sigma) was given")
        # The seed arrives as 1 from the row's condition and as 1.0 from --at.
        if seed_value != int(seed_value) or seed_value < 1:
            fail(f"mc_seed {os.environ['SIGNOFF_MC_SEED']} is not a whole number of one or more")
        seed = int(seed_value)
    vt_sigma = float(os.environ.get("SIGNOFF_VT_SIGMA", "nan"))
    if not vt_sigma > 0:
        fail("SIGNOFF_VT_SIGMA must be set")
    folder = settings["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    vdd = settings["vdd"]
    drawn = f"seed {seed}" if seed is not None else f"detector offset {offset_sigma:+g} sigma, no other mismatch"
    say(f"corner {settings['corner']} at {settings['temp']:g} C, vdd {vdd:.3f} V, duty_in {duty_in:g} %, {drawn}, "
        f"vt sigma {vt_sigma * 1e3:.1f} mV for one fin")

    try:
        # Run the buffer and detector around the loop
        say(f"running {STOP * 1e9:.1f} ns: two searches of seven decisions")
        text = deck(settings, duty_in, seed, vt_sigma, offset_sigma)
        try:
            spice.run(text, folder, "duty")
        except spice.SimulationError as error:
            stopped = folder / "duty.log"
            if "timestep too small" not in stopped.read_text().lower():
                raise
            stopped.rename(folder / "duty_stopped.log")
            say(f"{error}; running again with a relative tolerance of 1e-4")
            spice.run(text.replace(OPTIONS, CAREFUL), folder, "duty")
        wave = spice.read_columns(folder / "duty_wave.txt", SAVED, STOP)
        say(f"ngspice used {spice.cpu_seconds():.0f} s of CPU")

        # Check that the loop finished and held its code over the window
        window = wave["time"] >= STOP - MEASURE
        if not (wave["done"][window] > vdd / 2).all():
            raise spice.SimulationError("the loop had not raised done before the measuring window")
        code = codes(wave, vdd)
        held = set(code[window].tolist())
        if len(held) != 1:
            raise spice.SimulationError(f"the code moved inside the measuring window ({sorted(held)})")
        applied = held.pop()
        done_at = wave["time"][(wave["done"] > vdd / 2).argmax()]
        trials = [int(code[wave["time"] <= moment - 0.2e-9][-1]) for moment in DECISION_TIMES]
        say(f"trial codes: {' '.join(map(str, trials[:7]))} straight, {' '.join(map(str, trials[7:]))} swapped")
        say(f"done at {done_at * 1e9:.2f} ns, code {applied} applied")
        if applied in (0, 127):
            say(f"the code sits at the end of its range ({applied})")

        # Measure the duty
        value = duty.duty_pct(wave["time"], wave["clk_out"], vdd / 2, STOP - MEASURE, STOP)
    except (spice.SimulationError, ValueError) as error:
        fail(str(error))

    say(f"output duty {value:.2f} % at code {applied}")
    name = "duty_pct" if offset_sigma is None else "duty_offset_pct"
    print(f"{name} = {value:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

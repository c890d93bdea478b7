#!/usr/bin/env python3
"""Ring oscillator range, band overlap and tuning gain"""

import os
import resource
import subprocess
import sys

import numpy as np

from wachi import tuning
from wachi.startup import RING_LEVELS, open_plate
from wachi.measure import average_power_mw, band_overlap_pct, edge_times, frequency_hz, last_period_frequency_hz

BANDS = 64
POINTS = 5
F_SERVED = (2.5e9, 5.0e9)
F_TARGET = 4.796875e9
# The step is 2 ps in and above the working range, and 200 points a period
# for bands slower than 2.5 GHz, which holds the frequency within 0.05 %. A
# band that cannot serve 2.5 to 5.0 GHz, because it stays below 2.5 GHz at
# the top of the window, counts only for the overlap and runs at 70 points a
# period. At tt and -40 C the kit's devices stall now and then above about
# 5 ps (always on vctrl). Such a run is repeated at 4.5 ps, every later run
# of those bands keeps to 4.5 ps, and a run that stalls there is repeated at
# its own step.
STEP = 2e-12
FIRST_STEP = 1e-12
POINTS_PER_PERIOD = 200
SPARE_POINTS_PER_PERIOD = 70
SPARE_STALL_STEP = 4.5e-12
# Stage 0 starts in conflict, so p0 rises within one stage delay, and the
# first period runs long. A band run therefore takes its frequency from the
# falling edges of p0 at 1.5 and 2.5 periods, whose middle lies near where the
# last two rising periods of a 3.4-period run had theirs, and it stops at
# 2.65 periods. Crossings in the first quarter period belong to the start.
PERIODS = 2.65
MARGIN = 15e-12
START = 0.25
# The guessed periods of the inner bands at the top end are within 4 % of
# their own, so a band guessed 8 % below 2.5 GHz cannot reach it.
SPARE_GUESS = 1.08
# The probes take the last two rising periods, at least one edge in. Every
# plate starts where an open plate settles behind its hold (wachi.startup); a
# closed switch pulls its plate to its rail within a few picoseconds, so one
# deck serves every band. The starved rail starts where a short probe run of
# the top band settled at the same vctrl.
SKIP = 1
BANK_NODES = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
RAIL_GUESS = 0.2
PROBE_STOP = 1.0e-9
# Band 0 runs at 0.16 to 0.30 of band 63's frequency, so its probe lasts 3.4
# periods at 0.15 of band 63's, and at most the 4.5 ns that covers it at ss.
BAND0_SHARE = 0.15
BAND0_PERIODS = 3.4
BAND0_STOP = 4.5e-9
POWER_SETTLE = 3
POWER_PERIODS = 12

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "")
TEMP = os.environ.get("SIGNOFF_TEMP", "")

largest_spare_step = np.inf


def progress(text):
    print("ring:", text, flush=True)


def fail(text):
    print("ring: FAILED,", text, flush=True)
    sys.exit(1)


def netlist(vctrl, rail):
    """Ring on its own supply with its top-level loads, vctrl from a filter-like RC, bits through 1 kOhm."""
    start = {f"xring.{node}": level * VDD for node, level in RING_LEVELS.items()}
    start["xring.vsn"] = rail
    start["vctrl"] = vctrl

    # Start every plate where an open one settles
    for index, node in enumerate(BANK_NODES):
        for bit in range(6):
            start[f"xring.xbank{index}.s{bit}"] = open_plate(VDD, RING_LEVELS[node] * VDD)

    lines = [
        "* Ring oscillator band sweep",
        f'.include "{HEADER}"',
        f'.include "{NETLIST}"',
        "",
        "* Supplies, the ring on its own for its power",
        "Vring vring 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "",
        "* Controls",
        f"Vctrl vsource 0 {vctrl}",
        "Rctrl vsource vctrl {10k*rscale}",
        "Cctrl vctrl 0 {1p*cscale}",
    ]
    for bit in range(6):
        lines += [f"Vband{bit} bsource{bit} 0 0", f"Rband{bit} bsource{bit} band{bit} 1k"]
    lines += [
        "",
        "* Ring",
        "Xring vring 0 vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "",
        "* Phase mux, quadrant 0 selected",
        "* Every even phase drives a 1-fin transmission gate into each mux output.",
    ]
    for phase in (0, 2, 4, 6):
        for output in ("a", "b"):
            on = (phase, output) in ((0, "a"), (2, "b"))
            node = output if on else f"mux{phase}{output}"
            ngate, pgate = ("vdd", "0") if on else ("0", "vdd")
            lines += [
                f"Nmux{phase}{output}n p{phase} {ngate} {node} 0 nmos_lvt nfin=1",
                f"Nmux{phase}{output}p p{phase} {pgate} {node} vdd pmos_lvt nfin=1",
            ]
            if not on:
                lines.append(f"Cmux{phase}{output} {node} 0 {{wire}}")
    lines += ["", "* Mux output buffers, a 2-fin inverter behind each output's gates"]
    for output in ("a", "b"):
        lines += [
            f"Nbuf{output}n buf{output} {output} 0 0 nmos_lvt nfin=2",
            f"Nbuf{output}p buf{output} {output} vdd vdd pmos_lvt nfin=2",
            f"Cw{output} {output} 0 {{wire}}",
            f"Cbuf{output} buf{output} 0 {{wire}}",
        ]
    lines += ["", "* Divider input on p0, output buffer on p4, balance inverters on p2 and p6"]
    for phase, name in ((0, "div"), (4, "out"), (2, "balance2"), (6, "balance6")):
        lines += [
            f"N{name}n {name} p{phase} 0 0 nmos_lvt nfin=1",
            f"N{name}p {name} p{phase} vdd vdd pmos_lvt nfin=1",
            f"C{name} {name} 0 {{wire}}",
        ]
    lines += [
        "",
        "* Initial state",
        ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in start.items()),
        ".options method=trap",
    ]
    return lines


def control(runs, stem, first):
    """Control block running one transient per (band, stop time, step), the band runs from a first step of 1 ps."""
    lines = [".control", "set filetype=ascii", "set wr_singlescale"]
    for index, (band, stop, step) in enumerate(runs):
        lines.append(f"echo band {band} stop {stop:.4g} step {step:.3g}")
        for bit in range(6):
            level = VDD if band >> bit & 1 else 0
            lines.append(f"alter vband{bit} dc={level}")
        start = f"tran {first:.4g} {stop:.4e} 0 {step:.4g} uic" if first else f"tran {step:.4g} {stop:.4e} uic"
        lines += [
            start,
            f"wrdata {stem}_{index}.txt v(p0) v(xring.vsn) i(vring)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def run_deck(vctrl, rail, runs, name, first=None):
    """Run one deck; return (time, p0, rail, supply current) for each run, and the runs that stalled."""
    stem = os.path.join(RUN_DIR, name)
    for index in range(len(runs)):
        if os.path.exists(f"{stem}_{index}.txt"):
            os.remove(f"{stem}_{index}.txt")
    with open(stem + ".sp", "w") as deck:
        deck.write("\n".join(netlist(vctrl, rail) + control(runs, os.path.basename(stem), first)) + "\n")
    with open(stem + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(stem) + ".sp"], cwd=RUN_DIR,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {stem}.log")
    with open(stem + ".log") as log:
        text = log.read().lower()
    for marker in ("simulation interrupted", "no such vector"):
        if marker in text:
            fail(f"'{marker}' in {stem}.log")

    # Read every run, and note those that stopped short
    waves, stalled = [], []
    for index, (band, stop, _) in enumerate(runs):
        path = f"{stem}_{index}.txt"
        if not os.path.exists(path):
            fail(f"no waveform for band {band} in {name}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 4:
            fail(f"{path} has {data.shape[1]} columns, expected 4")
        if data[-1, 0] < stop - 0.1e-12:
            stalled.append(index)
        waves.append((data[:, 0], data[:, 1], data[:, 2], data[:, 3]))
    if len(stalled) != text.count("timestep too small"):
        fail(f"{len(stalled)} runs stopped short in {name}, but the log names {text.count('timestep too small')} stalls")
    return waves, stalled


def probe(vctrl, rail, runs, name):
    """Frequency of each probe run from its last two rising periods (nan where too few edges), and its rail over its second half."""
    waves, stalled = run_deck(vctrl, rail, runs, name)
    if stalled:
        band, stop, _ = runs[stalled[0]]
        fail(f"band {band} in {name} stalled before {stop:.4g} s")
    frequencies, rails = [], []
    for time, volts, starved, _ in waves:
        count = edge_times(time, volts, VDD / 2).size
        try:
            frequencies.append(frequency_hz(time, volts, VDD / 2, skip=max(SKIP, count - 3)))
        except ValueError:
            frequencies.append(np.nan)
        rails.append(float(np.mean(starved[time > time[-1] / 2])))
    return np.array(frequencies), np.array(rails)


def simulate(vctrl, rail, runs, periods, steps, name):
    """Frequency of each band run from its last falling period (nan where too few edges), repeating stalled runs at a shorter step."""
    global largest_spare_step
    frequencies = np.full(len(runs), np.nan)
    pending = list(range(len(runs)))
    attempt = 0
    while pending:
        waves, stalled = run_deck(vctrl, rail, [runs[index] for index in pending], f"{name}_stall{attempt}" if attempt else name, FIRST_STEP)
        for index, (time, volts, _, _) in zip(pending, waves):
            try:
                frequencies[index] = last_period_frequency_hz(time, volts, VDD / 2, START * periods[index], rising=False)
            except ValueError:
                pass

        # Repeat stalled runs at a shorter step
        retry = []
        for position in stalled:
            index = pending[position]
            band, stop, step = runs[index]
            if step > steps[index]:
                shorter = SPARE_STALL_STEP if step > SPARE_STALL_STEP else steps[index]
                largest_spare_step = min(largest_spare_step, SPARE_STALL_STEP)
            elif step > STEP:
                shorter = STEP
            else:
                fail(f"band {band} in {name} stalled at {step * 1e12:.2f} ps")
            progress(f"vctrl {vctrl:.3f} V, band {band} stalled at {step * 1e12:.2f} ps, repeating at {shorter * 1e12:.2f} ps")
            runs[index] = (band, stop, shorter)
            frequencies[index] = np.nan
            retry.append(index)
        pending = retry
        attempt += 1
    return frequencies


def step_for(period, spare=False):
    """Time step, 2 ps or 200 points a period, and 70 points a period for a band that cannot serve."""
    if spare:
        return max(STEP, min(period / SPARE_POINTS_PER_PERIOD, largest_spare_step))
    return max(STEP, period / POINTS_PER_PERIOD)


def run_bands(vctrl, rail, bands, periods, tag, spare=()):
    """Frequency of the given bands at one vctrl, rerunning any band with too few edges."""
    steps = [step_for(period) for period in periods]
    runs = [(band, round(PERIODS * period + MARGIN, 12), step_for(period, band in spare)) for band, period in zip(bands, periods)]
    frequency = simulate(vctrl, rail, runs, periods, steps, f"{tag}_bands")
    retry = [index for index in range(len(runs)) if not np.isfinite(frequency[index])]
    if retry:
        progress(f"vctrl {vctrl:.3f} V, rerunning {len(retry)} bands longer")
        longer = [(runs[index][0], round(2 * runs[index][1], 12), runs[index][2]) for index in retry]
        frequency[retry] = simulate(vctrl, rail, longer, [periods[index] for index in retry], [steps[index] for index in retry], f"{tag}_retry")
    missing = [bands[index] for index in range(len(runs)) if not np.isfinite(frequency[index])]
    if missing:
        fail(f"no frequency for bands {missing} at vctrl {vctrl:.3f} V")
    return frequency


def probe_band(vctrl, band, stop, tag):
    """Frequency and settled rail of one band from the rail guess, doubling the stop time while too few edges are seen."""
    for attempt in range(3):
        found, rails = probe(vctrl, RAIL_GUESS, [(band, stop, STEP)], f"{tag}_probe{band}")
        if np.isfinite(found[0]):
            return found[0], rails[0]
        stop *= 2
    fail(f"band {band} did not oscillate at vctrl {vctrl:.3f} V")


def sweep_end(vctrl, tag, spare=None):
    """Frequency of every band at one end of the window, the given bands or those guessed below 2.5 GHz counting only for the overlap."""
    frequency = np.full(BANDS, np.nan)

    # Probe the top band for the rail, then band 0
    frequency[BANDS - 1], rail = probe_band(vctrl, BANDS - 1, PROBE_STOP, tag)
    stop = min(BAND0_STOP, round(BAND0_PERIODS / (BAND0_SHARE * frequency[BANDS - 1]), 12))
    frequency[0], _ = probe_band(vctrl, 0, stop, tag)

    # Interpolate the period over the switched capacitance
    inner = np.arange(1, BANDS - 1)
    periods = 1 / frequency[BANDS - 1] + (1 / frequency[0] - 1 / frequency[BANDS - 1]) * (BANDS - 1 - inner) / (BANDS - 1)
    if spare is None:
        spare = inner[periods > SPARE_GUESS / F_SERVED[0]]
    spare = set(int(band) for band in spare) & set(inner.tolist())
    progress(f"vctrl {vctrl:.3f} V, {inner.size} inner bands, {len(spare)} of them only for the overlap, rail {rail:.3f} V")
    frequency[inner] = run_bands(vctrl, rail, inner.tolist(), periods, tag, spare)
    return frequency


def sweep_inner(vctrl, bands, periods, tag):
    """Frequency of the given bands inside the window."""
    top = int(np.max(bands))
    _, rails = probe(vctrl, RAIL_GUESS, [(top, PROBE_STOP, STEP)], f"{tag}_probe{top}")
    progress(f"vctrl {vctrl:.3f} V, {len(bands)} serving bands, rail {rails[0]:.3f} V")
    return run_bands(vctrl, rails[0], bands, periods, tag)


def ring_power(band, vctrl, period):
    """Frequency and mean ring supply power over whole periods at one band and vctrl."""
    stop = round((POWER_SETTLE + POWER_PERIODS) * period, 12)
    _, rails = probe(vctrl, RAIL_GUESS, [(BANDS - 1, PROBE_STOP, STEP)], "ring_power_probe")
    waves, stalled = run_deck(vctrl, rails[0], [(band, stop, STEP)], "ring_power")
    if stalled:
        fail("the power run stalled")
    time, volts, _, current = waves[0]
    edges = edge_times(time, volts, VDD / 2)
    edges = edges[edges > POWER_SETTLE * period]
    if edges.size < 4:
        fail(f"only {edges.size} edges in the power run")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    # The supply source's current is negative while it delivers power
    return frequency, average_power_mw(time, -current, VDD, edges[0], edges[-1])


def write_table(vctrl, frequency, serving):
    """Band table: frequency at every vctrl point, and the K' ratio of the serving bands."""
    table = os.path.join(RUN_DIR, "ring_bands.txt")
    with open(table, "w") as out:
        out.write("# band  " + "  ".join(f"f_{value:.3f}_ghz" for value in vctrl) + "  kprime_ratio\n")
        for band in range(BANDS):
            ratio = tuning.kprime_ratio(vctrl, frequency[band]) if band in serving else np.nan
            out.write(f"{band:4d}  " + "  ".join(f"{value / 1e9:9.4f}" for value in frequency[band]) + f"  {ratio:7.3f}\n")
    progress(f"band table in {table}")


def main():
    progress(f"corner {CORNER} at {TEMP} C, vdd {VDD:.3f} V")
    os.makedirs(RUN_DIR, exist_ok=True)
    vctrl = np.linspace(0.2, VDD - 0.2, POINTS)
    frequency = np.full((BANDS, POINTS), np.nan)

    # Every band at both ends of the window, the top end first to find the bands that cannot serve
    frequency[:, -1] = sweep_end(vctrl[-1], "ring_high")
    frequency[:, 0] = sweep_end(vctrl[0], "ring_low", np.flatnonzero(frequency[:, -1] < F_SERVED[0]))
    overlap = band_overlap_pct(frequency[:, 0], frequency[:, -1])

    # Serving bands inside the window
    serving = tuning.serving_bands(frequency[:, [0, -1]], *F_SERVED)
    if serving.size == 0:
        fail("no band serves 2.5 to 5.0 GHz")
    low_period, high_period = 1 / frequency[serving, 0], 1 / frequency[serving, -1]
    for point in range(1, POINTS - 1):
        share = (vctrl[point] - vctrl[0]) / (vctrl[-1] - vctrl[0])
        periods = low_period + share * (high_period - low_period)
        frequency[serving, point] = sweep_inner(vctrl[point], serving.tolist(), periods, f"ring_mid{point}")

    # Tuning gain
    try:
        ratio, worst = tuning.worst_kprime_ratio(vctrl, frequency, serving)
        band, working = tuning.operating_point(vctrl, frequency[serving], F_TARGET)
    except ValueError as error:
        fail(str(error))
    band = int(serving[band])
    kprime = tuning.kprime_per_volt(vctrl, frequency[band])
    write_table(vctrl, frequency, set(serving.tolist()))
    progress(f"bands {serving[0]} to {serving[-1]} serve the range, worst K' ratio in band {worst}")

    # Ring power at the working channel
    progress(f"band {band} at vctrl {working:.4f} V for {F_TARGET / 1e9:.4f} GHz")
    f_working, power = ring_power(band, working, 1 / F_TARGET)
    top_step = 100 * np.max(frequency[BANDS - 1, [0, -1]] / frequency[BANDS - 2, [0, -1]] - 1)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU")
    print(f"f_low_ghz = {frequency[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {frequency[BANDS - 1, -1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"top_step_pct = {top_step:.2f}")
    print(f"kprime_ratio = {ratio:.3f}")
    print(f"working_band = {band}")
    print(f"working_vctrl = {working:.4f}")
    print(f"working_f_ghz = {f_working / 1e9:.4f}")
    print(f"kprime_low = {kprime[0]:.4f}")
    print(f"kprime_mid = {kprime[POINTS // 2]:.4f}")
    print(f"kprime_high = {kprime[-1]:.4f}")
    print(f"ring_power_mw = {power:.4f}")


if __name__ == "__main__":
    main()

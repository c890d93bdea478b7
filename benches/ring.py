#!/usr/bin/env python3
"""Ring oscillator range and band overlap"""

import os
import resource
import subprocess
import sys

import numpy as np

from wachi.measure import band_overlap_pct, frequency_hz

BANDS = 64
# The step is 2 ps in and above the working range, and 200 points a cycle for
# bands slower than 2.5 GHz, which holds the frequency within 0.05 % and keeps
# the slow corner inside its CPU budget.
STEP = 2e-12
SLOW_PERIOD = 400e-12
STEPS_PER_PERIOD = 200
PERIODS = 3.4
MARGIN = 50e-12
SKIP = 1
COUPLING = 0.85
# Stage 0 starts in conflict, so p0 rises within one stage delay and only the
# first edge is skipped. An open switch node left at vdd would conduct at every
# peak and drag the frequency for about 1.5 ns, so it starts below vdd by the
# swing that its capacitor couples in.
RING_START = {"a0": 0, "a1": 1, "a2": 0, "a3": 1, "b0": 1, "b1": 0, "b2": 1, "b3": 0}
BANK_NODES = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
PROBE_STOP = {0: 4.5e-9, BANDS - 1: 1.0e-9}

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "")
TEMP = os.environ.get("SIGNOFF_TEMP", "")


def progress(text):
    print("ring:", text, flush=True)


def fail(text):
    print("ring: FAILED,", text, flush=True)
    sys.exit(1)


def netlist(vctrl):
    """Ring with its PLL loads, vctrl from a filter-like RC, bits through 1 kOhm."""
    start = {f"xring.{node}": level * VDD for node, level in RING_START.items()}
    start["xring.vsn"] = 0.12
    start["vctrl"] = vctrl

    # Start open switch nodes below vdd by the coupled swing
    for index, node in enumerate(BANK_NODES):
        for bit in range(6):
            start[f"xring.xbank{index}.s{bit}"] = VDD + COUPLING * (RING_START[node] - 1) * VDD - 0.05

    lines = [
        "* Ring oscillator band sweep",
        f'.include "{HEADER}"',
        f'.include "{NETLIST}"',
        "",
        "* Supply and controls",
        "Vdd vdd 0 {vdd}",
        f"Vctrl vsource 0 {vctrl}",
        "Rctrl vsource vctrl {10k*rscale}",
        "Cctrl vctrl 0 {1p*cscale}",
    ]
    for bit in range(6):
        lines += [f"Vband{bit} bsource{bit} 0 0", f"Rband{bit} bsource{bit} band{bit} 1k"]
    lines += [
        "",
        "* Ring",
        "Xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "",
        "* Mux inputs, quadrant 0 selected",
    ]
    for phase in range(8):
        on = phase in (0, 2)
        ngate, pgate = ("vdd", "0") if on else ("0", "vdd")
        lines += [
            f"Nmuxn{phase} p{phase} {ngate} m{phase} 0 nmos_lvt nfin=2",
            f"Nmuxp{phase} p{phase} {pgate} m{phase} vdd pmos_lvt nfin=2",
            f"Cmux{phase} m{phase} 0 {{{'1f' if on else 'wire'}}}",
        ]
    lines += [
        "",
        "* Divider and output buffer inputs on p0",
        "Ndivn div p0 0 0 nmos_lvt nfin=2",
        "Ndivp div p0 vdd vdd pmos_lvt nfin=2",
        "Cdiv div 0 1f",
        "Noutn out p0 0 0 nmos_lvt nfin=2",
        "Noutp out p0 vdd vdd pmos_lvt nfin=2",
        "Cout out 0 1f",
        "",
        "* Initial state",
        ".ic " + " ".join(f"v({node})={value}" for node, value in start.items()),
        ".options method=trap",
    ]
    return lines


def control(runs, stem):
    """Control block running one transient per (band, stop time, step)."""
    lines = [".control", "set filetype=ascii", "set wr_singlescale"]
    for index, (band, stop, step) in enumerate(runs):
        lines.append(f"echo band {band} stop {stop:.4g} step {step:.3g}")
        for bit in range(6):
            level = VDD if band >> bit & 1 else 0
            lines.append(f"alter vband{bit} dc={level}")
        lines += [
            f"tran {step:.4g} {stop:.4e} uic",
            f"wrdata {stem}_{index}.txt v(p0)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def simulate(vctrl, runs, name):
    """Run one deck, return the frequency of each run (nan where too few edges)."""
    stem = os.path.join(RUN_DIR, name)
    for index in range(len(runs)):
        if os.path.exists(f"{stem}_{index}.txt"):
            os.remove(f"{stem}_{index}.txt")
    with open(stem + ".sp", "w") as deck:
        deck.write("\n".join(netlist(vctrl) + control(runs, os.path.basename(stem))) + "\n")
    with open(stem + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(stem) + ".sp"], cwd=RUN_DIR,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {stem}.log")
    with open(stem + ".log") as log:
        text = log.read().lower()
    for marker in ("aborted", "timestep too small", "simulation interrupted", "no such vector"):
        if marker in text:
            fail(f"'{marker}' in {stem}.log")

    frequencies = []
    for index, (band, stop, _) in enumerate(runs):
        path = f"{stem}_{index}.txt"
        if not os.path.exists(path):
            fail(f"no waveform for band {band} in {name}")
        data = np.loadtxt(path)
        time, volts = data[:, 0], data[:, 1]
        if time[-1] < stop - 0.1e-12:
            fail(f"band {band} in {name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
        try:
            frequencies.append(frequency_hz(time, volts, VDD / 2, skip=SKIP))
        except ValueError:
            frequencies.append(np.nan)
    return np.array(frequencies)


def step_for(period):
    """Time step, 2 ps in the working range and 200 points a cycle below it."""
    return max(STEP, period / STEPS_PER_PERIOD) if period > SLOW_PERIOD else STEP


def sweep(vctrl, tag):
    """Frequency of every band at one vctrl."""
    frequency = np.full(BANDS, np.nan)

    # Probe the end bands, doubling the stop time while too few edges are seen
    for band, stop in sorted(PROBE_STOP.items()):
        for attempt in range(3):
            frequency[band] = simulate(vctrl, [(band, stop, STEP)], f"{tag}_probe{band}")[0]
            if np.isfinite(frequency[band]):
                break
            stop *= 2
        else:
            fail(f"band {band} did not oscillate at vctrl {vctrl:.3f} V")

    # Interpolate the period over the switched capacitance
    period_top = 1 / frequency[BANDS - 1]
    period_bottom = 1 / frequency[0]
    runs = []
    for band in range(1, BANDS - 1):
        period = period_top + (period_bottom - period_top) * (BANDS - 1 - band) / (BANDS - 1)
        runs.append((band, round(PERIODS * period + MARGIN, 12), step_for(period)))
    progress(f"vctrl {vctrl:.3f} V, {len(runs)} inner bands")
    frequency[1:BANDS - 1] = simulate(vctrl, runs, f"{tag}_bands")

    # Rerun any band with too few edges on a doubled stop time
    retry = [(band, round(2 * stop, 12), step) for band, stop, step in runs if not np.isfinite(frequency[band])]
    if retry:
        progress(f"vctrl {vctrl:.3f} V, rerunning {len(retry)} bands longer")
        frequency[[band for band, _, _ in retry]] = simulate(vctrl, retry, f"{tag}_retry")
    missing = np.flatnonzero(~np.isfinite(frequency))
    if missing.size:
        fail(f"no frequency for bands {missing.tolist()} at vctrl {vctrl:.3f} V")
    return frequency


def main():
    progress(f"corner {CORNER} at {TEMP} C, vdd {VDD:.3f} V")
    os.makedirs(RUN_DIR, exist_ok=True)
    low = sweep(0.2, "ring_low")
    high = sweep(VDD - 0.2, "ring_high")

    # Write the band table
    table = os.path.join(RUN_DIR, "ring_bands.txt")
    with open(table, "w") as out:
        out.write("# band  f_low_ghz  f_high_ghz  tuning_pct\n")
        for band in range(BANDS):
            tuning = 100 * (high[band] / low[band] - 1)
            out.write(f"{band:4d}  {low[band] / 1e9:9.4f}  {high[band] / 1e9:9.4f}  {tuning:6.2f}\n")
    progress(f"band table in {table}")

    overlap = band_overlap_pct(low, high)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    progress(f"ngspice used {cpu:.0f} s of CPU")
    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[BANDS - 1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Divider cycle counts on the transistor ring"""

import os
import sys

import numpy as np

from wachi.counting import count_errors
from wachi.measure import edge_times
from wachi.spice import SimulationError, cpu_seconds, read_columns, run
from wachi.startup import RING_LEVELS, open_plate

# A step above 1 ps stopped runs at -40 C with a vanishing time step, so the
# cold runs take 1 ps and the others 2 ps.
STEP = 1e-12 if float(os.environ.get("SIGNOFF_TEMP", "25")) < 0 else 2e-12
RELEASE = 0.6e-9
RATIO_EDGE = 10e-12
TOP_BAND = 63
MID_GHZ = 5.0
SEARCH_CYCLES = 3
# The accumulator launches a new ratio on the falling reference edge, half a
# cycle from the divider's edge, so every change here lands in mid-cycle.
PROGRAM = {"top": [10, 10, 13, 19, 20, 19], "mid": [10, 10, 20, 19]}
MID_CYCLE = (0.25, 0.75)

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "")
TEMP = os.environ.get("SIGNOFF_TEMP", "")


def progress(text):
    print("divider:", text, flush=True)


def fail(text):
    print("divider: FAILED,", text, flush=True)
    sys.exit(1)


def ratio_source(bit, initial, changes):
    """PWL of one ratio bit, with 10 ps edges at each change."""
    level = VDD * (initial >> bit & 1)
    points = [(0.0, level)]
    for time, ratio in changes:
        new = VDD * (ratio >> bit & 1)
        if new != level:
            points += [(time, level), (time + RATIO_EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points) + ")"


def deck(band, vctrl, stop, initial=10, changes=(), divider=True):
    """Ring with its top-level loads, and the MMD on p0 loaded like the PFD clock pin."""
    start = {f"xring.{node}": level * VDD for node, level in RING_LEVELS.items()}
    start["xring.vsn"] = 0.12
    start["vctrl"] = vctrl
    # Every plate starts where an open one settles; a closed switch pulls its plate to its rail at once
    for index, node in enumerate(RING_LEVELS):
        for bit in range(6):
            start[f"xring.xbank{index}.s{bit}"] = open_plate(VDD, RING_LEVELS[node] * VDD)

    lines = [
        "* Divider on the transistor ring",
        f'.include "{HEADER}"',
        f'.include "{NETLIST}"',
        "",
        "* Supply, control and band",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vctrl vsource 0 {vctrl}",
        "Rctrl vsource vctrl {10k*rscale}",
        "Cctrl vctrl 0 {1p*cscale}",
    ]
    for bit in range(6):
        level = VDD * (band >> bit & 1)
        lines += [f"Vband{bit} bsource{bit} 0 {level}", f"Rband{bit} bsource{bit} band{bit} 1k"]
    lines += [
        "",
        "* Ring",
        "Xring vdd vss vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "",
        "* Mux inputs, quadrant 0 selected",
    ]
    for phase in range(8):
        on = phase in (0, 2)
        ngate, pgate = ("vdd", "vss") if on else ("vss", "vdd")
        lines += [
            f"Nmuxn{phase} p{phase} {ngate} m{phase} vss nmos_lvt nfin=2",
            f"Nmuxp{phase} p{phase} {pgate} m{phase} vdd pmos_lvt nfin=2",
            f"Cmux{phase} m{phase} vss {{{'1f' if on else 'wire'}}}",
        ]
    lines += [
        "",
        "* Output buffer input on p4, balance inverters on p2 and p6",
        "Noutn out p4 vss vss nmos_lvt nfin=2",
        "Noutp out p4 vdd vdd pmos_lvt nfin=2",
        "Cout out vss 1f",
        "Nbal2n bal2 p2 vss vss nmos_lvt nfin=1",
        "Nbal2p bal2 p2 vdd vdd pmos_lvt nfin=1",
        "Nbal6n bal6 p6 vss vss nmos_lvt nfin=1",
        "Nbal6p bal6 p6 vdd vdd pmos_lvt nfin=1",
    ]
    if divider:
        lines += [
            "",
            "* Divider on p0 through its own input inverter, reset and ratio through 1 kOhm",
            f"Vrst rsource 0 pwl(0 {VDD} {RELEASE} {VDD} {RELEASE + 20e-12} 0)",
            "Rrst rsource rst 1k",
        ]
        for bit in range(5):
            lines += [f"Vratio{bit} rbit{bit} 0 {ratio_source(bit, initial, changes)}",
                      f"Rratio{bit} rbit{bit} ratio{bit} 1k"]
        lines += [
            "Xmmd vdd vss p0 rst ratio0 ratio1 ratio2 ratio3 ratio4 div mmd",
            "",
            "* PFD clock pin",
            "Npfdn pfd div vss vss nmos_lvt nfin=2",
            "Npfdp pfd div vdd vdd pmos_lvt nfin=2",
        ]
    probes = "v(p0) v(div)" if divider else "v(p0)"
    lines += [
        "",
        "* Initial state",
        ".ic " + " ".join(f"v({node})={value}" for node, value in start.items()),
        ".options method=trap",
        ".control",
        f"save {probes}",
        f"tran {STEP:.4g} {stop:.6e} uic",
        "set wr_singlescale",
        f"wrdata waves.txt {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text, stop, names):
    folder = os.path.join(RUN_DIR, name)
    os.makedirs(folder, exist_ok=True)
    try:
        run(text, folder, name)
        return read_columns(os.path.join(folder, "waves.txt"), names, stop)
    except SimulationError as error:
        fail(str(error))


def ring_edges(waves):
    clock = edge_times(waves["time"], waves["p0"], VDD / 2)
    return clock[clock > RELEASE]


def divider_edges(waves, clock):
    out = edge_times(waves["time"], waves["div"], VDD / 2)
    return out[(out > clock[0]) & (out < clock[-1])]


def check(name, waves, initial, changes, stop):
    """Count errors of one run, skipping the first output cycle after reset."""
    clock = ring_edges(waves)
    if clock.size < 20:
        fail(f"{name}: only {clock.size} ring edges")
    frequency = (clock.size - 1) / (clock[-1] - clock[0])
    out = divider_edges(waves, clock)
    if out.size < 3:
        progress(f"{name}: {out.size} divider edges at {frequency / 1e9:.3f} GHz")
        return 1 + int((clock[-1] - RELEASE) * frequency / 20), frequency, out
    for time, _ in changes:
        previous = out[out < time]
        following = out[out > time]
        if previous.size == 0 or following.size == 0:
            fail(f"{name}: ratio change at {time:.4g} s lies outside the divider's cycles")
        share = (time - previous[-1]) / (following[0] - previous[-1])
        if not MID_CYCLE[0] <= share <= MID_CYCLE[1]:
            fail(f"{name}: ratio change at {share:.2f} of a cycle, not in mid-cycle")
    errors = count_errors(clock, out[1:], min(stop, clock[-1]), initial, changes)
    progress(f"{name}: {frequency / 1e9:.3f} GHz, {out.size - 2} cycles, {errors} wrong")
    return errors, frequency, out


def search_case(band, vctrl, estimate, cycles, tag):
    """Ratio 10 as the band search runs it."""
    stop = RELEASE + (cycles + 2.5) * 10 / (0.8 * estimate)
    waves = simulate(tag, deck(band, vctrl, stop), stop, ["p0", "div"])
    return check(tag, waves, 10, (), stop)


def program_case(band, vctrl, program, frequency, first_edge, tag):
    """Ratios 10 to 20 with changes in mid-cycle, timed from a prediction of the edges.

    The prediction takes the ring's frequency from a run of the ring alone
    and the divider's first edge from a ratio 10 run. The check fails the
    bench when a change lands outside mid-cycle.
    """
    period = 1 / frequency
    changes = []
    edge = first_edge
    for index, ratio in enumerate(program):
        if index and ratio != program[index - 1]:
            changes.append((edge - 0.5 * program[index - 1] * period, ratio))
        edge += ratio * period
    stop = edge + 1.5 * program[-1] * period
    waves = simulate(tag, deck(band, vctrl, stop, program[0], changes), stop, ["p0", "div"])
    errors, frequency, _ = check(tag, waves, program[0], changes, stop)
    return errors, frequency


def probe(band, vctrl, stop):
    """Ring frequency alone, from a short run."""
    tag = f"probe_band{band}_{vctrl * 1000:.0f}mv"
    waves = simulate(tag, deck(band, vctrl, stop, divider=False), stop, ["p0"])
    clock = edge_times(waves["time"], waves["p0"], VDD / 2)
    if clock.size < 4:
        fail(f"{tag}: {clock.size} edges in {stop:.3g} s")
    frequency = (clock.size - 2) / (clock[-1] - clock[1])
    progress(f"{tag}: {frequency / 1e9:.3f} GHz at vctrl {vctrl:.3f} V")
    return frequency


def band_for(target, top, bottom):
    """Band nearest the target, with the period interpolated over the switched capacitance."""
    periods = 1 / top + (1 / bottom - 1 / top) * (TOP_BAND - np.arange(TOP_BAND + 1)) / TOP_BAND
    return int(np.argmin(np.abs(1 / periods - target)))


def main():
    progress(f"corner {CORNER} at {TEMP} C, vdd {VDD:.3f} V")
    os.makedirs(RUN_DIR, exist_ok=True)
    window = {"low": 0.2, "mid": VDD / 2, "high": VDD - 0.2}
    total = 0
    fastest = 0.0

    # Probe the end bands at mid-window
    top = probe(TOP_BAND, window["mid"], 1.2e-9)
    bottom = probe(0, window["mid"], 4.0e-9)
    band = band_for(MID_GHZ * 1e9, top, bottom)
    progress(f"band {band} is nearest {MID_GHZ} GHz")

    # Ratio 10 in the top band at mid-window and at the bottom of the window
    first = []
    for name in ("mid", "low"):
        errors, frequency, out = search_case(TOP_BAND, window[name], top, SEARCH_CYCLES, f"band{TOP_BAND}_{name}")
        total += errors
        fastest = max(fastest, frequency)
        if out.size:
            first.append((out[0] - RELEASE) * frequency)
    if not first:
        fail("no divider edge to time the ratio changes from")
    cycles_to_first = float(np.mean(first))

    # Ratio 10 then every ratio with changes, at the top of the window and near 5 GHz
    for chosen, name, program in ((TOP_BAND, "high", PROGRAM["top"]), (band, "mid", PROGRAM["mid"])):
        frequency = probe(chosen, window[name], 1.2e-9)
        first_edge = RELEASE + (cycles_to_first + program[0]) / frequency
        errors, frequency = program_case(chosen, window[name], program, frequency, first_edge,
                                         f"band{chosen}_{name}_ratios")
        total += errors
        fastest = max(fastest, frequency)

    progress(f"ngspice used {cpu_seconds():.0f} s of CPU")
    print(f"count_errors = {total}")
    print(f"f_max_ghz = {fastest / 1e9:.4f}")


if __name__ == "__main__":
    main()

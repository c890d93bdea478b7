#!/usr/bin/env python3
"""Code sweep of the DTC, run from the repository root."""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from wachi.measure import edge_times  # noqa: E402

CORNERS = {
    "tt": ("7nm_TT.pm", 0.70, 25, 1.0, 1.0),
    "ss": ("7nm_SS.pm", 0.665, 125, 1.2, 1.2),
    "ff": ("7nm_FF.pm", 0.735, -40, 0.8, 0.8),
}
MODELS = "/opt/pdk/asap7/models/ngspice"
CODES = 64
PERIOD = 4e-9
START = 1e-9


def write_deck(path, corner, temp, data, codes):
    model, vdd, default_temp, rscale, cscale = CORNERS[corner]
    stop = START + len(codes) * PERIOD
    lines = [
        "* pidtc DTC code sweep",
        f".include {MODELS}/{model}",
        f".param vdd={vdd} wire=0.15e-15 rscale={rscale} cscale={cscale} vt_sigma=0.02",
        f".temp {default_temp if temp is None else temp}",
        ".include cells/dtc.sp",
        "",
        ".subckt bench_inv vdd vss in out",
        "Np out in vdd vdd pmos_lvt nfin=4",
        "Nn out in vss vss nmos_lvt nfin=4",
        "Cout out vss {wire}",
        ".ends",
        "",
        "Vdd vdd 0 {vdd}",
        "Vsrc vsrc 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* reference buffer",
        f"Vref refsrc 0 pulse(0 {vdd} {START:.6e} 18p 18p {PERIOD / 2 - 18e-12:.6e} {PERIOD:.6e})",
        "Xref1 vsrc vss refsrc refb bench_inv",
        "Xref2 vsrc vss refb in bench_inv",
    ]

    # codes change at the falling edge of the reference
    for bit in range(6):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for index in range(1, len(codes)):
            t = START + (index - 0.5) * PERIOD
            old, new = (codes[index - 1] >> bit) & 1, (codes[index] >> bit) & 1
            if old != new:
                points += [(t, old), (t + 20e-12, new)]
        pwl = " ".join(f"{t:.6e} {v * vdd}" for t, v in points)
        lines.append(f"Vcode{bit} code{bit}_src 0 pwl({pwl})")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 1k")

    lines += [
        "Xdtc vdd vss in code0 code1 code2 code3 code4 code5 out dtc",
        "",
        "* sampler timing inverter",
        "Nlp outb out vsrc vsrc pmos_lvt nfin=4",
        "Nln outb out vss vss nmos_lvt nfin=4",
        "Coutb outb vss {wire}",
        "",
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 1p",
        ".control",
        "run",
        f"wrdata {data} v(in) v(out) i(vdd)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return vdd, stop



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--work", default=None)
    args = parser.parse_args()
    work = args.work or tempfile.mkdtemp(prefix="pidtc_dtc_")
    os.makedirs(work, exist_ok=True)

    # run two halves of the codes side by side
    runs = []
    for index, codes in enumerate([np.arange(0, 32), np.arange(32, 64)]):
        deck = os.path.join(work, f"dtc{index}.sp")
        data = os.path.join(work, f"dtc{index}.dat")
        # repeat the first code once, so the floating capacitor plates settle
        vdd, stop = write_deck(deck, args.corner, args.temp, data,
                               np.concatenate([codes[:1], codes]))
        print(f"running {deck}", flush=True)
        log = open(os.path.join(work, f"dtc{index}.log"), "w")
        runs.append((subprocess.Popen(["ngspice", "-b", deck], stdout=log, stderr=log),
                     data, stop, codes))

    delays = []
    rise_times = []
    for process, data, stop, codes in runs:
        process.wait()

        # check the run
        raw = np.loadtxt(data)
        t = raw[:, 0]
        if t[-1] < stop * 0.999:
            sys.exit(f"{data}: run stopped at {t[-1]:.3e} s of {stop:.3e} s")
        vin, out = raw[:, 1], raw[:, 3]

        # measure the rising-edge delay per code
        edges_in = edge_times(t, vin, vdd / 2, True)
        edges_out = edge_times(t, out, vdd / 2, True)
        if len(edges_in) != len(codes) + 1 or len(edges_out) != len(codes) + 1:
            sys.exit(f"{data}: {len(edges_in)} input and {len(edges_out)} output edges "
                     f"for {len(codes)} codes")
        delays += list(edges_out[1:] - edges_in[1:])

        # output edge at code 0 of this run
        lo = edge_times(t, out, 0.1 * vdd, True)
        hi = edge_times(t, out, 0.9 * vdd, True)
        rise_times.append(hi[1] - lo[lo < hi[1]][-1])

    # report
    delays = np.array(delays)
    steps = np.diff(delays)
    span = delays[-1] - delays[0]
    lsb = span / (CODES - 1)
    line = delays[0] + lsb * np.arange(CODES)
    print(f"corner {args.corner} temp {args.temp}: delay at code 0 {delays[0] * 1e12:.2f} ps, "
          f"range {span * 1e12:.2f} ps, LSB {lsb * 1e12:.3f} ps, "
          f"steps {steps.min() * 1e12:.3f} to {steps.max() * 1e12:.3f} ps, "
          f"monotonic {bool((steps > 0).all())}, "
          f"INL (end points) {np.abs(delays - line).max() / lsb:.2f} LSB, "
          f"out 10-90 rise {rise_times[0] * 1e12:.1f} ps")
    print("  delays ps: " + " ".join(f"{d * 1e12:.2f}" for d in delays))


if __name__ == "__main__":
    main()

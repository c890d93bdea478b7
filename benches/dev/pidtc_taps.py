#!/usr/bin/env python3
"""Tap sweep of phase_mux and pi, run from the repository root."""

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
TAPS = 32
HOLD = 1.0e-9
SETTLE = 0.5e-9
START = 0.5e-9


def bits_pwl(values, start, vdd, edge=20e-12):
    """PWL points for a logic level that takes values[k] from start + k*HOLD."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = start + k * HOLD
        if values[k] != values[k - 1]:
            points.append((t, values[k - 1]))
            points.append((t + edge, values[k]))
    return " ".join(f"{t:.6e} {v * vdd}" for t, v in points)


def write_deck(path, corner, temp, freq, data, taps, uic=False):
    model, vdd, default_temp, rscale, cscale = CORNERS[corner]
    period = 1.0 / freq
    stop = START + len(taps) * HOLD
    lines = [
        "* pidtc tap sweep",
        f".include {MODELS}/{model}",
        f".param vdd={vdd} wire=0.15e-15 rscale={rscale} cscale={cscale} vt_sigma=0.02",
        f".temp {default_temp if temp is None else temp}",
        ".include cells/phase_mux.sp",
        ".include cells/pi.sp",
        "",
        ".subckt bench_inv vdd vss in out",
        "Np out in vdd vdd pmos_lvt nfin=2",
        "Nn out in vss vss nmos_lvt nfin=2",
        "Cout out vss {wire}",
        ".ends",
        "",
        "Vdd vdd 0 {vdd}",
        "Vsrc vsrc 0 {vdd}",
        "Vss vss 0 0",
    ]

    # buffer the ring phases
    # Sine sources set no breakpoints, which keeps the time step at 1 ps.
    for k in range(8):
        lines.append(f"Vph{k} s{k} 0 sin({vdd / 2} {vdd / 2} {freq:.9e} 0 0 {-45 * k})")
        lines.append(f"Xph{k}a vsrc vss s{k} t{k} bench_inv")
        lines.append(f"Xph{k}b vsrc vss t{k} p{k} bench_inv")

    # drive the code levels
    codes = {
        "quad1": (taps >> 4) & 1, "quad0": (taps >> 3) & 1,
        "code2": (taps >> 2) & 1, "code1": (taps >> 1) & 1, "code0": taps & 1,
    }
    for name, values in codes.items():
        lines.append(f"V{name} {name}_src 0 pwl({bits_pwl(values, START, vdd)})")
        lines.append(f"R{name} {name}_src {name} 1k")

    lines += [
        "Xmux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 a b phase_mux",
        "Xpi vdd vss a b code0 code1 code2 vss vss out pi",
        "",
        "* sampling switch load",
        "Nsn out vsrc vin vss nmos_lvt nfin=4",
        "Nsp out vss vin vsrc pmos_lvt nfin=4",
        "Csample vin vss 20f",
        "",
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 1p" + (" uic" if uic else ""),
        ".control",
        "run",
        f"wrdata {data} v(s0) v(out) v(a) v(b) i(vdd)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return vdd, stop



def inl(delays, step):
    """Largest deviation from a least-squares line, ideal slope and fitted slope."""
    taps = np.arange(len(delays))
    fixed = delays - taps * step
    fixed = fixed - fixed.mean()
    slope, offset = np.polyfit(taps, delays, 1)
    free = delays - (offset + slope * taps)
    return np.abs(fixed).max(), np.abs(free).max(), slope


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--freq", type=float, default=4.796875e9)
    parser.add_argument("--work", default=None)
    parser.add_argument("--taps", type=int, default=TAPS, help="sweep taps 0 to this count")
    args = parser.parse_args()

    work = args.work or tempfile.mkdtemp(prefix="pidtc_taps_")
    os.makedirs(work, exist_ok=True)
    period = 1.0 / args.freq
    step = period / TAPS

    # run two halves of the taps side by side
    count = args.taps
    halves = [np.arange(0, count // 2), np.arange(count // 2, count)]
    runs = []
    for index, taps in enumerate(halves):
        deck = os.path.join(work, f"taps{index}.sp")
        data = os.path.join(work, f"taps{index}.dat")
        vdd, stop = write_deck(deck, args.corner, args.temp, args.freq, data, taps)
        print(f"running {deck}", flush=True)
        log = open(os.path.join(work, f"taps{index}.log"), "w")
        runs.append((subprocess.Popen(["ngspice", "-b", deck], stdout=log, stderr=log),
                     data, stop, taps, deck))
    report = {"rise": [], "fall": []}
    supply_current = []
    rise_times = []
    for process, data, stop, taps, deck in runs:
        process.wait()

        # retry from zero initial conditions if the operating point failed
        # The first half period settles the circuit before any tap is measured.
        if not os.path.exists(data) or os.path.getsize(data) == 0:
            print(f"operating point failed, rerunning {deck} with uic", flush=True)
            write_deck(deck, args.corner, args.temp, args.freq, data, taps, uic=True)
            with open(deck.replace(".sp", ".log"), "w") as log:
                subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=log)

        # check the run
        raw = np.loadtxt(data)
        t = raw[:, 0]
        if t[-1] < stop * 0.999:
            sys.exit(f"{data}: run stopped at {t[-1]:.3e} s of {stop:.3e} s")
        source, out, supply = raw[:, 1], raw[:, 3], raw[:, 9]

        # measure delay per tap from the p0 source, both output edges
        edges_source = edge_times(t, source, vdd / 2, True)
        for name, rising in (("rise", True), ("fall", False)):
            edges_out = edge_times(t, out, vdd / 2, rising)
            for index in range(len(taps)):
                begin = START + index * HOLD + SETTLE
                chosen = edges_out[(edges_out > begin) & (edges_out < START + (index + 1) * HOLD)]
                if len(chosen) == 0:
                    sys.exit(f"no {name} edge at tap {taps[index]}")
                lag = [(e - edges_source[edges_source < e][-1]) for e in chosen]
                report[name].append(np.mean(lag))

        # output edge and supply current over the last window
        window = t > START + (len(taps) - 1) * HOLD + SETTLE
        tw, vw = t[window], out[window]
        lo = edge_times(tw, vw, 0.1 * vdd, True)
        hi = edge_times(tw, vw, 0.9 * vdd, True)
        rise_times.append(np.mean([h - lo[lo < h][-1] for h in hi if (lo < h).any()]))
        supply_current.append(-np.trapezoid(supply[window], tw) / (tw[-1] - tw[0]))
    # unwrap delays that pass one period
    for name in report:
        delays = np.array(report[name])
        report[name] = np.unwrap(delays * 2 * np.pi / period) * period / (2 * np.pi)

    # report
    for name, delays in report.items():
        fixed, free, slope = inl(delays, step)
        steps = np.diff(delays)
        print(f"{name} edge at out: delay at tap 0 {delays[0] * 1e12:.2f} ps, "
              f"INL {fixed * 1e12:.2f} ps (ideal slope), {free * 1e12:.2f} ps "
              f"(fitted slope {slope * 1e12:.3f} ps/tap, ideal {step * 1e12:.3f}), "
              f"steps {steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps, "
              f"monotonic {bool((steps > 0).all())}")
        print("  delays ps: " + " ".join(f"{d * 1e12:.1f}" for d in delays))

    current = np.mean(supply_current)
    print(f"out 10-90 rise {np.mean(rise_times) * 1e12:.1f} ps, supply current "
          f"{current * 1e3:.3f} mA ({current * vdd * 1e3:.2f} mW)")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Ring sizing sweep for development"""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from wachi.measure import frequency_hz

CORNERS = {
    "tt": ("TT", 0.70, 1.0, 0.15e-15),
    "ss": ("SS", 0.665, 1.2, 0.15e-15),
    "ss_wire2x": ("SS", 0.665, 1.2, 0.30e-15),
    "ff": ("FF", 0.735, 0.8, 0.15e-15),
}
START = {"a0": 0, "a1": 1, "a2": 0, "a3": 1, "b0": 1, "b1": 0, "b2": 1, "b3": 0}


def deck(cell, corner, temp, vctrl, runs, stem, vsn):
    model, vdd, scale, wire = CORNERS[corner]
    start = {f"xring.{node}": level * vdd for node, level in START.items()}
    start["xring.vsn"] = vsn
    start["vctrl"] = vctrl
    for index, node in enumerate(["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]):
        for bit in range(6):
            start[f"xring.xbank{index}.s{bit}"] = vdd + 0.85 * (START[node] - 1) * vdd - 0.05
    lines = [
        "* ring sizing",
        f".include /opt/pdk/asap7/models/ngspice/7nm_{model}.pm",
        f".temp {temp}",
        f".param vdd={vdd} wire={wire} rscale={scale} cscale={scale}",
        f".include {cell}",
        "Vring vring 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        f"Vctrl vsource 0 {vctrl}",
        "Rctrl vsource vctrl {10k*rscale}",
        "Cctrl vctrl 0 {1p*cscale}",
    ]
    for bit in range(6):
        lines += [f"Vband{bit} bsource{bit} 0 0", f"Rband{bit} bsource{bit} band{bit} 1k"]
    lines += ["Xring vring 0 vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring"]
    # top-level loads
    for phase in (0, 2, 4, 6):
        for out in ("a", "b"):
            on = (phase, out) in ((0, "a"), (2, "b"))
            ngate, pgate = ("vdd", "0") if on else ("0", "vdd")
            node = out if on else f"off{phase}{out}"
            lines += [f"Nt{phase}{out}n p{phase} {ngate} {node} 0 nmos_lvt nfin=1",
                      f"Nt{phase}{out}p p{phase} {pgate} {node} vdd pmos_lvt nfin=1"]
            if not on:
                lines.append(f"Coff{phase}{out} {node} 0 {{wire}}")
    for node in ("a", "b"):
        lines += [f"Npi{node} pi{node} {node} vdd vdd pmos_lvt nfin=20", f"Nni{node} pi{node} {node} 0 0 nmos_lvt nfin=20",
                  f"Cw{node} {node} 0 {{wire}}", f"Cwpi{node} pi{node} 0 {{wire}}"]
    for phase, name in ((0, "div"), (4, "out"), (2, "bal2"), (6, "bal6")):
        lines += [f"N{name}n {name} p{phase} 0 0 nmos_lvt nfin=1", f"N{name}p {name} p{phase} vdd vdd pmos_lvt nfin=1",
                  f"C{name} {name} 0 {{wire}}"]
    lines += [".ic " + " ".join(f"v({k})={v}" for k, v in start.items()), ".options method=trap",
              ".control", "set filetype=ascii", "set wr_singlescale"]
    for index, (band, stop, step) in enumerate(runs):
        for bit in range(6):
            lines.append(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}")
        lines += [f"tran {step:.4g} {stop:.4e} uic", f"wrdata {stem}_{index}.txt v(p0) i(vring) v(xring.vsn)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--bands", default="0,32,63")
    parser.add_argument("--points", type=int, default=5)
    parser.add_argument("--stop", type=float, default=2.0e-9)
    parser.add_argument("--step", type=float, default=2e-12)
    parser.add_argument("--vsn", type=float, default=0.12)
    parser.add_argument("--folder", default="/tmp/ring/dev/run")
    args = parser.parse_args()
    vdd = CORNERS[args.corner][1]
    bands = [int(b) for b in args.bands.split(",")]
    vctrls = np.linspace(0.2, vdd - 0.2, args.points)
    os.makedirs(args.folder, exist_ok=True)
    init = "/tmp/ring/init/.spiceinit"
    subprocess.run(["cp", init, args.folder])
    table = {}
    for vi, vctrl in enumerate(vctrls):
        stem = f"d{vi}"
        runs = [(band, args.stop, args.step) for band in bands]
        text = deck(os.path.abspath(args.cell), args.corner, args.temp, vctrl, runs, stem, args.vsn)
        open(os.path.join(args.folder, stem + ".sp"), "w").write(text)
        result = subprocess.run(["ngspice", "-b", stem + ".sp"], cwd=args.folder, capture_output=True, text=True)
        if result.returncode:
            print(result.stdout[-2000:], result.stderr[-2000:])
            sys.exit(1)
        for index, band in enumerate(bands):
            data = np.loadtxt(os.path.join(args.folder, f"{stem}_{index}.txt"))
            t, v, i, vsn = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
            half = t > t[-1] / 2
            f = frequency_hz(t[half], v[half], vdd / 2, skip=0)
            fa = frequency_hz(t, v, vdd / 2, skip=1)
            power = -vdd * np.mean(i[half]) * 1e3
            table[band, vi] = f
            print(f"band {band:2d} vctrl {vctrl:.3f}: f {f/1e9:.4f} (all {fa/1e9:.4f}) GHz, "
                  f"ring {power:.3f} mW, vsn {np.mean(vsn[half]):.3f}", flush=True)
    for band in bands if len(vctrls) > 2 else []:
        f = np.array([table[band, vi] for vi in range(len(vctrls))])
        k = np.gradient(f, vctrls, edge_order=2) / f
        print(f"band {band:2d}: f {f[0]/1e9:.3f}..{f[-1]/1e9:.3f} GHz, tuning {100*(f[-1]/f[0]-1):.1f} %, "
              f"K' " + " ".join(f"{x:.3f}" for x in k) + f", ratio {k.max()/k.min():.2f}")


if __name__ == "__main__":
    main()

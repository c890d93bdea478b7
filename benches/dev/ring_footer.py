#!/usr/bin/env python3
"""Starved-rail footer against tabulated ring currents"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from wachi import tuning

MODELS = {"tt": ("TT", 0.70), "ss": ("SS", 0.665), "ff": ("FF", 0.735)}


def stack(name, kind, drain, gate, source, bulk, fins, count):
    nodes = [drain] + [f"{name}{index}" for index in range(1, count)] + [source]
    return [f"N{name}{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {kind} nfin={fins}" for index in range(count)]


def rail_voltage(corner, temp, table, footer, vctrl, folder):
    """vsn at each vctrl where the footer sinks what the ring draws at that vsn."""
    model, vdd = MODELS[corner]
    vsn, rail = table[:, 0], table[:, 3]
    slope = (rail[-1] - rail[-2]) / (vsn[-1] - vsn[-2])
    points = list(zip(vsn, rail)) + [(vsn[-1] + 0.2, max(rail[-1] + 0.2 * slope, 1e-5)), (0.9, 1e-6)]
    deck = [
        "* footer balance",
        f".include /opt/pdk/asap7/models/ngspice/7nm_{model}.pm",
        f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
        "Vc vctrl 0 0.35",
        "Bring vdd vsn I=pwl(v(vsn), " + ", ".join(f"{x:.4f}, {y:.6e}" for x, y in points) + ")",
        *footer,
        ".nodeset v(vsn)=0.2",
        ".control",
        "foreach v " + " ".join(f"{value:.5f}" for value in vctrl),
        "alter Vc dc=$v",
        "op",
        "print v(vsn)",
        "end",
        ".endc",
        ".end",
    ]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "footer.sp"), "w") as out:
        out.write("\n".join(deck) + "\n")
    text = subprocess.run(["ngspice", "-b", "footer.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = np.array([float(value) for value in re.findall(r"v\(vsn\) = (\S+)", text)])
    if found.size != len(vctrl) or np.any(found < 0) or np.any(found > vsn[-1]):
        raise RuntimeError(f"footer balance failed at {corner} {temp} C")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", required=True, help="folder of table_<corner><temp>.txt from ring_table.py")
    parser.add_argument("--cases", default="tt25,tt-40,tt125,ss125,ss-40,ff-40,ff125")
    parser.add_argument("--fix", type=int, default=56, help="fins for the tabulated ring, two thirds of the cell")
    parser.add_argument("--ctl", type=int, default=56)
    parser.add_argument("--ctl-stack", type=int, default=4)
    parser.add_argument("--bleed", type=int, default=20)
    parser.add_argument("--bleed-stack", type=int, default=2)
    parser.add_argument("--folder", default="/tmp/ring/footer")
    args = parser.parse_args()
    footer = (stack("fix", "nmos_lvt", "vsn", "vdd", "0", "0", args.fix, 2)
              + stack("ctl", "nmos_lvt", "vsn", "vctrl", "0", "0", args.ctl, args.ctl_stack)
              + stack("bleed", "pmos_lvt", "vsn", "vctrl", "vdd", "vdd", args.bleed, args.bleed_stack))

    # Solve each corner and report K' on a fine grid and on five points
    for case in args.cases.split(","):
        corner, temp = case[:2], case[2:]
        table = np.loadtxt(os.path.join(args.tables, f"table_{case}.txt"))
        vctrl = np.linspace(0.2, MODELS[corner][1] - 0.2, 31)
        vsn = rail_voltage(corner, temp, table, footer, vctrl, os.path.join(args.folder, case))
        frequency = np.interp(vsn, table[:, 0], table[:, 1])
        five = np.linspace(0, 30, 5).astype(int)
        kprime = tuning.kprime_per_volt(vctrl[five], frequency[five])
        print(f"{case}: vsn {vsn[0]:.3f} to {vsn[-1]:.3f} V, tuning {100 * (frequency[-1] / frequency[0] - 1):.1f} %, "
              f"K' " + " ".join(f"{value:.2f}" for value in kprime)
              + f", ratio {tuning.kprime_ratio(vctrl[five], frequency[five]):.2f} on five points, "
              f"{tuning.kprime_ratio(vctrl, frequency):.2f} on 31", flush=True)


if __name__ == "__main__":
    main()

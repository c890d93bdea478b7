#!/usr/bin/env python3
"""Pump null against vctrl, pulse held on, mismatch-free

Run from the repository root:  PYTHONPATH=. python3 benches/dev/pump_stacks.py ss:0.200 ss:0.333 ff:0.268 ...
PUMP_CELL names another copy of the pump's cell file.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from wachi import offsets

MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 0.15e-15),
    "ss": ("SS", 0.665, 125, 1.2, 0.15e-15),
    "ff": ("FF", 0.735, -40, 0.8, 0.15e-15),
}
FOLDER = Path(os.environ.get("PUMP_RUN_DIR", "/tmp/pump/stacks"))
CELL = Path(os.environ.get("PUMP_CELL", "cells/gm_pump.sp"))


def deck(corner, vctrl):
    process, vdd, temp, scale, wire = CORNERS[corner]
    cells = CELL.read_text() + Path("cells/bias.sp").read_text()
    return "\n".join([
        f"* pump null at vctrl {vctrl} V, {corner}", f".include {MODELS}/ngspice/7nm_{process}.pm", f".temp {temp}",
        f".param vdd={vdd} wire={wire} rscale={scale} cscale={scale}", cells,
        "Vsup vdd 0 {vdd}", "Vdv dv 0 0",
        "Xbias vdd 0 vdd ibias ifll vmid vlo vhi bias", "Nfll ifll ifll vdd vdd pmos_lvt nfin=14",
        "Ehold vhold vmid dv 0 1", f"Vctrl vctrl 0 {vctrl}",
        "Xpump vdd 0 vhold vmid vdd ibias vctrl gm_pump",
        ".control", "op", "print v(xpump.na) v(xpump.nb) v(xpump.xn) v(xpump.xp)",
        "dc Vdv -0.1 0.1 0.005", "wrdata pump_stacks.txt i(vctrl)", ".endc", ".end"]) + "\n"


def run(corner, vctrl):
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS}/osdi/bsimcmg.osdi\n")
    (FOLDER / "pump_stacks.sp").write_text(deck(corner, vctrl))
    output = FOLDER / "pump_stacks.txt"
    if output.exists():
        output.unlink()
    done = subprocess.run(["ngspice", "-b", "pump_stacks.sp"], cwd=FOLDER, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER)))
    (FOLDER / "pump_stacks.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.exists():
        sys.exit(f"pump_stacks: {corner} at {vctrl} V failed, see {FOLDER / 'pump_stacks.log'}")
    nodes = dict(re.findall(r"^v\(xpump\.(\w+)\)\s*=\s*(\S+)", done.stdout, re.M))
    data = np.loadtxt(output)
    current = -data[:, 1]
    null, gm = offsets.null_and_gm(data[:, 0], current, 1.0)
    return null, gm, current, {key: float(value) for key, value in nodes.items()}


def main():
    for point in sys.argv[1:] or ["tt:0.35"]:
        corner, vctrl = point.split(":")
        print(f"pump_stacks: {corner} at vctrl {vctrl} V", flush=True)
        null, gm, current, nodes = run(corner, float(vctrl))
        print(f"[{corner}, vctrl {float(vctrl):.3f} V] null {null * 1e3:+.2f} mV, gm {gm * 1e6:.3f} uS, "
              f"out {current.min() * 1e9:+.0f} to {current.max() * 1e9:+.0f} nA over +-100 mV, "
              + ", ".join(f"{name} {value:.3f} V" for name, value in sorted(nodes.items())), flush=True)


if __name__ == "__main__":
    main()

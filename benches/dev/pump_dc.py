#!/usr/bin/env python3
"""Pump null and gm over mismatch seeds, pulse held on

Run from the repository root:  PYTHONPATH=. python3 benches/dev/pump_dc.py [tt ss ff ...]
PUMP_MISMATCH=bias or pump applies the mismatch to one block only.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wachi import offsets

ROOT = Path.cwd()
MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 0.15e-15),
    "ss": ("SS", 0.665, 125, 1.2, 0.15e-15),
    "ff": ("FF", 0.735, -40, 0.8, 0.15e-15),
    "ss_cold": ("SS", 0.665, -40, 1.2, 0.15e-15),
    "ff_hot": ("FF", 0.735, 125, 0.8, 0.15e-15),
}
SEEDS = range(9)
FOLDER = Path(os.environ.get("PUMP_RUN_DIR", "/tmp/pump/dc"))


def deck(corner, vctrl_share=0.5):
    process, vdd, temp, scale, wire = CORNERS[corner]
    cells = offsets.read_subcircuits((ROOT / "cells/gm_pump.sp").read_text() + (ROOT / "cells/bias.sp").read_text())
    lines = [f"* pump dc {corner}", f".include {MODELS}/ngspice/7nm_{process}.pm", f".temp {temp}",
             f".param vdd={vdd} wire={wire} rscale={scale} cscale={scale}",
             "Vsup vdd 0 {vdd}", "Vdv dv 0 0"]
    for seed in SEEDS:
        bias = offsets.flatten(cells, "bias", f"b{seed}", ["vdd", "0", "vdd", f"ib{seed}", f"if{seed}", f"vm{seed}", f"lo{seed}", f"hi{seed}"])
        pump = offsets.flatten(cells, "gm_pump", f"p{seed}", ["vdd", "0", f"vh{seed}", f"vm{seed}", "vdd", f"ib{seed}", f"vc{seed}"])
        if seed:
            part = os.environ.get("PUMP_MISMATCH", "all")
            if part in ("all", "bias"):
                bias, _ = offsets.apply_mismatch(bias, seed, 0.02)
            if part in ("all", "pump"):
                pump, _ = offsets.apply_mismatch(pump, seed, 0.02)
        lines += bias + pump
        lines += [f"Nfl{seed} if{seed} if{seed} vdd vdd pmos_lvt nfin=14",
                  f"Eh{seed} vh{seed} vm{seed} dv 0 1",
                  f"Vc{seed} vc{seed} 0 {vctrl_share * vdd}"]
    lines += [".control", "op", "print " + " ".join(f"v(vm{s})" for s in SEEDS),
              "print " + " ".join(f"i(vc{s})" for s in SEEDS),
              "dc Vdv -0.15 0.15 0.002",
              "wrdata pump_dc_" + corner + ".txt " + " ".join(f"i(vc{s})" for s in SEEDS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner):
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS}/osdi/bsimcmg.osdi\n")
    path = FOLDER / f"pump_dc_{corner}.sp"
    path.write_text(deck(corner))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER)))
    (FOLDER / f"pump_dc_{corner}.log").write_text(done.stdout + done.stderr)
    data = np.loadtxt(FOLDER / f"pump_dc_{corner}.txt")
    dv = data[:, 0]
    rows = []
    for k, seed in enumerate(SEEDS):
        current = -data[:, 2 * k + 1]
        null, gm = offsets.null_and_gm(dv, current, 1.0)
        rows.append((seed, null, gm, current.max(), current.min()))
    return corner, rows


def main():
    corners = sys.argv[1:] or ["tt", "ss", "ff"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, rows in pool.map(run, corners):
            base = rows[0]
            for seed, null, gm, high, low in rows:
                print(f"[{corner}] seed {seed}: null {null * 1e3:+6.1f} mV, gm {gm * 1e6:5.2f} uS "
                      f"({gm / base[2]:.2f}), out {low * 1e9:+.0f} to {high * 1e9:+.0f} nA")
            nulls = np.array([r[1] for r in rows[1:]]) - base[1]
            print(f"[{corner}] null rms {np.sqrt(np.mean(nulls ** 2)) * 1e3:.1f} mV, worst {np.max(abs(nulls)) * 1e3:.1f} mV")


if __name__ == "__main__":
    main()

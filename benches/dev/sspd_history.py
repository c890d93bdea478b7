#!/usr/bin/env python3
"""Sign comparator threshold after a high and after a low decision, and in rising and falling sweeps

Run from the repository root:  PYTHONPATH=. python3 benches/dev/sspd_history.py CORNER SEED LOW HIGH [RHOLD]
LOW and HIGH are the input levels in mV around which each chop state is tested, as the
pump bench plans them (source level less vmid). RHOLD is the resistor that holds vhold
(20k as in the pump bench, 1Meg for a nearly floating hold). SSPD_VMID sets vmid in V
(the pump bench prints it in its operating point), SSPD_RUN_DIR the run folder.
"""
import os
import sys
from pathlib import Path

import numpy as np

from wachi import offsets

MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 0.15e-15),
    "ss": ("SS", 0.665, 125, 1.2, 0.15e-15),
    "ss_wire2x": ("SS", 0.665, 125, 1.2, 0.30e-15),
    "ff": ("FF", 0.735, -40, 0.8, 0.15e-15),
}
CELLS = ["refbuf", "sample_timing", "sspd", "gm_pump", "bias", "loop_filter"]
# Each test level is taken once after a decision driven high and once after one driven low
PUSH = 0.06
SPAN = np.arange(-6, 7) * 1e-3


def setup(corner, seed, folder):
    process, vdd, temp, scale, wire = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".include {MODELS}/ngspice/7nm_{process}.pm\n.temp {temp}\n"
                      f".param vdd={vdd} wire={wire} rscale={scale} cscale={scale} vt_sigma=0.02\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(Path(f"cells/{cell}.sp").read_text() for cell in CELLS))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {MODELS}/osdi/bsimcmg.osdi\n")
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                      SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(temp), SIGNOFF_VT_SIGMA="0.02",
                      SIGNOFF_MC_SEED=str(seed), SPICE_USERINIT_DIR=str(folder))


def main():
    corner, seed, low, high = sys.argv[1], int(sys.argv[2]), float(sys.argv[3]) * 1e-3, float(sys.argv[4]) * 1e-3
    hold = sys.argv[5] if len(sys.argv) > 5 else "20k"
    folder = Path(os.environ.get("SSPD_RUN_DIR", "/tmp/sspd/history")) / f"{corner}_{seed}_{hold}"
    setup(corner, seed, folder)

    # Import the bench only now, because it reads the environment when loaded
    sys.path.insert(0, "benches")
    import pump
    pump.R_HOLD = hold

    # Plan push, level, opposite push, level for every level, then a rising and a falling sweep
    plans = []
    for centre in (low, high):
        plan = []
        for level in SPAN:
            plan += [centre + PUSH, centre + level, centre - PUSH, centre + level]
        plan += list(centre + SPAN) + list(centre + SPAN[::-1])
        plans.append(np.array(plan))
    pairs = 4 * SPAN.size
    vmid = float(os.environ.get("SSPD_VMID", "0.35"))
    print(f"history: {corner} seed {seed}, vhold through {hold}, {len(plans[0])} decisions a chop state", flush=True)
    result, _ = pump.compare_run("sspd_history", seed, vmid, plans, 0.0, 0.0)

    # Split the test decisions by the decision before them
    for chop, (difference, decisions) in enumerate(result):
        tests = np.arange(1, pairs, 2)
        after = {}
        groups = [("after high", tests[decisions[tests - 1] == 1]), ("after low", tests[decisions[tests - 1] == 0]),
                  ("rising sweep", pairs + np.arange(SPAN.size)), ("falling sweep", pairs + SPAN.size + np.arange(SPAN.size))]
        for label, picked in groups:
            order = np.argsort(difference[picked])
            levels, turned = difference[picked][order], decisions[picked][order]
            text = " ".join(f"{x * 1e3:+.1f}:{k}" for x, k in zip(levels, turned))
            try:
                after[label] = offsets.comparator_threshold(levels, turned, 1)
                print(f"chop {chop}, {label}: threshold {after[label] * 1e3:+.2f} mV; {text}", flush=True)
            except ValueError as error:
                print(f"chop {chop}, {label}: {error}; {text}", flush=True)
        if "after high" in after and "after low" in after:
            print(f"chop {chop}: history {(after['after high'] - after['after low']) * 1e3:+.2f} mV", flush=True)
        if "rising sweep" in after and "falling sweep" in after:
            print(f"chop {chop}: sweeps apart by {(after['falling sweep'] - after['rising sweep']) * 1e3:+.2f} mV",
                  flush=True)


if __name__ == "__main__":
    main()

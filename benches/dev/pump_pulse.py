#!/usr/bin/env python3
"""Sampler clock phases and pump pulse over corners

Run from the repository root:  PYTHONPATH=. python3 benches/dev/pump_pulse.py [tt ss ss_wire2x ff ss_cold ff_hot]
The timing cell is driven as in the pump bench, from the reference buffer through a
DTC stand-in, and loaded by the gates of the pump and sampler.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wachi.measure import edge_times

MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 0.15e-15),
    "ss": ("SS", 0.665, 125, 1.2, 0.15e-15),
    "ss_wire2x": ("SS", 0.665, 125, 1.2, 0.30e-15),
    "ff": ("FF", 0.735, -40, 0.8, 0.15e-15),
    "ss_cold": ("SS", 0.665, -40, 1.2, 0.15e-15),
    "ff_hot": ("FF", 0.735, 125, 0.8, 0.15e-15),
}
FOLDER = Path(os.environ.get("PUMP_RUN_DIR", "/tmp/pump/pulse"))


def deck(corner):
    process, vdd, temp, scale, wire = CORNERS[corner]
    cells = Path("cells/refbuf.sp").read_text() + Path("cells/sample_timing.sp").read_text()
    return "\n".join([
        f"* sampler clock phases, {corner}", f".include {MODELS}/ngspice/7nm_{process}.pm", f".temp {temp}",
        f".param vdd={vdd} wire={wire} rscale={scale} cscale={scale}", cells, "Vdd vdd 0 {vdd}",
        "Vref refsrc 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)", "Xref vdd 0 refsrc ref refbuf",
        "Ndtc1n dtcmid ref 0 0 nmos_lvt nfin=4", "Ndtc1p dtcmid ref vdd vdd pmos_lvt nfin=2",
        "Ndtc2n clk dtcmid 0 0 nmos_lvt nfin=4", "Ndtc2p clk dtcmid vdd vdd pmos_lvt nfin=4", "Cdtc dtcmid 0 {wire}",
        "Xtiming vdd 0 clk clk_s clk_h clk_c pulse sample_timing",
        "* gate loads of the pump and sampler",
        "Cpulse pulse 0 0.3f", "Csample clk_s 0 0.5f", "Chold clk_h 0 0.3f", "Ccompare clk_c 0 0.3f",
        ".options method=trap", ".control", "tran 1p 9n 0 3p", "set wr_singlescale",
        f"wrdata pulse_{corner}.txt v(clk_s) v(clk_h) v(clk_c) v(pulse)", "quit", ".endc", ".end"]) + "\n"


def run(corner):
    vdd = CORNERS[corner][1]
    (FOLDER / f"pulse_{corner}.sp").write_text(deck(corner))
    done = subprocess.run(["ngspice", "-b", f"pulse_{corner}.sp"], cwd=FOLDER, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER)))
    (FOLDER / f"pulse_{corner}.log").write_text(done.stdout + done.stderr)
    output = FOLDER / f"pulse_{corner}.txt"
    if done.returncode != 0 or not output.exists():
        sys.exit(f"pump_pulse: {corner} failed, see {FOLDER / f'pulse_{corner}.log'}")
    data = np.loadtxt(output, skiprows=1)
    time, half = data[:, 0], vdd / 2
    sample = edge_times(time, data[:, 1], half, rising=False)[-1]
    hold = (edge_times(time, data[:, 2], half)[-1], edge_times(time, data[:, 2], half, rising=False)[-1])
    compare = edge_times(time, data[:, 3], half)[-1]
    pulse = (edge_times(time, data[:, 4], half)[-1], edge_times(time, data[:, 4], half, rising=False)[-1])
    return corner, sample, hold, compare, pulse


def main():
    corners = sys.argv[1:] or list(CORNERS)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS}/osdi/bsimcmg.osdi\n")
    print(f"pump_pulse: {len(corners)} corners, times after the sampling edge", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, sample, hold, compare, pulse in pool.map(run, corners):
            print(f"[{corner}] comparator {(compare - sample) * 1e12:.0f} ps, hold {(hold[0] - sample) * 1e12:.0f} to "
                  f"{(hold[1] - sample) * 1e12:.0f} ps, pulse {(pulse[0] - sample) * 1e12:.0f} to "
                  f"{(pulse[1] - sample) * 1e12:.0f} ps, width {(pulse[1] - pulse[0]) * 1e12:.0f} ps", flush=True)


if __name__ == "__main__":
    main()

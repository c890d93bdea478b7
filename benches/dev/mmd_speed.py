#!/usr/bin/env python3
"""MMD cycle counts against input frequency

Run from the repository root:
    PYTHONPATH=. python3 benches/dev/mmd_speed.py CORNER GHZ [GHZ ...]
with CORNER one of tt, ss, ff, ss_cold, ff_hot.
"""
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

from wachi.counting import cycle_lengths
from wachi.measure import edge_times

ROOT = os.getcwd()
MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss": ("SS", 0.665, 125, 1.2),
    "ff": ("FF", 0.735, -40, 0.8),
    "ss_cold": ("SS", 0.665, -40, 1.2),
    "ff_hot": ("FF", 0.735, 125, 0.8),
}
SPICEINIT = (
    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    f"osdi {MODELS}/osdi/bsimcmg.osdi\n"
)
RATIOS = (10,)
RAMP = 100e-12
RELEASE = 1.0e-9
OUTPUT_CYCLES = 5


def deck(corner, frequency):
    process, vdd, temp, scale = CORNERS[corner]
    period = 1 / frequency
    stop = RELEASE + (OUTPUT_CYCLES + 2) * max(RATIOS) * period
    lines = [
        "* MMD cycle counts",
        f".include {MODELS}/ngspice/7nm_{process}.pm",
        f".include {ROOT}/cells/mmd.sp",
        f".param vdd={vdd} wire=0.15e-15 rscale={scale} cscale={scale}",
        f".temp {temp}",
        "",
        "* Supply ramp, so that the run starts from an exact operating point",
        f"Vdd vdd 0 pwl(0 0 {RAMP} {vdd})",
        "Vss vss 0 0",
        "",
        "* Clock through a 4-fin inverter pair, as from the ring's phase buffer",
        "* A sine has no breakpoints, which at -40 C stopped a pulse source's run",
        f"Vclk clks 0 sin({vdd / 2} {vdd / 2} {frequency} {2 * RAMP})",
        "Np1 clkb clks vdd vdd pmos_lvt nfin=4",
        "Nn1 clkb clks vss vss nmos_lvt nfin=4",
        "Np2 clk clkb vdd vdd pmos_lvt nfin=4",
        "Nn2 clk clkb vss vss nmos_lvt nfin=4",
        f"Vrst rsts 0 pwl(0 0 {RAMP} {vdd} {RELEASE} {vdd} {RELEASE + 20e-12} 0)",
        "Rrst rsts rst 1k",
    ]
    for ratio in RATIOS:
        bits = " ".join("vdd" if ratio >> bit & 1 else "vss" for bit in range(5))
        lines += [
            f"X{ratio} vdd vss clk rst {bits} out{ratio} mmd",
            f"Npl{ratio} q{ratio} out{ratio} vdd vdd pmos_lvt nfin=2",
            f"Nnl{ratio} q{ratio} out{ratio} vss vss nmos_lvt nfin=2",
        ]
    names = " ".join(["v(clk)"] + [f"v(out{ratio})" for ratio in RATIOS])
    lines += [
        ".options method=trap",
        ".control",
        f"tran {min(1e-12, period / 50):.4g} {stop:.6g}",
        "set wr_singlescale",
        f"wrdata speed.txt {names}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop, vdd


def main():
    corner = sys.argv[1]
    for ghz in map(float, sys.argv[2:]):
        folder = tempfile.mkdtemp(prefix=f"mmd_speed_{corner}_", dir="/tmp")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        text, stop, vdd = deck(corner, ghz * 1e9)
        with open(os.path.join(folder, "speed.sp"), "w") as handle:
            handle.write(text)
        done = subprocess.run(["ngspice", "-b", "speed.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        log = done.stdout + done.stderr
        if done.returncode or re.search(r"aborted|too small|error", log, re.I):
            sys.exit(f"{corner} {ghz} GHz: run failed, see {folder}")
        data = np.loadtxt(os.path.join(folder, "speed.txt"))
        if data[-1, 0] < stop * (1 - 1e-6):
            sys.exit(f"{corner} {ghz} GHz: stopped at {data[-1, 0]:.4g} s")
        clock = edge_times(data[:, 0], data[:, 1], vdd / 2)
        clock = clock[clock > RELEASE]
        report = []
        for index, ratio in enumerate(RATIOS):
            out = edge_times(data[:, 0], data[:, 2 + index], vdd / 2)
            out = out[(out > clock[0]) & (out < clock[-1])]
            if out.size < 2:
                report.append(f"{ratio}: {out.size} edges")
                continue
            lengths = np.round(cycle_lengths(clock, out), 2)
            report.append(f"{ratio}: {' '.join(f'{value:g}' for value in lengths[1:])}")
        print(f"{corner} {ghz:.2f} GHz  " + " | ".join(report), flush=True)


if __name__ == "__main__":
    main()

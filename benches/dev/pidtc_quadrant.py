#!/usr/bin/env python3
"""Interpolator steps over one quadrant, run from the repository root.

Usage: pidtc_quadrant.py CORNER FREQUENCY LOAD_CODE [TRIAL_PI]

The band and vctrl are searched first, then taps 0 to 8 run without
mismatch, which gives the eight steps of quadrant 0 and the step into
quadrant 1. TRIAL_PI names an interpolator to use in place of cells/pi.sp.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pidtc_env  # noqa: E402
from wachi import pidtc, spice  # noqa: E402


def main():
    corner, frequency, load = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
    if len(sys.argv) > 4:
        os.environ["PIDTC_PI"] = str(Path(sys.argv[4]).resolve())
    variant = Path(os.environ.get("PIDTC_PI", "pi")).stem
    folder = Path(f"/tmp/pidtc/{corner}/quadrant_{variant}_{frequency / 1e9:.2f}")
    settings = pidtc_env.settings(corner, folder)
    print(f"searching band and vctrl for {frequency / 1e9:.2f} GHz at {corner}", flush=True)
    (setting,), _ = pidtc.find_setting(settings, folder, [frequency], log=lambda text: print("  " + text))
    delays, period = pidtc.tap_sweep(settings, folder, setting[0], setting[1], 1 / frequency, load,
                                     name="quadrant", count=9)
    steps = np.diff(delays) / (period / pidtc.TAPS)
    print(f"{variant} {corner} {1 / period / 1e9:.3f} GHz load code {load}: worst {100 * np.max(np.abs(steps - 1)):.1f} %, "
          f"steps/(T/32) " + " ".join(f"{step:.2f}" for step in steps))
    print(f"ngspice used {spice.cpu_seconds():.0f} s of CPU")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Tap and DTC delays at two largest time steps, run from the repository root.

Usage: pidtc_stepcheck.py CORNER FREQUENCY TAP_STEP_PS DTC_STEP_PS

Both sweeps run once at the bench's own step and once at the given steps,
without mismatch, and the largest difference of any tap or code is printed.
A step of 0 leaves that sweep out.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pidtc_env  # noqa: E402
from wachi import nonlinearity, pidtc, spice  # noqa: E402


def main():
    corner, frequency = sys.argv[1], float(sys.argv[2])
    tap_step, dtc_step = float(sys.argv[3]) * 1e-12, float(sys.argv[4]) * 1e-12
    folder = Path(f"/tmp/pidtc/step/{corner}_{frequency / 1e9:.2f}")
    settings = pidtc_env.settings(corner, folder)
    # compare the DTC codes
    if dtc_step:
        codes = {}
        for step in (pidtc.DTC_MAX_STEP, f"{dtc_step:.3g}"):
            start = spice.cpu_seconds()
            codes[step] = pidtc.dtc_sweep(settings, folder, name=f"dtc_{step}", max_step=step)
            print(f"DTC step {step}: range {codes[step][-1] * 1e12:.3f} ps, {spice.cpu_seconds() - start:.0f} s of CPU",
                  flush=True)
        first, second = codes.values()
        print(f"DTC: largest difference {np.max(np.abs(second - first)) * 1e12:.3f} ps", flush=True)
    if not tap_step:
        return

    (setting,), _ = pidtc.find_setting(settings, folder, [frequency], log=lambda text: print("  " + text))

    # compare the taps
    runs = {}
    for step in (None, tap_step):
        delays, period = pidtc.tap_sweep(settings, folder, setting[0], setting[1], 1 / frequency,
                                         name=f"taps_{step}", max_step=step)
        runs[step] = delays
        print(f"tap step {step}: {1 / period / 1e9:.4f} GHz, worst step {nonlinearity.step_deviation_pct(delays, period):.1f} %",
              flush=True)
    difference = (runs[tap_step] - runs[None]) * 1e12
    print(f"taps: largest difference {np.max(np.abs(difference - difference.mean())):.3f} ps about a mean of "
          f"{difference.mean():.3f} ps", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Model-bench runs of the taps and DTC codes without mismatch, run from the repository root.

Usage: pidtc_model.py CORNER FREQUENCY
"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pidtc_env  # noqa: E402
from wachi import nonlinearity, pidtc, spice  # noqa: E402


def main():
    corner, frequency = sys.argv[1], float(sys.argv[2])
    folder = Path(f"/tmp/pidtc/{corner}/model_{frequency / 1e9:.2f}")
    settings = pidtc_env.settings(corner, folder)

    # time each run
    start = spice.cpu_seconds()
    delays, period = pidtc.tap_delays(settings, folder, frequency)
    taps_cpu = spice.cpu_seconds() - start
    print(f"tap_delays: {1 / period / 1e9:.4f} GHz, worst step {nonlinearity.step_deviation_pct(delays, period):.1f} %, "
          f"{taps_cpu:.0f} s of CPU", flush=True)
    start = spice.cpu_seconds()
    wall = time.time()
    codes = pidtc.dtc_delays(settings, folder)
    print(f"dtc_delays: range {codes[-1] * 1e12:.2f} ps, {spice.cpu_seconds() - start:.0f} s of CPU "
          f"({time.time() - wall:.0f} s)", flush=True)

    # trim and take the nonlinearity
    gain, value, _, on_rail = nonlinearity.trim(delays, codes, period)
    print(f"G {gain}{' on its rail' if on_rail else ''}, INL {value * 1e12:.2f} ps without mismatch")
    print("steps/(T/32): " + " ".join(f"{step:.2f}" for step in np.diff(np.append(delays, delays[0] + period)) / (period / 32)))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Interpolator steps of one quadrant against a continuous load, run from the repository root.

Usage: pidtc_loadscan.py CORNER FREQUENCY LOAD [LOAD ...]

LOAD u sets the stage loads to those of load code u, as fixed capacitors, so
that fractions and values beyond 3 can be tried. PIDTC_BASE names the
interpolator to start from in place of cells/pi.sp, PIDTC_MUX a quadrant mux,
PIDTC_LATE scales the added load of the second and third stages against the
first, and PIDTC_SEED draws threshold offsets from that seed. The band and
vctrl are searched once.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pidtc_env  # noqa: E402
from wachi import pidtc, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def trial(folder, load):
    """Copy of the interpolator with every stage load set to that of code load, and the switched bits off."""
    text = Path(os.environ.get("PIDTC_BASE", ROOT / "cells" / "pi.sp")).read_text()
    late = float(os.environ.get("PIDTC_LATE", "1"))
    first = re.search(r"load=([\d.]+)f extra=([\d.]+)f", text[text.index("Xstage1"):]).start() + text.index("Xstage1")

    def scaled(found):
        base, extra = float(found.group(1)), float(found.group(2))
        added = load * extra * (1 if found.start() == first else late)
        return f"load={base + added:.4g}f extra={extra}f"

    text = re.sub(r"load=([\d.]+)f extra=([\d.]+)f", scaled, text)
    path = Path(folder) / f"pi_u{load:g}_{late:g}.sp"
    path.write_text(text)
    return path


def main():
    corner, frequency = sys.argv[1], float(sys.argv[2])
    loads = [float(value) for value in sys.argv[3:]]
    folder = Path(f"/tmp/pidtc/scan/{corner}_{frequency / 1e9:.2f}_{Path(os.environ.get('PIDTC_BASE', 'pi')).stem}"
                  f"_{os.environ.get('PIDTC_SEED', 'none')}")
    settings = pidtc_env.settings(corner, folder)
    seed = int(os.environ["PIDTC_SEED"]) if os.environ.get("PIDTC_SEED") else None
    (setting,), _ = pidtc.find_setting(settings, folder, [frequency], seed, 0.02, log=lambda text: print("  " + text))
    for load in loads:
        os.environ["PIDTC_PI"] = str(trial(folder, load))
        settings = pidtc_env.settings(corner, folder)
        start = spice.cpu_seconds()
        try:
            delays, period = pidtc.tap_sweep(settings, folder, setting[0], setting[1], 1 / frequency, 0, seed, 0.02,
                                             name=f"quadrant_u{load:g}", count=9)
        except spice.SimulationError as error:
            print(f"{corner} {frequency / 1e9:.1f} band {setting[0]} u {load:g}: {error}", flush=True)
            continue
        steps = np.diff(delays) / (period / pidtc.TAPS)
        print(f"{corner} {frequency / 1e9:.1f} band {setting[0]} u {load:g} late {os.environ.get('PIDTC_LATE', '1')}: worst {100 * np.max(np.abs(steps - 1)):.1f} %, "
              f"steps " + " ".join(f"{step:.2f}" for step in steps) + f" ({spice.cpu_seconds() - start:.0f} s)", flush=True)


if __name__ == "__main__":
    main()

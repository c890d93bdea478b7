#!/usr/bin/env python3
"""Interpolator steps of the first two octants against a continuous load, run from the repository root.

Usage: pidtc_octant.py CORNER FREQUENCY LOAD [LOAD ...]

LOAD u sets the stage loads to those of load code u, as fixed capacitors, so
that fractions and values beyond 3 can be tried. On an interpolator whose
taps carry a band bank, u is a factor on every tap load instead. PIDTC_BASE names the
interpolator to start from in place of cells/pi.sp, PIDTC_MUX an octant mux,
PIDTC_LATE scales the added load of the last stage against the first,
PIDTC_SEED draws threshold offsets from that seed, and PIDTC_TAPS sets how
many taps from tap 0 run (9 unless set). The band and vctrl
are searched once.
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
TAPS = int(os.environ.get("PIDTC_TAPS", "9"))


def trial(folder, load):
    """Copy of the interpolator with its loads set by load, as the usage above describes."""
    text = Path(os.environ.get("PIDTC_BASE", ROOT / "cells" / "pi.sp")).read_text()
    late = float(os.environ.get("PIDTC_LATE", "1"))
    # a pipelined interpolator names its first stage Xstage1
    first = text.find("Xstage1")

    def scaled(found):
        base, extra = float(found.group(1)), float(found.group(2))
        added = load * extra * (1 if first < 0 or found.start() < first + 200 else late)
        return f"load={base + added:.4g}f extra={extra}f"

    text = re.sub(r"load=([\d.]+)f extra=([\d.]+)f", scaled, text)
    # an interpolator with a band bank takes u as a factor on its loads
    text = re.sub(r"(load|bank)=([\d.]+)f", lambda found: f"{found.group(1)}={float(found.group(2)) * load:.4g}f", text) \
        if "bank=" in text and "extra=" not in text else text
    path = Path(folder) / f"pi_u{load:g}_{late:g}.sp"
    path.write_text(text)
    return path


def main():
    corner, frequency = sys.argv[1], float(sys.argv[2])
    loads = [float(value) for value in sys.argv[3:]]
    base = Path(os.environ.get("PIDTC_BASE", "pi")).stem
    seed = int(os.environ["PIDTC_SEED"]) if os.environ.get("PIDTC_SEED") else None
    folder = Path(f"/tmp/pidtc/octant/{corner}_{frequency / 1e9:.2f}_{base}_{seed or 'none'}")
    settings = pidtc_env.settings(corner, folder)

    # find band and vctrl once
    (setting,), _ = pidtc.find_setting(settings, folder, [frequency], seed, 0.02, log=lambda text: print("  " + text))
    print(f"{corner} {frequency / 1e9:.1f} GHz: band {setting[0]}", flush=True)

    # sweep taps 0 to 8 at every load
    late = float(os.environ.get("PIDTC_LATE", "1"))
    for load in loads:
        os.environ["PIDTC_PI"] = str(trial(folder, load))
        settings = pidtc_env.settings(corner, folder)
        start = spice.cpu_seconds()
        try:
            delays, period = pidtc.tap_sweep(settings, folder, setting[0], setting[1], 1 / frequency, seed, 0.02,
                                             name=f"octant_u{load:g}_{late:g}", count=TAPS)
        except spice.SimulationError as error:
            print(f"{corner} {frequency / 1e9:.1f} band {setting[0]} u {load:g}: {error}", flush=True)
            continue
        steps = np.diff(np.append(delays, delays[0] + period) if TAPS == pidtc.TAPS else delays) / (period / pidtc.TAPS)
        print(f"{corner} {frequency / 1e9:.1f} band {setting[0]} u {load:g} late {late:g}: worst {100 * np.max(np.abs(steps - 1)):.1f} %, "
              "steps " + " ".join(f"{step:.2f}" for step in steps) + f" ({spice.cpu_seconds() - start:.0f} s)", flush=True)


if __name__ == "__main__":
    main()

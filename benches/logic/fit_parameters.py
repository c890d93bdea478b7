#!/usr/bin/env python3
"""Typical parameters of the logic bench's analog side"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from wachi import characterise, model, pidtc
from wachi.characterise import progress

CHANNELS = [19.1875, 10.0625]
OUTPUT = Path(__file__).with_name("parameters.json")


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def collect(settings, shared, channels, where, window_ends=True):
    """Parameters of the analog side from the block runs that model.fit has kept in shared.

    channels maps each fitted channel to its model; window_ends adds a ring
    point at both ends of the vctrl window in each of their bands. where
    names the run for the record.
    """
    low, high = settings.window
    bands = {}
    for channel, fitted in channels.items():
        band = fitted.ring.band
        if window_ends:
            for vctrl in (low, high):
                shared["ring"].frequency(band, round(vctrl, 5), int(channel), channel * model.F_REF)
        progress(f"N = {channel}: band {band}, lock vctrl {fitted.lock_vctrl():.4f} V")
        bands[band] = channel

    # Collect every ring point, the detector, the helper pump and the filter
    points = sorted((band, vctrl, frequency) for (band, vctrl), frequency in shared["ring"].points.items())
    detector, fll = shared["detector"], shared["fll"]
    if fll is None:
        raise ValueError("the helper pump was not fitted")
    loop_filter = model.loop_filter_from(settings)
    if "dtc" not in shared:
        progress("DTC delays")
        shared["dtc"] = np.asarray(pidtc.dtc_delays(settings, settings.folder), dtype=float)

    return {
        "generated": (f"by benches/logic/fit_parameters.py ({where}) at {settings.corner}, "
                      f"{settings.temp:g} C, vdd {settings.vdd:g} V, on commit {commit()} (schematic block runs); "
                      "do not edit by hand"),
        "vdd": settings.vdd,
        "ring_points": [{"band": band, "vctrl": vctrl, "frequency_hz": frequency} for band, vctrl, frequency in points],
        "fitted_bands": sorted(bands),
        "detector": {"error_s": detector.error.tolist(), "sampled_v": detector.sampled.tolist(), "hold": detector.hold,
                     "vhold_v": detector.vhold.tolist(), "charge_c": detector.charge.tolist(), "vmid": detector.vmid,
                     "pulse_start_s": detector.pulse_start, "pulse_width_s": detector.pulse_width, "vctrl": detector.vctrl},
        "fll": {"offset_s": fll.offset.tolist(), "charge_c": fll.charge.tolist(),
                "escape_lead_s": fll.escape_lead, "escape_lag_s": fll.escape_lag,
                "band": fll.band, "band_current_a": np.asarray(fll.band_current, dtype=float).tolist()},
        "filter": {"r1": loop_filter.r1, "c1": loop_filter.c1, "c2": loop_filter.c2},
        "dtc_delays_s": np.asarray(shared["dtc"], dtype=float).tolist(),
    }


def write(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
    progress(f"wrote {path}")


def main():
    settings = characterise.settings_from_environment()
    shared = {}

    # Fit the model at both ends of the range, with the helper pump
    channels = {channel: model.fit(settings, settings.folder, channel, shared) for channel in CHANNELS}
    parameters = collect(settings, shared, channels,
                         "signoff sim benches/logic/parameters.toml logic_parameters")
    write(parameters, OUTPUT)
    write(parameters, settings.folder / OUTPUT.name)
    print("parameters = 1")


if __name__ == "__main__":
    try:
        main()
    except (characterise.spice.SimulationError, ValueError) as error:
        print(f"[logic parameters] failed: {error}", file=sys.stderr)
        sys.exit(1)

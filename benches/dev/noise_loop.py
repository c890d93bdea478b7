"""In-loop noise sources at one band and vctrl"""

import argparse
from pathlib import Path

from wachi import phase_noise, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--slope", type=float, help="sampled slope in V/s, from the detector's characterisation")
    parser.add_argument("--folder", default="build/noise/loop")
    arguments = parser.parse_args()
    settings = spice.environment()
    if not settings["header"] or not settings["netlist"]:
        parser.error("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    print(f"[noise] corner {settings['corner']} at {settings['temp']:g} C, vdd {settings['vdd']:.3f} V", flush=True)
    result = phase_noise.loop_noise(settings, Path(arguments.folder), arguments.band, arguments.vctrl, slope=arguments.slope)

    # Print every source and the figures behind them
    for name, value in result["sources_s2_per_hz"].items():
        print(f"{name}_s2_per_hz = {value:.6g}")
    for name in ("slope_v_per_s", "interpolator_slope_v_per_s", "pulse_s", "pump_gm_s", "pump_input_white_v2_per_hz",
                 "pump_flicker_corner_hz", "c_sample_f", "c_hold_f", "ring_frequency_hz", "cpu_s"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()

"""Ring phase noise at one band and vctrl"""

import argparse
from pathlib import Path

import numpy as np

from wachi import phase_noise, spice


def frequency(settings, ring, folder, band, vctrl):
    stop = 2.5e-9
    wave = phase_noise._run_ring(settings, ring, folder, band, vctrl, stop, {}, list(ring.state), "search")
    return phase_noise.measure.frequency_hz(wave["time"], wave[ring.stage_nodes[0]], settings["vdd"] / 2, skip=2)


def find_channel(settings, folder, target):
    """Band by binary search at mid-window, then vctrl by secant steps."""
    ring = phase_noise.Ring(settings["netlist"])
    vdd = settings["vdd"]
    band = 0
    for weight in (32, 16, 8, 4, 2, 1):
        found = frequency(settings, ring, folder, band + weight, vdd / 2)
        print(f"[noise] band {band + weight} at {vdd / 2:.3f} V: {found / 1e9:.4f} GHz", flush=True)
        if found <= target:
            band += weight
    points = [(vdd / 2, frequency(settings, ring, folder, band, vdd / 2)), (vdd - 0.2, frequency(settings, ring, folder, band, vdd - 0.2))]
    for _ in range(3):
        (v1, f1), (v2, f2) = points[-2:]
        vctrl = float(np.clip(v2 + (target - f2) * (v2 - v1) / (f2 - f1), 0.2, vdd - 0.2))
        points.append((vctrl, frequency(settings, ring, folder, band, vctrl)))
        print(f"[noise] band {band} at {vctrl:.4f} V: {points[-1][1] / 1e9:.5f} GHz", flush=True)
        if abs(points[-1][1] / target - 1) < 5e-4:
            break
    return band, points[-1][0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--find", type=float, help="search the band and vctrl for this frequency first")
    parser.add_argument("--folder", default="build/noise/ring")
    arguments = parser.parse_args()
    settings = spice.environment()
    if not settings["header"] or not settings["netlist"]:
        parser.error("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    print(f"[noise] corner {settings['corner']} at {settings['temp']:g} C, vdd {settings['vdd']:.3f} V", flush=True)
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    if arguments.find:
        arguments.band, arguments.vctrl = find_channel(settings, Path(arguments.folder), arguments.find)
    if arguments.band is None or arguments.vctrl is None:
        parser.error("give --band and --vctrl, or --find")
    result = phase_noise.ring_noise(settings, Path(arguments.folder), arguments.band, arguments.vctrl)

    # Print the figures and the sources ranked by their share at 1 MHz
    for name in ("frequency_hz", "ring_power_mw", "white_coef", "flicker_coef", "flicker_corner_hz", "l_1mhz_dbc",
                 "isf_stage_mean", "isf_stage_rms", "kicks", "cpu_s"):
        print(f"{name} = {result[name]:.6g}")
    total = result["white_coef"] / 1e12 + result["flicker_coef"] / 1e18
    for role, (white, flicker) in sorted(result["shares"].items(), key=lambda item: -(item[1][0] / 1e12 + item[1][1] / 1e18)):
        share = (white / 1e12 + flicker / 1e18) / total
        print(f"[noise] {role:40s} white {white:.3g}  flicker {flicker:.3g}  share at 1 MHz {100 * share:.1f} %")
    for key, (phases, values) in result["isf"].items():
        order = np.argsort(phases)
        print(f"[noise] sensitivity {key} (phase, rad/fC): "
              + " ".join(f"{phase:.3f}:{value * 1e-15:.3f}" for phase, value in zip(phases[order], values[order])))
    np.savetxt(Path(arguments.folder) / "s_phi.txt", np.column_stack([result["offsets_hz"], result["s_phi"]]),
               header="offset_hz s_phi_rad2_per_hz")


if __name__ == "__main__":
    main()

"""Ring period jitter under injected white noise, against the impulse sensitivity"""

import argparse
from pathlib import Path

import numpy as np

from wachi import measure, phase_noise, spice

STEP = 2e-12
SETTLE = 2e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--isf-rms", type=float, required=True, help="stage-node sensitivity rms from ring_noise, rad/C")
    parser.add_argument("--sigma", type=float, default=17e-6, help="rms of each injected current, A")
    parser.add_argument("--cycles", type=int, default=150)
    parser.add_argument("--folder", default="build/noise/check")
    arguments = parser.parse_args()
    settings = spice.environment()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    ring = phase_noise.Ring(settings["netlist"])
    vdd = settings["vdd"]

    # Inject seeded white current noise on every stage node
    extra = [f"Inoise{index} 0 {node} dc 0 trrandom(2 {STEP:.3g} 0 {arguments.sigma:.4g} 0)"
             for index, node in enumerate(ring.stage_nodes)]
    stop = SETTLE + arguments.cycles / 4.8e9
    deck = phase_noise.ring_deck(settings, ring, arguments.band, arguments.vctrl, stop, {}, ring.stage_nodes, "check", extra=extra)
    print(f"[noise] {len(extra)} sources of {arguments.sigma * 1e6:.1f} uA rms every {STEP * 1e12:.0f} ps, {stop * 1e9:.1f} ns", flush=True)
    spice.run(deck, folder, "check")
    wave = spice.read_columns(folder / "check_wave.txt", ring.stage_nodes + ["supply"], stop)

    # Period variance of every node, trend removed
    variances = []
    for node in ring.stage_nodes:
        edges = measure.window(measure.edge_times(wave["time"], wave[node], vdd / 2), SETTLE, stop)

        # Drop the second crossing of an edge that the noise crosses twice
        kept = [edges[0]]
        for edge in edges[1:]:
            if edge - kept[-1] > 0.25 / 4.8e9:
                kept.append(edge)
        periods = np.diff(kept)
        index = np.arange(periods.size)
        residual = periods - np.polyval(np.polyfit(index, periods, 1), index)
        variances.append(np.var(residual, ddof=2))
        frequency = 1 / np.mean(periods)
    measured = float(np.mean(variances))

    # One-sided density 2 sigma^2 step, and sigma_T^2 = white / (2 f^3)
    density = 2 * arguments.sigma ** 2 * STEP
    white = len(ring.stage_nodes) * arguments.isf_rms ** 2 * density / (2 * np.pi) ** 2
    predicted = white / (2 * frequency ** 3)
    print(f"frequency_hz = {frequency:.6g}")
    print(f"period_jitter_measured_s = {np.sqrt(measured):.4g}")
    print(f"period_jitter_predicted_s = {np.sqrt(predicted):.4g}")
    print(f"variance_ratio = {measured / predicted:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

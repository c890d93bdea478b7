"""Lock transient plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(run_folder, output):
    run_folder = Path(run_folder)
    data = np.loadtxt(run_folder / "sampled_error.txt", ndmin=2)
    if data.shape[0] < 10:
        raise SystemExit(f"{run_folder}: too few sampled errors to plot")
    time_ns = data[:, 0] * 1e9
    error_ps = data[:, 1] * 1e12
    wave = np.loadtxt(run_folder / "lock_vctrl.txt", ndmin=2)

    # Plot sampled error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(time_ns, error_ps, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("sampled error (ps)")
    top.set_title(f"Lock transient, {run_folder.name} (schematic)")
    bottom.plot(wave[:, 0] * 1e9, wave[:, 1] * 1e3)
    bottom.set_ylabel("Vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_lock: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])

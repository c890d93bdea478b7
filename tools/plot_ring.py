"""Ring tuning plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(output, folders):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)

    # Plot each run's band table
    for folder in map(Path, folders):
        table = np.loadtxt(folder / "ring_bands.txt", ndmin=2)
        if table.shape != (64, 4):
            raise SystemExit(f"{folder}: expected 64 bands of 4 columns, found {table.shape}")
        band, low, high = table[:, 0], table[:, 1], table[:, 2]
        line, = axis.plot(band, low, linewidth=1, label=f"{folder.name}, vctrl 0.2 V")
        axis.plot(band, high, linewidth=1, linestyle="--", color=line.get_color(), label=f"{folder.name}, vctrl vdd - 0.2 V")

    axis.axhspan(2.5, 5.0, color="grey", alpha=0.15)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Ring tuning at both ends of the vctrl window (schematic)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_ring: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_ring.py OUTPUT_PNG RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])

"""Phase noise plot by source"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(table, output):
    table = Path(table)
    lines = table.read_text().splitlines()
    header = [line for line in lines if line.startswith("# offset_hz")]
    if not header:
        raise SystemExit(f"{table}: no column header")
    names = header[0][2:].split()[1:]
    data = np.loadtxt(table, comments="#", ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise SystemExit(f"{table}: expected {len(names) + 1} columns of data, found {data.shape}")

    # Plot each source as single-sideband noise
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for index, name in enumerate(names):
        values = data[:, index + 1] - 10 * np.log10(2)
        shown = values > -280
        axis.semilogx(data[shown, 0], values[shown], linewidth=1, marker="." if name == "fractional_pattern" else None,
                      linestyle="none" if name == "fractional_pattern" else "-", label=name.replace("_", " "))
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title("Phase noise by source at tt, N = 19.1875 + 2^-12 (model, estimate)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_phase_noise: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py TABLE OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])

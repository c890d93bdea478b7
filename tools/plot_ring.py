"""Ring tuning plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_table(folder):
    """Band table of one run: vctrl points, frequencies (GHz) and K' ratios."""
    path = folder / "ring_bands.txt"
    with open(path) as table:
        header = table.readline().split()
    names = [name for name in header[2:] if name.startswith("f_")]
    if not names or header[-1] != "kprime_ratio":
        raise SystemExit(f"{path}: unexpected header {' '.join(header)}")
    vctrl = np.array([float(name.split("_")[1]) for name in names])
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (64, len(names) + 2):
        raise SystemExit(f"{path}: expected 64 bands of {len(names) + 2} columns, found {data.shape}")
    return vctrl, data[:, 1:-1], data[:, -1]


def main(output, folders):
    figure, (tuning_axis, ratio_axis) = plt.subplots(1, 2, figsize=(10.0, 4.0), dpi=90)

    # Plot each run's band table
    for folder in map(Path, folders):
        vctrl, frequency, ratio = read_table(folder)
        band = np.arange(64)
        line, = tuning_axis.plot(band, frequency[:, 0], linewidth=1, label=f"{folder.name}, vctrl {vctrl[0]:.2f} V")
        tuning_axis.plot(band, frequency[:, -1], linewidth=1, linestyle="--", color=line.get_color(),
                         label=f"{folder.name}, vctrl {vctrl[-1]:.3f} V")
        ratio_axis.plot(band, ratio, marker=".", linewidth=1, color=line.get_color(), label=folder.name)

    tuning_axis.axhspan(2.5, 5.0, color="grey", alpha=0.15)
    tuning_axis.set_xlabel("band code")
    tuning_axis.set_ylabel("frequency (GHz)")
    tuning_axis.set_title("Tuning at both ends of the vctrl window")
    tuning_axis.legend(fontsize=7)
    ratio_axis.axhline(2.0, color="grey", linestyle=":")
    ratio_axis.set_xlabel("band code")
    ratio_axis.set_ylabel("largest K' / smallest K'")
    ratio_axis.set_title("K' ratio of the bands serving 2.5 to 5.0 GHz")
    ratio_axis.legend(fontsize=7)
    figure.suptitle("Ring oscillator, schematic", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_ring: wrote {output}")


def corner_of(folder):
    """Corner of a run folder named CORNER_temp_T."""
    name = folder.name
    if "_temp_" not in name:
        raise SystemExit(f"{folder}: run folder not named CORNER_temp_T")
    return name.split("_temp_")[0], name.split("_temp_")[1]


def main_by_corner(output, folders):
    runs = {}
    for folder in map(Path, folders):
        corner, temperature = corner_of(folder)
        runs.setdefault(corner, []).append((temperature, folder))
    columns = 2
    rows = (len(runs) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(9.0, 3.2 * rows), dpi=80, sharex=True, sharey=True, squeeze=False)

    # Plot both window ends of each temperature, one panel a corner
    for axis, (corner, temperatures) in zip(axes.flat, runs.items()):
        for temperature, folder in temperatures:
            vctrl, frequency, _ = read_table(folder)
            band = np.arange(64)
            line, = axis.plot(band, frequency[:, 0], linewidth=1, label=f"{temperature} °C, vctrl {vctrl[0]:.2f} V")
            axis.plot(band, frequency[:, -1], linewidth=1, linestyle="--", color=line.get_color(),
                      label=f"{temperature} °C, vctrl {vctrl[-1]:.3f} V")
        axis.axhspan(2.5, 5.0, color="grey", alpha=0.15)
        axis.set_title(corner, fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    for axis in axes.flat[len(runs):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("band code")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (GHz)")
    figure.suptitle("Ring tuning at both ends of the vctrl window by corner, schematic", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_ring: wrote {output} with {len(runs)} corners")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    by_corner = arguments[:1] == ["--by-corner"]
    if by_corner:
        arguments = arguments[1:]
    if len(arguments) < 2:
        raise SystemExit("usage: plot_ring.py [--by-corner] OUTPUT_PNG RUN_FOLDER...")
    (main_by_corner if by_corner else main)(arguments[0], arguments[1:])

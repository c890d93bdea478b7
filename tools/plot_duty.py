"""Duty correction plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.duty import SAVED  # noqa: E402
from wachi import measure, spice  # noqa: E402

AVERAGED = 20


def run_trace(run_folder):
    """(time of each output cycle, its duty in %, time of each sample, applied code) of one duty run."""
    wave = spice.read_columns(Path(run_folder) / "duty_wave.txt", SAVED, 0)
    level = wave["clk_out"].max() / 2
    rising = measure.edge_times(wave["time"], wave["clk_out"], level)
    falling = measure.edge_times(wave["time"], wave["clk_out"], level, rising=False)
    if rising.size < AVERAGED + 2:
        raise SystemExit(f"{run_folder}: too few output edges to plot")
    cycles, duties = [], []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size == 1:
            cycles.append(start)
            duties.append(100 * (fall[0] - start) / (stop - start))
    kernel = np.ones(AVERAGED) / AVERAGED
    smooth = np.convolve(duties, kernel, mode="valid")
    # Read the code at each output edge, the median of five to skip its bits' skew
    bits = [np.interp(rising, wave["time"], wave[f"dcc{bit}"]) > level for bit in range(7)]
    code = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    code = np.array([np.median(code[max(0, index - 2):index + 3]) for index in range(code.size)])
    return np.array(cycles[AVERAGED - 1:]), smooth, rising, code


def main(output, runs):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)

    # Plot each run's code and duty
    for run_folder in runs:
        label = Path(run_folder).name
        cycles, duty, time, code = run_trace(run_folder)
        top.step(time * 1e9, code, where="post", label=label)
        bottom.plot(cycles * 1e9, duty, label=label)
        print(f"plot_duty: {label} ends at code {int(code[-1])}, {duty[-1]:.2f} %")
    top.set_ylabel("duty code")
    top.set_title("Duty correction at 5.0 GHz (schematic)")
    top.legend(fontsize=7)
    bottom.axhspan(48.5, 51.5, color="grey", alpha=0.2)
    bottom.set_ylabel(f"duty, {AVERAGED}-cycle mean (%)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_duty: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_duty.py OUTPUT_PNG RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])

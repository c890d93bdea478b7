# Down-spread spread-spectrum mode

## Design

The spread mode lowers the channel word by a triangle in its own unit, `rtl/spread.sv`, placed between the registers and frac_acc. The triangle starts at the channel, falls to its depth and returns, so the output frequency peaks at the channel and its mean sits half the depth below it. The word is never taken below N = 10, and the FCW range check in the registers is untouched. You set the spread with three registers, and the spread is off at reset.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0xC | SPREAD_CTRL | rw bit 0, ro bit 1 | [0] enable, [1] active | 0 | the triangle runs while active is set; a cleared enable stops it at the end of its period |
| 0xD | SPREAD_DEPTH | rw | [7:0] | 82 | depth in units of 2^-14 of the channel (0.50% at reset), taken at the start of each period |
| 0xE | SPREAD_RATE | rw | [9:0] | 132 | modulation frequency in units of 250 MHz/2^20 (31.47 kHz at reset), 0 counting as 1 |

The rules of the peak offset, the fold and the limit at N = 10 are in the logic guide under Spread spectrum. The band search and the sequencer still see the channel, and dtc_lms sees the lowered word, so its copy of the accumulator stays in step with frac_acc.

A cleared enable does not stop the triangle at once. A step of the whole 0.5% depth in one cycle is about 24 MHz at 4.8 GHz, which the sampling loop cannot follow without an escape, so the unit finishes the period and stops where its offset is at most SPREAD_RATE/2^19 of the depth (0.03% at reset).

## Run around the model

The case `spread_19_1875` in `benches/logic/test_spread.py` locks from cold on N = 19.1875 around the model's typical fit, reads the spread registers at reset and sets SPREAD_CTRL.enable. It then runs 24,000 reference cycles, three modulation periods, and measures the spread from the ring's phase at every reference edge. It next writes two channel words outside N = 10 to 20 and clears the enable. The expected results follow from the register rules, not from the RTL: a depth of 82·2^-14 = 0.5005% of the channel, a modulation frequency of 132·250 MHz/2^20 = 31.471 kHz, the peak at the channel and the mean 0.2502% below it. Each must hold within 10% of its setting (the peak within 10% of the depth).

These figures come from `signoff sim CONFIG spread --corner tt`, with a development configuration that adds the bench `spread` (command `PYTHONPATH=. python3 benches/logic_bench.py --module spread`), on commit 0e7b238 (RTL in Icarus around the model, tt fit). The bench takes 37.4 CPU-seconds, almost all of it in Icarus and the model's cycles.

| Figure | Result | Expected |
|---|---|---|
| spread_depth_pct | 0.50265 | 0.5005 |
| spread_error_pct | +0.43 | within ±10 |
| spread_rate_khz | 31.465 | 31.471 |
| spread_peak_ppm | +10.1 | within ±500 |
| spread_mean_below_pct | 0.2501 | 0.2502 |
| spread_losses | 0 | 0 |

The bench prints `failures = 0` on its 21 checks. Lock held in every cycle of the spread with no escape, the ratio stayed at 19 or 20, both refused channel words set fcw_error and left N = 19.1875 in use, the triangle stopped 7764 cycles after the enable was cleared, and the ring then sat 3.0 ppm from the channel.

The sampled error follows the frequency ramp. In a trace of the same run it averaged -11.2 ps while the frequency fell and -6.1 ps while it rose, against -7.3 to -9.5 ps in lock without spread, because a type II loop tracks a frequency ramp with a constant phase offset.

## Measurement

`wachi/spread.py` averages the frequency over windows of 32 reference cycles, takes the period from the falls through the middle of the swing with a quarter swing of hysteresis, and takes the mean from the phase between the first and the last fall. It refuses a record with fewer than two whole periods between falls, which means that a record needs up to three periods, depending on where the triangle starts. The window of 32 cycles can lower the apparent depth by up to 0.8% of itself at the reset rate, 0.4% at each end of the swing. One measurement of 24,000 cycles takes about 0.4 ms of CPU. The tests in `tests/test_spread.py` hold it to a known triangle, a triangle of half the depth at twice the rate, an up-spread, four starting points, 1 ps of white phase noise, a record that is too short, a ring without spread and five garbled inputs.

## Regressions

| Command | Result |
|---|---|
| `PYTHONPATH=. python3 benches/logic_bench.py` | failures = 3, the same three checks as before (N = 10.0625 lock error, band one off lock time and lock error), 54.7 CPU-seconds |
| `PYTHONPATH=. python3 benches/logic_reset.py` | unknown_outputs = 0 |
| `make test-rtl` | every testbench passes, spread_tb with 32 cases and regs_tb with 61 |
| `python3 -m pytest -q tests` | 267 passed |
| `verilator --lint-only -Wall --top-module pll_logic rtl/*.sv` | no warning |

All ran on the code of commit 0e7b238. The registers case of the logic bench and regs_tb no longer write 0xC to 0xE as unlisted addresses and check the spread registers' reset values and fields.

## Problems met

- Icarus Verilog 13.0 stops on an internal assertion when a task passes a queue as an output argument. spread_tb keeps its recorded words in a queue of the module instead.
- SPREAD_CTRL.active rises on the rising edge after the enable is written, so a read in the same cycle shows only the enable. The case waits one cycle before it reads active.

## Limits

- `yosys -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic; stat"` maps the top to 4049 generic cells, against 2155 without the spread. Most of the 1824 cells of spread are its two multipliers (9 by 8 bits for the peak, 15 by 12 bits for the offset). A serial multiplier would save most of them, at the cost of a triangle that moves in steps every few cycles. The OpenROAD flow has not been run with the spread.
- The band search aims at the channel, the peak of the spread. A band whose reach ends less than the depth below the channel lets Vctrl leave its window at the bottom of each period, and no band step is taken in RUN.
- Relock while the spread runs, calibration under spread, other channels and other settings have been run only in spread_tb, not around the model.

# Down-spread spread-spectrum mode

## Design

The spread mode lowers the channel word by a triangle in its own unit, `rtl/spread.sv`, placed between the registers and frac_acc. The triangle starts at the channel, falls to its depth and returns, so the output frequency peaks at the channel and its mean sits half the depth below it. The word is never taken below N = 10, and the FCW range check in the registers is untouched. You set the spread with three registers, and the spread is off at reset.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0xC | SPREAD_CTRL | rw bit 0, ro bit 1 | [0] enable, [1] active | 0 | the triangle runs while active is set; a cleared enable stops it at the end of its period |
| 0xD | SPREAD_DEPTH | rw | [7:0] | 82 | depth in units of 2^-14 of the channel (0.50% at reset), taken at the start of each period |
| 0xE | SPREAD_RATE | rw | [9:0] | 132 | modulation frequency in units of 250 MHz/2^20 (31.47 kHz at reset), 0 counting as 1, taken at the start of each period |

The unit holds no multiplier. At the enable and at the start of every period a setup of 32 cycles forms the peak offset and the slope by shift and add, and the triangle is then built by an adder that adds the slope to a ramp each cycle. The first period starts when its setup ends, 32 cycles after the enable, and every later period switches to its own slope in its cycle 32. The rules of the peak offset, the fold, the setup and the limit at N = 10 are in the logic guide under Spread spectrum. The band search and the sequencer still see the channel, and dtc_lms sees the lowered word, so its copy of the accumulator stays in step with frac_acc.

A cleared enable does not stop the triangle at once. A step of the whole 0.5% depth in one cycle is about 24 MHz at 4.8 GHz, which the sampling loop cannot follow without an escape, so the unit finishes the period and stops where its offset is at most SPREAD_RATE/2^19 of the depth (0.03% at reset).

## Run around the model

The case `spread_19_1875` in `benches/logic/test_spread.py` locks from cold on N = 19.1875 around the model's typical fit, reads the spread registers at reset and sets SPREAD_CTRL.enable. It then runs 24,000 reference cycles, three modulation periods, and measures the spread from the ring's phase at every reference edge. It next writes two channel words outside N = 10 to 20 and clears the enable. The expected results follow from the register rules, not from the RTL: a depth of 82·2^-14 = 0.5005% of the channel, a modulation frequency of 132·250 MHz/2^20 = 31.471 kHz, the peak at the channel and the mean 0.2502% below it. Each must hold within 10% of its setting (the peak within 10% of the depth).

The first figures come from `signoff sim CONFIG spread --corner tt`, with a development configuration that adds the bench `spread` (command `PYTHONPATH=. python3 benches/logic_bench.py --module spread`), on commit 0e7b238, where the unit held two multipliers. The second come from `signoff sim signoff/pll.toml spread` on commit 2798b7a, with the setup and the ramp. Both are RTL in Icarus around the model's typical fit. The bench takes 37.4 and 43.6 CPU-seconds, almost all of it in Icarus and the model's cycles.

| Figure | 0e7b238 | 2798b7a | Expected |
|---|---|---|---|
| spread_depth_pct | 0.50265 | 0.50268 | 0.5005 |
| spread_error_pct | +0.43 | +0.44 | within ±10 |
| spread_rate_khz | 31.465 | 31.470 | 31.471 |
| spread_peak_ppm | +10.1 | +18.3 | within ±500 |
| spread_mean_below_pct | 0.2501 | 0.2502 | 0.2502 |
| spread_losses | 0 | 0 | 0 |

The bench prints `failures = 0` on its 21 checks in both runs. Lock held in every cycle of the spread with no escape, the ratio stayed at 19 or 20, and both refused channel words set fcw_error and left N = 19.1875 in use. On commit 2798b7a the triangle stopped 7796 cycles after the enable was cleared (7764 on 0e7b238), and the ring then sat 2.2 ppm from the channel (3.0 ppm).

The sampled error follows the frequency ramp. In a trace of the run on commit 0e7b238 it averaged -11.2 ps while the frequency fell and -6.1 ps while it rose, against -7.3 to -9.5 ps in lock without spread, because a type II loop tracks a frequency ramp with a constant phase offset. On commit 2798b7a it averaged -8.66 ps over the spread (-15.34 to -2.51 ps), against -7.29 ps before it.

## Flow

`signoff sim signoff/pll.toml flow` runs `benches/flow.py`, which routes `pll_logic` with the stock OpenROAD flow on two threads and times the result at the slow and fast corners. Area and power are read at the typical corner, the power at 250 MHz with the flow's vectorless input activity of 0.1. Commit b065896 is the logic before the spread unit, commit bb679cd holds the unit with its two multipliers (a 9 by 8 bit peak product and a 15 by 12 bit offset product, both evaluated every cycle), and commit 2798b7a holds the setup and the ramp. The runs on bb679cd and 2798b7a are `signoff sim signoff/pll.toml flow`. The run on b065896 is the bench's own command, `PYTHONPATH=. python3 benches/flow.py`, in an export of that commit.

| Figure | b065896 | bb679cd | 2798b7a |
|---|---|---|---|
| violations | 0 | 0 | 0 |
| setup slack (ns) | 0.521 | 0.522 | 0.513 |
| hold slack (ns) | 0.018 | 0.020 | 0.020 |
| die area (um2) | 883.9 | 1347.5 | 1448.8 |
| cell area (um2) | 348.8 | 526.2 | 573.5 |
| power (mW) | 1.30 | 14.4 | 1.52 |
| combinational | 1.05 | 13.9 | 1.10 |
| sequential | 0.15 | 0.33 | 0.27 |
| clock | 0.10 | 0.12 | 0.15 |
| flip-flops | 311 | not counted | 500 |
| wall time (minutes) | 6.5 | 10.1 | 11.1 |

The power falls by a factor of 9.5 and lies 0.22 mW above that of the logic before the spread unit. It is still above the logic's budget of 1 mW, which the logic exceeded before the spread was added. The cell area grows by 47 um2 over the unit with multipliers, and 45 um2 of it is the 119 registers that the setup, the held slope and step and the 35-bit ramp add, at 0.379 um2 for each asynchronously reset flip-flop. The die follows the cell area at the flow's fixed utilization of 40%.

## Measurement

`wachi/spread.py` averages the frequency over windows of 32 reference cycles, takes the period from the falls through the middle of the swing with a quarter swing of hysteresis, and takes the mean from the phase between the first and the last fall. It refuses a record with fewer than two whole periods between falls, which means that a record needs up to three periods, depending on where the triangle starts. The window of 32 cycles can lower the apparent depth by up to 0.8% of itself at the reset rate, 0.4% at each end of the swing. One measurement of 24,000 cycles takes about 0.4 ms of CPU. The tests in `tests/test_spread.py` hold it to a known triangle, a triangle of half the depth at twice the rate, an up-spread, four starting points, 1 ps of white phase noise, a record that is too short, a ring without spread and five garbled inputs.

## Regressions

| Command | Result |
|---|---|
| `PYTHONPATH=. python3 benches/logic_bench.py` | failures = 3, the same three checks as before (N = 10.0625 lock error, band one off lock time and lock error), 58.9 CPU-seconds |
| `PYTHONPATH=. python3 benches/logic_reset.py` | unknown_outputs = 0 |
| `bash tests/rtl/run.sh` | every testbench passes, spread_tb with 33 cases and regs_tb with 61 |
| `python3 -m pytest -q tests` | 267 passed |
| `verilator --lint-only -Wall --top-module pll_logic rtl/*.sv` | no warning |

All ran on the code of commit 2798b7a, and `bash tests/rtl/run.sh` again on commit 443da95, which adds to spread_tb a stop during the first setup and changes no RTL. spread_tb skips the 32 cycles of the first setup before it checks a period, checks that the word holds the channel through the setup, and takes the period as 2^20/SPREAD_RATE rounded up. The registers case of the logic bench and regs_tb check the spread registers' reset values and fields.

## Problems met

- Icarus Verilog 13.0 stops on an internal assertion when a task passes a queue as an output argument. spread_tb keeps its recorded words in a queue of the module instead.
- SPREAD_CTRL.active rises on the rising edge after the enable is written, so a read in the same cycle shows only the enable. The case waits one cycle before it reads active.
- The first unit formed the peak offset and the offset itself with two combinational multipliers evaluated every cycle. The flow's vectorless analysis put 13.9 mW into them and the rest of the combinational logic, against a logic budget of 1 mW. The multipliers were replaced by the 32-cycle shift-and-add setup at the start of each period and the ramp, and the phase now restarts at zero every period, so the ramp is exactly the peak times the phase.

## Limits

- `yosys -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic; stat"` maps the top to 3519 generic cells on commit 2798b7a, against 4049 with the multipliers and 2155 without the spread.
- A new depth, rate or channel changes the slope in cycle 32 of a period, a step of at most 32 cycles of the change in slope (0.8% of the change in depth at the reset rate). A cleared enable during the first setup stops the unit at the end of the setup without a period.
- The band search aims at the channel, the peak of the spread. A band whose reach ends less than the depth below the channel lets Vctrl leave its window at the bottom of each period, and no band step is taken in RUN.
- Relock while the spread runs, calibration under spread, other channels and other settings have been run only in spread_tb, not around the model.

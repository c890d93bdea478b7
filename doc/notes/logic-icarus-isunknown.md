# Unknown-output check in the RTL testbench

## What was seen

The first run of `tests/rtl/frac_acc_tb.sv` reported every check as an unknown output, although the printed values of `ratio`, `quad`, `pi_code` and `dtc_code` had no X or Z bits.

## Cause

In Icarus Verilog 13, `$isunknown` applied to a concatenation returns 1 inside an `if` condition even when no bit is unknown. The same call prints 0 through `$display`.

## Fix

The testbench tests for unknown bits with a reduction XOR instead, `^{ratio, quad, pi_code, dtc_code} === 1'bx`, which is true when any bit is X or Z. Use the same form in other testbenches that run in Icarus.

## Run that showed it

`bash tests/rtl/run.sh` went from 2 passed, 2405 failed to 2406 passed, 1 failed with the change. The one failure left was a real unknown `ratio` at power-up, because the testbench started with `rst_n` already low and gave the asynchronous reset no edge. The testbench now asserts `rst_n` 0.1 ns after time zero, and the run gives 2407 passed, 0 failed. It still fails when the tap rounding is removed from `rtl/frac_acc.sv` (158 passed, 2249 failed).

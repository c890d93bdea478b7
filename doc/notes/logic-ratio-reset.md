# Reset of the ratio register in frac_acc

## What was seen

The first version of `rtl/frac_acc.sv` loaded `n_int` into `ratio` under a synchronous reset, while the accumulator and the phase codes had an asynchronous reset. `verilator --lint-only -Wall` stopped with SYNCASYNCNET on `rst_n`, because the same net was flopped both ways.

## Cause

The reset value of `ratio` is the `n_int` input, not a constant. An asynchronous reset cannot load it without an asynchronous-load flop, which the standard cells do not have, so the reset had been made synchronous for this register alone.

## Fix

`ratio` has no reset term at all. It loads `n_int + carry` at every falling edge, and the carry is zero while reset is held because the accumulator is held at zero. Every falling edge in reset therefore loads `n_int`. Note that `ratio` is unknown (zero in Verilator) until the first falling edge after power-up, while `div_rst` holds the divider.

## Run that showed it

`verilator --lint-only -Wall --top-module pll_logic_cosim rtl/frac_acc.sv rtl/pll_logic_cosim.sv` is clean, and `bash tests/rtl/run.sh` checks `ratio = n_int` in reset and after an asynchronous reset between edges (2407 passed, 0 failed).

# Bias and band search over their share of the cold start

## What was seen

The logic top's testbench measured 218 reference cycles in the SEARCH state, not the 216 of six steps. With a 9-cycle preset the bias, preset and search took 252 cycles, 8 ns over the 1.0 µs that the cold-start budget gives to the bias and the band search.

## Cause

The sequencer registers its start pulse, so the search begins one cycle after SEARCH is entered, and the sequencer sees the search's done flag one cycle after it is set.

## Fix

The preset before the search is 7 cycles. Vctrl follows the preset within a few ns through its 2-fin switch, and the zero node finishes settling while the search holds the preset, so BIAS, PRESET and SEARCH now take exactly 250 cycles.

## Run that showed it

`pll_logic_tb` compiled with `iverilog -g2012` and run with `vvp` on the working tree before commit 0f70f8f, which carries the fix ("search done in 218 cycles", Icarus Verilog 13.0, RTL simulation).

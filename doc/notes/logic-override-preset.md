# Band override taking the long preset

## What was seen

With CTRL.band_override set, the sequencer testbench found the sequencer in FLL 51 cycles after enable instead of 33 (1 + 25 of bias + 7 of preset).

## Cause

The sequencer marked the band as settled as soon as it entered PRESET under the override, and a settled band selects the 25-cycle preset that follows a band step.

## Fix

The band is marked settled when the sequencer enters FLL, whether from the search or from the preset under the override.

## Run that showed it

`sequencer_tb` compiled with `iverilog -g2012` and run with `vvp` on the working tree before commit d175416, which carries the fix (31 passed, 1 failed, then 32 passed, 0 failed, Icarus Verilog 13.0, RTL simulation).

# Calibration never reported done

## What was seen

In the DTC gain calibration testbench G converged to within one code of the model's gain on N = 19.1875 + 2^-12, but cal_done stayed clear after 4000 cycles.

## Cause

cal_done was set only after the G code had turned back twice. The testbench's comparator has no noise, so once G reached the balance every pair agreed and G never moved again, and it never turned back.

## Fix

cal_done is also set after 16 pairs in a row have left G in balance. Note that a comparator offset larger than the gain's signature gives the same balance with G still at its start, as the offset cases of the testbench show.

## Run that showed it

`dtc_lms_tb` compiled with `iverilog -g2012` and run with `vvp` on the working tree before commit d175416, which carries the fix (15 passed, 2 failed, then 17 passed, 0 failed, Icarus Verilog 13.0, RTL simulation).

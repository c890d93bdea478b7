# Band search counting the previous search's edges

## What was seen

The band search testbench ran two searches back to back. The second one, on a ring model whose divider stops above band 36 at N = 19.9375, ended in band 32 where the rule gives 25. Its first step read a count of 57 at band 32, where the model gives 72, and a ring too slow in every band ended in band 31, not 63.

## Cause

The Gray counter was cleared only while no search ran, and the first step took its starting total as zero. A start that arrived in the cycle after the previous search finished found the clear never asserted, so the first count was the difference between the new total and a stale zero.

## Fix

Every step, the first included, now reads its starting total from the synchroniser as its count window opens. The divider is held in reset for the cycles before, so the total is still. The counter is never cleared between steps.

## Run that showed it

`band_search_tb` compiled with `iverilog -g2012` and run with `vvp` on the working tree before commit f0bc250, which carries the fix, gave 22 passed, 7 failed, and 29 passed, 0 failed with the fix (Icarus Verilog 13.0, RTL simulation).

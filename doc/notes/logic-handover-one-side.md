# Hand-over rule passing a drifting divider

## What was seen

The first hand-over rule compared only the late counts of two 16-cycle windows and handed over when they differed by at most 2. Worked by hand for a drift of 0.5% on N = 19.1875 (about 0.1 VCO period a cycle), the edge leaves the reference within 10 cycles. Every edge of both windows is then late, the counts are 16 and 16, and the rule hands over while the edge is still inside the escape window, which is R10's failing case. This was found while the 0.5% case of the sequencer testbench was written, before it was run.

## Cause

A late count only measures the edge's movement while the edge straddles the reference edge. Once every edge lies on one side, the count saturates and shows no movement.

## Fix

Both windows must hold late and early edges. The sequencer testbench refuses the hand-over for 480 cycles at 0.5% and at 0.1% drift, and takes it after 32 cycles with no drift and at 0.01% (`bash tests/rtl/run.sh` on commit 8f409aa, Icarus Verilog 13.0, RTL simulation). On an integer channel the edge does not wander, so the rule needs the sign to be moved by the loop's noise (limit in the logic's guide).

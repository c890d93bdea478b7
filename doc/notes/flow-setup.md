# Logic flow: first runs of the stock flow

## What was seen

Three faults stopped or spoiled the first runs of the stock flow on the accumulator (top frac_acc), made by hand with the configuration in `flow/` as it stood before commit 7261d84:

| Run | What was seen |
|---|---|
| make -j2 | The flow stopped at once with "No rule to make target .../2_1_floorplan.sdc". |
| SDC period | The flow wrote the literal text `$ref_period` as the ABC clock period. |
| Input budget | After routing, the flow's own report gave a setup slack of -0.47 ns and the flow logged RSZ-0062 (unable to repair all setup violations) at every repair step. |

## Cause

The flow's Makefile is not written for parallel jobs at its top level, and the stages run one after another anyway. The cause of the missing rule was not looked into further.

The flow takes the ABC period from the first `set clk_period` or `-period` in the SDC with sed, so a period given through a Tcl variable is read as text.

The constraints first gave every input 1500 ps after the rising edge. The accumulator captures on the falling edge, and its path from frac through the adder and the gain product is longer than the 500 ps left.

## Fix

The script runs make with one job, and OpenROAD with two threads (NUM_CORES = 2). The configuration sets ABC_CLOCK_PERIOD_IN_PS to 4000.

In the full logic, n_int, frac and the DTC gain come from rising-edge registers, so when the accumulator is run alone its inputs get 200 ps, a register's clock-to-output time with some wire. The full logic keeps 1500 ps on its ports, which it samples on the falling edge only where they are analog flags.

## Run

`make flow FLOW_TOP=frac_acc` from the repository root runs the accumulator alone, and `make flow` the full logic.

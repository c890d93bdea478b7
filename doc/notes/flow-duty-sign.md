# Duty sign on the falling edge's half-cycle budget

## What was seen

With the duty loop and the spread unit merged into the logic, the flow bench of the `.ci/run` on commit a75bd53 routed the logic with one setup violation of -2.4 ps at the slow Liberty corner, so flow_violations (1) and flow_setup (-0.0024 ns) were missed. The path ran from the input duty_sign through the XOR with chop, an eight-bit ripple adder of full-adder cells and the next-state logic into the falling-edge register of the duty code, 583 ps against the 500 ps that the constraints leave an input between its settling, 1500 ps after the rising edge, and the falling edge.

## Cause

The loop forms the applied code as the mean of the two flipping codes, and the second flipping code depends on the last decision, which entered the sum as its carry-in. Synthesis kept the sign at the head of the adder chain.

## Fix

`rtl/dcc_loop.sv` now forms the sum and mean for both outcomes of the last decision from registered values, and the sign only selects one of them. The function is unchanged, which a comparison of the old and new expressions over every pair of flipping codes and both signs confirmed, and `tests/rtl/dcc_loop_tb.sv` passes as before.

## Result

`signoff sim signoff/pll.toml flow` on commit 64144a1 gave no violations, a setup slack of 0.192 ns and a hold slack of 0.019 ns, with 1552.4 um2 of die, 617.7 um2 of cells and 1.93 mW at typical. The duty sign's path to the code register is still the worst setup path of the logic, at 0.192 ns.

The duty bench at tt with seed 1 on commit c1d0e20 (`signoff sim signoff/pll.toml duty --corner tt --at mc_seed=1`, schematic, the loop co-simulated from the changed RTL) gave 50.112 and 50.175 % at duty_in 40 and 60, the same figures as the `.ci/run` on commit a75bd53.

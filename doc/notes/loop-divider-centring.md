# Divider edge off the reference in the lock run

## What was seen

In the `.ci/run` on commit 36540f7 the loop bench at tt counted an escape in every cycle of its lock window (escapes = 20), and none at ss and ss_wire2x. The second alignment run of each corner was run again by hand with the divider, the PFD inputs and the escape flag saved (schematic, 16 ns). The divider's edges led the reference at the PFD by 0.88 ns at tt and 0.69 ns at ss. The escape window at tt opens at 0.85 ns (model fit in the same run), so tt flagged every cycle and ss just stayed inside.

## Cause

Two faults added up.

- The logic released the divider on the first rising reference edge after reset. The bench leaves reset at 0.5 ns, before the reference's first edge, so no falling edge had yet loaded a ratio. The divider ran its first two counts on a ratio of zero (eight VCO periods each) before the ratio of 19 arrived.
- With a valid ratio, the divider's first count after its release is still short. Its first edge came 15.7 VCO periods after the release instead of about 19 at tt, so the edges still led the reference by 0.71 ns.

A divider that leads by more than the escape window after the hand-over is R11's failing case. Centring the divider by whole VCO periods belongs to the sequencer, which is not built yet.

## Fix

- The co-simulated logic releases the divider on the first rising edge that follows a falling edge out of reset. An Icarus test (`tests/rtl/pll_logic_cosim_tb.sv`) leaves reset at three points of the reference cycle and checks that the divider is never released on an unloaded ratio.
- The logic gained a 4-bit skew input. It adds one VCO period to each of the skew counts that follow the divider's first, so no ratio moves by more than one. A single count moved by four periods went wrong (a ratio of 23 counted 15 periods), and ratio 23 lies outside the divider's rows.
- The loop bench measures the divider's offset from the reference in its first alignment run, sets the skew to the nearest whole number of VCO periods, and applies it in the later runs and the lock run. It prints the largest offset in the lock window as divider_offset_ns.

The start-up count is not the same at every corner. In the `.ci/run` on commit 842d3f5 the first alignment runs found the divider 0.88 ns ahead at tt and 0.60 ns at ss_wire2x, but 1.69 ns (about 8 VCO periods) at ss, beyond the 3-bit skew of that commit, and the bench stopped there. The skew is now 4 bits wide. The same run also showed that a divider edge after the last reference edge of a run has nothing to be measured against; such an edge is now left out.

## Result

The loop bench at tt (run by hand on the netlist of the `.ci/run` on commit 36540f7 with the quadrant interpolator, schematic) measured the divider's edges 0.880 ns ahead of the reference at the PFD in its first alignment run and set a skew of 4. In the lock window the largest offset was 0.139 ns, and no escape was counted (20 before). The same run settled for 24 cycles and gave a lock error of 1.73 ps (6.19 ps in the `.ci/run`), a reference spur of -72.9 dBc and 1.54 mW. The figures of the octant interpolator are in the README's table.

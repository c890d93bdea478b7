# Whole loop stopping on its time step at tt

## What was seen

With the octant interpolator in the top level, the loop bench's deck at tt stopped at 0.233 ns with "Timestep too small", after a singular-matrix warning on an internal node of the PFD's divider-side kit flip-flop (the deck run by hand for 2 ns on the netlist that `signoff sim` built for commit 842d3f5's tree, schematic). The flip-flop's nodes were at their rails and held no transition at that time.

## Cause

Not found in the circuit. The stop moved with the integration and not with the start levels: the same deck ran at a largest step of 3 ps and with a relative tolerance of 1e-4, and stopped at the same instant with a 100 or 1000 GOhm shunt on every node, with gmin at 1e-11 and with vmid started 13 mV lower. With gear it stopped at 0.65 ns instead. It is the same kind of stop as the one of the note on the whole loop at ff.

## Fix

A loop bench run that stops on its time step is run again at a largest step of 3 ps with a shunt of 1 TOhm on every node. A run that stops for any other reason, or stops again, fails the bench. The shunt passes at most 0.7 pA from a node, which moves the lock point by about 0.1 ps at tt (1 ps takes about 9 pA on vctrl).

## Result

Open. The `.ci/run` on commit 842d3f5 retried at 3 ps without the shunt and then at 2 ps. Its lock run at tt stopped at 3 ps after 41.9 ns (singular matrix on an internal node of a mux device), and the 2 ps run could not finish inside the bench's time-out of 75 minutes, which also took that `.ci/run` to 122 minutes. The same lock deck stopped at 4 ps with a relative tolerance of 1e-4 after 15.2 ns, and at 3 ps with the shunt after 83.8 ns. The runs at ss and ss_wire2x went through at 4 ps. Every one of these stops follows singular-matrix warnings on internal nodes of devices whose nodes can be coupled beyond a rail while they float (the clocked inverters of the octant mux, the kit flip-flops of the PFD), as in the note on the whole loop at ff, so the remedy lies in those cells rather than in the integration. The retry is kept at 3 ps with the shunt so that a stopped run fails within the bench's time-out.

## Later change

The retry is gone. With every stack node held (note on the loop's floating stack nodes) and the pipelined interpolator, the whole deck at tt ran its 16 ns alignment runs at a largest step of 3 ps without a shunt, and the lock run runs at 3 ps too. At 4 ps the same deck still stopped, at 5.1 ns with singular-matrix warnings on the ramp of a stage-2 end cell of the interpolator and at 12.3 ns (with the first nanosecond held to 2 ps steps) on the inner node of the y-side gate load of stage 2, a device whose drain and source both sit at a rail (hand runs of the alignment deck of `signoff sim signoff/pll.toml loop --corner tt` on commit ff468f9, schematic). The model's tap and DTC tables are integrated at the same 3 ps without a shunt, again with a 1 TOhm shunt where that stops, as the tap deck did at ff and -40 C on the ramp of a stage-2 end cell (model bench at ff on commit cbb160d), and with gear where that stops too, as it did on the ramp of the stage-3 mid cell (model bench at ff in the `.ci/run` on commit 5cf4ced).

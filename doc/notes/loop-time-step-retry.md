# Whole loop stopping on its time step at tt

## What was seen

With the octant interpolator in the top level, the loop bench's deck at tt stopped at 0.233 ns with "Timestep too small", after a singular-matrix warning on an internal node of the PFD's divider-side kit flip-flop (the deck run by hand for 2 ns on the netlist that `signoff sim` built for commit 842d3f5's tree, schematic). The flip-flop's nodes were at their rails and held no transition at that time.

## Cause

Not found in the circuit. The stop moved with the integration and not with the start levels: the same deck ran at a largest step of 3 ps and with a relative tolerance of 1e-4, and stopped at the same instant with a 100 or 1000 GOhm shunt on every node, with gmin at 1e-11 and with vmid started 13 mV lower. With gear it stopped at 0.65 ns instead. It is the same kind of stop as the one of the note on the whole loop at ff.

## Fix

A loop bench run that stops on its time step is run again at a largest step of 3 ps with a shunt of 1 TOhm on every node. A run that stops for any other reason, or stops again, fails the bench. The shunt passes at most 0.7 pA from a node, which moves the lock point by about 0.1 ps at tt (1 ps takes about 9 pA on vctrl).

## Result

Open. The `.ci/run` on commit 842d3f5 retried at 3 ps without the shunt and then at 2 ps. Its lock run at tt stopped at 3 ps after 41.9 ns (singular matrix on an internal node of a mux device), and the 2 ps run could not finish inside the bench's time-out of 75 minutes, which also took that `.ci/run` to 122 minutes. The same lock deck stopped at 4 ps with a relative tolerance of 1e-4 after 15.2 ns, and at 3 ps with the shunt after 83.8 ns. The runs at ss and ss_wire2x went through at 4 ps. Every one of these stops follows singular-matrix warnings on internal nodes of devices whose nodes can be coupled beyond a rail while they float (the clocked inverters of the octant mux, the kit flip-flops of the PFD), as in the note on the whole loop at ff, so the remedy lies in those cells rather than in the integration. The retry is kept at 3 ps with the shunt so that a stopped run fails within the bench's time-out.

# Whole loop stopping on its time step at tt

## What was seen

With the octant interpolator in the top level, the loop bench's deck at tt stopped at 0.233 ns with "Timestep too small", after a singular-matrix warning on an internal node of the PFD's divider-side kit flip-flop (the deck run by hand for 2 ns on the netlist that `signoff sim` built for commit 842d3f5's tree, schematic). The flip-flop's nodes were at their rails and held no transition at that time.

## Cause

Not found in the circuit. The stop moved with the integration and not with the start levels: the same deck ran at a largest step of 3 ps and with a relative tolerance of 1e-4, and stopped at the same instant with a 100 or 1000 GOhm shunt on every node, with gmin at 1e-11 and with vmid started 13 mV lower. With gear it stopped at 0.65 ns instead. It is the same kind of stop as the one of the note on the whole loop at ff.

## Fix

A loop bench run that stops on its time step is run again with a largest step of 3 ps, and then 2 ps. A run that stops for any other reason still fails the bench. The retry costs CPU time only where a run stops, about a third more time points for that run.

## Result

The deck above ran through 2 ns at 3 ps after its stop at 4 ps. The loop bench's runs in the README's table say which step each took.

# Tap sweep without an operating point

## What was seen

With the pipelined interpolator in place, the operating point of every tap sweep failed at tt (5.0 GHz, band 53, no mismatch, schematic). Gmin stepping stopped on singular matrices at the stage-1 cells' inner nodes and ramps, and source stepping and the transient operating point failed after it. The sweep then ran again from its initial conditions, so every sweep paid for the failed attempt.

## Cause

The stage-1 cells carry 64- and 84-fin devices on loads of 100 fF and more, and with the ring stopped several of their stack nodes sit between two off devices. These nodes are refreshed once a period while the ring runs, but at the operating point nothing sets them.

## Fix

Every tap sweep starts from the initial conditions of the ring (uic), as the fallback already did. The ring's stage nodes, its rail and the open band plates are set, and the rest of the circuit settles within the sweep's lead of 1.5 ns.

## Result

The sweeps at tt, ss_wire2x and ff run without a failed first attempt. Nine taps at tt and 5.0 GHz cost 98 to 109 CPU-seconds.

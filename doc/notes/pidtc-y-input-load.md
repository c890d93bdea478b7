# Lagging input of a stage running late

## What was seen

In the first build of the pipelined interpolator, the taps of quadrant 0 at tt and 5.0 GHz ran from 0.30 to 2.09 of T/32 (taps 0 to 8, no mismatch, schematic, loads at 0.5, 0.35 and 0.35 of the first sizing, tap sweep of 6 ns). The step from tap 3 to tap 4 was the shortest and the step from tap 7 to tap 8 the longest in every variant, and the same pattern came out at ss_wire2x (0.13 and 1.74). In one tap-0 window, y1 switched 11.9 ps after the cell that drove it and x1 only 9.7 ps after its own.

## Cause

Every path that ends on a stage's y input ran late against the same edge on x. Two causes added up. The 16- and 6-fin transmission gates between the stages put 4 to 6 ps of RC into each selected edge, so any difference between the loads of x and y showed up as a delay. And y carried more Miller charge than x: when y switches, the ramps of every cell it drives are already moving at full drive, while x switches into ramps that are only starting. Two cells with their inputs swapped, added to give y the gate load of x, made it worse, because their ramps also run at full drive while y switches.

## Fix

- The transmission gates between the stages grew to 48 and 16 fins, and the last stage's to 4, with the code inverters that drive them at 12, 4 and 1 fins.
- In place of the swapped cells, y carries a gate load with its drains at the rails, 0.65 of the leading devices that x drives beyond y (192 fins in stage 1, 47 in stage 2, 8 in stage 3).

## Result

Taps 0 to 8, no mismatch, schematic, worst step off T/32 and the step from tap 7 to tap 8 in units of T/32 (stage-1 stack 84 fins, stage-3 y load 8 fins, gear at 1e-16 C):

| Design | tt, 5.0 GHz | ss_wire2x, 5.0 GHz |
|---|---|---|
| Gates 16, 6 and 2 fins, two swapped cells | 52.6 %, 1.46 | 86.7 %, 1.74 |
| Gates 48, 16 and 4 fins, two swapped cells | 52.4 %, 0.48 | 70.5 %, 0.30 |
| Gates 48, 16 and 4 fins, the whole gate load on y | 46.8 %, 0.53 | 51.3 %, 0.49 |
| Gates 48, 16 and 4 fins, no gate load on y | 88.0 %, 1.88 | |
| Gates 48, 16 and 4 fins, 0.65 of the gate load on y (kept) | 20.0 %, 1.02 | 26.6 %, 1.10 |

The stage-3 y load was later raised to the whole 12 fins, with the stage-1 stack at 76 fins, which gave 9.0 % at tt (note on the pipelined interpolator's sizing).

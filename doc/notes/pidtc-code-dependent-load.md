# Interpolator input load moved with the code

## What was seen

In the first interpolator each stage had two cells, one with the code mux on its lagging input and one with the mux on its leading input. On the tap sweep at tt and 4.797 GHz (`benches/dev/pidtc_taps.py` (removed, kept in commit e99817f), schematic), the spacing from a to b came out at 43 ps instead of T/4 = 52 ps at quadrant 0, and the INL was 5.1 ps with steps from 3.0 to 10.7 ps.

## Cause

The leading input of a cell gates four devices and the lagging input two. With the muxes in front of the cells, code2 decided whether a or b carried the leading inputs of both cells, so the node that the code made leading was loaded two to five times more than the other. The same happened between every pair of stages.

## Fix

Each stage now contains four cells that always run: end cell on x, two mid cells on (x, y) and end cell on y. The code only picks, through one gate per cell output, which two outputs go on. Every cell output drives exactly one gate, and the lagging-input devices are one fin larger than the leading series devices, so x and y carry the same gate load for every code. The last stage keeps only its leading output, and an inverter on y2 stands in for the cells that y2 no longer drives.

With this change the spacing from a to b is 51.9 ps in every quadrant on the same bench.

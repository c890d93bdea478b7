# Whole-loop deck without an operating point

## What was seen

After the sign comparator gained its chop switches, the loop bench's alignment run at tt stopped at its first time point (`signoff sim signoff/pll.toml loop --corner tt`, schematic): "Transient op failed, timestep too small", after gmin and source stepping had both failed. The same deck had found its operating point with the first-cut comparator.

## Cause

The comparator's latch and the chop multiplexer behind it have more than one stable state, and the solver found none of them from the all-zero guess. The model's detector decks met the same failure.

## Fix

The loop deck starts from rest (`uic`). The nodes that settle slowly are set at their own levels: vctrl and the filter's zero node at the preset, vmid and vhold at vmid from an operating point of the bias cell alone, and the ring's stage nodes out of step so that it starts at once. The preset is released at 8 ns, which leaves the bias core, the pump's mirrors and the latches 6 ns to settle after the logic's reset.

## Result

The alignment run at tt (16 ns, development run by hand on the same deck) reached its stop time in 184 CPU-seconds and measured the held frequency and the first sampling error as before.

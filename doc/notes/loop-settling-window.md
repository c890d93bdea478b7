# Lock window taken before the loop had settled

## What was seen

A 36-cycle lock run at tt on the first-cut blocks (loop bench functions run by hand, release at 5 ns, 16 cycles to settle and 20 in the window, schematic) started 4.6 ps from the crossing and was still drifting towards -3 to -5 ps at the end. The lock error over the last 20 cycles came out at 5.95 ps, above the 5 ps row, with zero escapes.

## Cause

The alignment aimed the first sample at a fixed error from the interpolator's crossing, but the loop settles where the pump gives no charge, which was about 8 ps early on those blocks. A start on the wrong side of that null made the step larger than intended, and the slow first-cut loop was still moving in the window.

## Fix

The loop bench now fits the model first and aims the first sample 10 ps from the model's null. The model's response to that step sets the settling count (the cycles until the error stays within a tenth of the step, kept between 8 and 16), and the 20-cycle window follows it.

## Result

See the README's results for the lock runs at every corner with the repaired blocks.

# Agreement of the model with the whole loop

## What was seen

In the `.ci/run` on commit 36540f7 (quadrant interpolator, schematic) the agreement of the model with the transistors' response to a 10 ps step was 55 % at tt, 130 % at ss and 58 % at ss_wire2x, against a row of 20 %. Two parts were found in the tt run.

- The difference between the two responses carries a pattern of period 4 on N = 19.1875, about 4 ps high in three cycles out of four. Those are the cycles whose tap is not the first of a quadrant.
- At ss the transistors settled 5 ps from the model's lock point, so their step was 4.3 ps while the model started 8.6 ps from its own.

## Cause

The model takes its tap table from the pidtc deck (ring, mux, interpolator and sampler, no mismatch). The taps of the interpolator inside the whole loop were measured from the same tt lock run, as the delay from a p0 edge to the interpolator's crossing in the settled cycles. They differ from the table by up to 5.3 ps:

| Tap | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 22 | 28 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pidtc deck, ps from the line | -3.13 | -3.77 | -2.06 | 0.00 | -3.13 | -3.77 | -2.06 | -0.02 | -2.08 | -3.76 | -2.05 |
| whole loop, ps from the line | -0.40 | 1.51 | 0.50 | -2.22 | -2.97 | -1.45 | 0.66 | -2.67 | 2.98 | 1.06 | 2.86 |

The table did not move when the pidtc deck ran at the loop's band and vctrl (band 51 at 0.417 V in place of band 52 at 0.332 V, within 0.16 ps), when every tap was held eight cycles in place of two and a half (within 0.15 ps), or when all 32 taps were swept in place of one quadrant and the first tap of the others (within 0.1 ps). In the loop the same values came from the sampled edge and from the three edges before it, so the sampler's switching does not cause them. What differs between the deck and the loop is not found.

The lock points of the model and the transistors lie apart because 1 ps of lock point is only about 9 pA on vctrl at tt and 3 pA at ss, which the model's detector fit, made with vctrl held, does not see.

## Fix

The loop bench now starts the model the measured step away from the model's own lock point, so that both see the same step. The pattern is left in the comparison, because it is part of what the model predicts.

## Result

In the `.ci/run` on commit 842d3f5 (octant interpolator, schematic) the agreement was 32 % at ss_wire2x. The row stays open.

## Later change

The cause of most of the table's difference was found in the design review: the whole loop's first sample after its release uses the residue 3F (tap 18), while the model's step started at residue 0, so the two compared fractional patterns three cycles out of step. The loop bench now counts the falling reference edges between the logic's reset and the first sample, starts the model from that residue, and checks the tap against the code nets of the deck at that sample. The model also starts with the frequency that the lock run's held preset gave the ring, and its tap and DTC tables are integrated as the whole loop is (trap, 3 ps, no shunt).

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

## Responses less their own settled patterns

With the hold read over a whole pattern of the codes' pull (note on the hold reading two cycles of a four-cycle pull), the lock runs at tt, ss and ss_wire2x settled, yet the agreement came out at 36.6, 81.1 and 84.4 % (`signoff sim signoff/pll.toml loop --corner X` on commit b065896, schematic). The measured step, taken against the mean of the last 16 cycles, was only -4.1 to -4.7 ps, while both series still carried their fractional patterns of about ±1.5 ps (transistors) and ±3 ps (model). Those patterns differ by the interpolator's and DTC's nonlinearity in the whole deck, which the model's mismatch-free tables do not hold and which the inl and frac_spur rows judge, so they swamped the comparison of the two step responses. The model was also started against the pattern of a run without a frequency step, while the frequency step that it is given moves the pattern that its own run settles onto by about 1.8 ps at ss.

The loop bench now takes each response as its sampled error less its own settled pattern, the last 16 cycles (one pattern period on N = 19.1875) repeated back over the run (`wachi.measure.pattern_response`). The model starts the measured step away from the pattern that its own run settles onto, found by a first run and used by a second. The last 16 cycles of both responses are zero by this rule, so the agreement is decided by the settling cycles.

The new comparison was applied to the sampled errors of the same three lock runs by a scratch bench that fits the model as the loop bench does, under `signoff sim` at each corner with the loop bench and measurement code of commit a7c8623 (schematic block runs, model):

| Figure | tt | ss | ss_wire2x |
|---|---|---|---|
| Step against the settled pattern (ps) | -4.58 | -3.08 | -3.23 |
| Frequency error of the lock run's hold (ppm) | -1 | -50 | -18 |
| agree_pct, former comparison | 36.6 | 81.1 | 84.4 |
| agree_pct, responses less their patterns | 4.6 | 11.7 | 6.4 |
| the same, model given no frequency step | 4.9 | 18.6 | 13.7 |

The agreement is better with the frequency step than without it, so the model's response to the step that the lock run's hold measured matches the transistors'. At ss the ring's frequency over 16 ns windows of the lock run went from -71 ppm just after the release to within 3 ppm from 106 ns on, while the filter's zero node stayed within 0.01 mV, so the loop held the step on its proportional path as the model does.

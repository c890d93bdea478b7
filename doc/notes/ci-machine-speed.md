# CI past its 7200 s on a slow machine

## What was seen

CI stopped the first submission of the code-driver change (the pidtc bench through code_drivers and the interpolator's own select drivers) at its limit of 7200 s, in the spec check. That submission did not land, and neither did the commits of its `.ci/run`s, which are named below by their hashes only to tell the runs apart. On this 8-core machine, with nothing else running, the same decks took 7896 s (commit 83e2dc2), 9068 s (commit 7cdf74c) and 9710 s (commit f79bce2), every run giving the same figures to the last digit. In the last of them two duty runs passed the duty bench's 6-minute time-out and the flow its 30 minutes, so it ended SIGNOFF FAIL.

The spec check is bound by its CPU. In the run on commit 83e2dc2 its runs printed about 51,900 CPU-seconds (loop 15,044, pidtc 12,698, duty 7,083, pump 5,608, ring 3,853, model 2,466, divider 1,810, flow 1,782, duty_offset 1,328, the logic benches about 250), which is 6,490 s of wall time on eight workers, against the 6,932 s that the check took. The faults check then took 918 s, nearly all of it the divider fault, which reruns the divider bench at the four corners on the two cores that the check gives each of its three faults.

## Cause

The decks' CPU time follows the host, and the host's speed varies by more than two times between runs and by half within an hour:

| Deck | Run | CPU-seconds |
|---|---|---|
| loop bench's lock run at ff | `.ci/run` on commit 1c423c1 (note on CI past 7200 s with the circuit faults) | 1801 |
| the same lock run | `.ci/run` on commit b4c2c7b | 3765 |
| the same lock run, with the interpolator's select drivers | `.ci/run` on commit 83e2dc2 | 3583 |
| the same | `.ci/run` on commit f79bce2 | 4553 |
| duty deck, tt, duty_in 40, seed 1 | hand run on commit 15261fd (note on the duty deck's time step) | 138 |
| the same deck | `.ci/run` on commit 83e2dc2 | 252 |
| loop bench's lock deck at tt from the run on commit 7cdf74c, stopped at 3 ns | hand run alone at 03:12 on 2026-12-25 | 58.9 |
| the same deck file | hand run alone at 03:28 | 37.2 |
| the same deck file | eight copies side by side at 03:26 | 39.9 to 43.7 |

Eight runs side by side cost each about a tenth more, so the host itself made the rest.

### Where a deck's CPU goes

Hand runs of the same lock deck with `rusage all` in place of its `wrdata`:

- The matrix load took 57 of the 62 seconds of the 3 ns run, and the factor and solve 2.4. `perf record` on the deck stopped at 1.5 ns put 52 % of the time in the BSIM-CMG model's `eval`, 11 % in its Jacobian and right-hand side, and 17 % in `pow`, `log` and `exp` that the model calls.
- Between 3 and 8 ns the deck took 8201 Newton iterations at the largest step of 3 ps, 4.6 a time point, and 7515 at 4 ps, where it took fewer points but more iterations on each, 8 % fewer. At 6 ps it stopped at 0.89 ns on singular-matrix warnings at the inner drain of the interpolator's y load device (`xpll.xpi.nnyload`).
- Over the first 3 ns (5033 iterations at 3 ps) the iterations were 4996 with abstol=1e-10, 4999 with vntol=1e-5, 4757 with abstol=1e-9 and vntol=1e-4, 4731 with reltol=2e-3, 4481 with reltol=3e-3, 6292 with gear, 5033 with trtol=14 and 5033 with bypass=0, the same count as bypass=1.

So a deck's CPU is the number of its BSIM-CMG devices times its Newton iterations, 1,500 to 1,650 a simulated nanosecond on the whole loop at tt at 4 and 3 ps, and neither the step nor a tolerance within reach cuts it by more than a tenth. A device costs its evaluation whether or not it switches: the pidtc bench's 5.0 GHz tap deck at tt, seed 1, took the same 26166 iterations with and without the 26 devices of the code drivers that it does not drive, and 83 to 101 CPU-seconds with them against 66 to 87 without (hand runs of the deck that the bench wrote on the cells of commit 8f93143, three of each, with up to seven other runs beside them).

## Attempts

Each of these was run by hand on the decks that the `.ci/run` on commit 83e2dc2 wrote (schematic):

| Attempt | Result |
|---|---|
| The loop's lock run at ff with gear at 3 ps in place of trap at 2 ps | stopped with a time step too small at 25.3 ns, after singular-matrix warnings on the ramp of the interpolator's stage-2 end-y cell, 815 CPU-seconds in |
| The same with trap at 3 ps and a 1 TOhm shunt | stopped with a time step too small at 5.06 ns, 100 CPU-seconds in, with no node named |
| The pidtc bench's 2.5 GHz tap sweep at 4 ps in place of 3 ps | at ss_wire2x, seed 3, 143 CPU-seconds against the 140 that the 3 ps sweep took, so no saving; at ff, seed 1, stopped at 4.68 ns after singular-matrix warnings on the same ramp |
| Saving only the written vectors (`.save`) in the loop's first alignment run at tt | 631 against 622 CPU-seconds without it, run side by side; its memory fell from 284 to 32 MB |
| The pump bench's null deck at tt, seed 1, with KLU | stopped with a time step too small at 1.61 ns on the pump's preset node; the default solver ran it through in 88 CPU-seconds |

Every step that the loop and interpolator decks could not take stops on the interpolator's cells: the ramp of the stage-2 end-y cell and the inner drains of the y-side gate loads (notes on the loop's CPU time, on the stops at ff and on the pidtc bench's CPU time).

## Change

The pidtc bench's tap and DTC decks leave out the code drivers' inverters and wires of the codes that they do not drive. Those share only the ideal supplies with the driven ones, so no driven net changes. At tt, seed 1, the bench gave the same figures to the last digit with them and without them (`signoff sim signoff/pll.toml pidtc` on the tree of commit 8f93143, and on the same tree with every driver kept, schematic), and at ss_wire2x, seeds 3 and 7, without them it gave the inl, inl_cal and pi_step of the run on commit 83e2dc2 to the last digit. The tap sweeps and the DTC sweep at tt, seed 1, took 71, 90 and 34 CPU-seconds without them against 110, 141 and 59 with them, in bench runs made a quarter of an hour apart with four to five other runs beside each.

The project's own rows in `signoff/pll.toml` name the divider and the detector-offset benches before the pump's, so that their runs, each about twice as long as one of the pump's 32, start first and the spec check ends on short runs.

## Result

The `.ci/run` on a clean clone of commit 0b1a628, with nothing beside it, ended SIGNOFF OPEN, exit 0, after 5365 s: 4812 s for the spec check and 516 s for the faults check, which caught all three faults. Every figure of `values.csv` equals the run on commit 83e2dc2 to the last digit. Its runs printed about 36,900 CPU-seconds (loop 12,483, pidtc 9,096, duty 5,016, pump 3,025, ring 2,160, model 1,940, flow 1,356, divider 951, duty_offset 750), and the loop bench's ff run, 3906 CPU-seconds with a lock run of 2022, ended 70 minutes into the spec check. The `.ci/run` on commit 8461737, which adds only documents and a comment, made the same way an hour and a half later, gave the same values and verdict after 6082 s (spec check 5621 s, faults check 419 s), with about 43,100 CPU-seconds and the loop bench at 52.5 to 78.2 CPU-minutes a corner. So on that day the host ran the loop bench 1.6 to 1.7 times faster than in the run on commit f79bce2, and CI's wall time still follows the host it lands on. Holding it within 7200 s on the slowest host seen needs about a quarter less CPU, and what sets it is the simulated time and the devices of the decks, which the locked corners and seeds and the top-level decks fix (`bench:cpu_budgets`, `bench:loop_two_runs`).

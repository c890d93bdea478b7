# Tap sweep measured before the interpolator settled

## Design

The pidtc bench steps the codes through the 32 taps in order, and takes each tap's delay from the last rising output edge before the next code change. How long a tap holds depends on whether its quadrant differs from the tap before:

| Tap | Cycles at 5.0 GHz | Cycles at 2.5 GHz | Measured edge after the change, at least |
|---|---|---|---|
| first tap of the second, third and fourth quadrant (8, 16 and 24) | 4.5 | 3.5 | 700 ps at 5.0 GHz, 1000 ps at 2.5 GHz |
| every other tap | 2.25 | 1.75 | 250 ps at 5.0 GHz, 300 ps at 2.5 GHz |

The sweep starts from the ring's initial conditions with a lead of 1.5 ns, and the band plates start from the loop's rule, as before. Before this change every tap held 2.5 cycles at 5.0 GHz and 2 at 2.5 GHz. The model's tap table (`model_taps`) kept that even hold at first, so its taps 8, 16 and 24 were read early, and it now holds its taps as the bench's sweep does (see the last section).

## What was seen

In the sign-off run on commit 45b6ff8 (`.ci/run`, schematic) inl missed 3 ps in 8 of 32 runs, with 5.67 ps at ss_wire2x and seed 6, and the same run with the bench's former plate levels gave 3.07 ps. The plates were suspected, because they settle behind their holds with a time constant of 4 ns and the first tap is measured 1.5 ns into the run.

## Cause

The plates settle within the first few nanoseconds, and while they do, a held tap's delay drifts by less than 0.06 ps. What the sweep missed is the settling of the mux and the first stage after a quadrant change.

The following waveforms come from `signoff sim signoff/pll.toml pidtc --corner ss_wire2x --at mc_seed=6` on a copy of commit d2636db with the lead set to 20 ns and the plates saved (schematic, band 62, 4.935 GHz). The peak of each plate is taken over one period:

| Plate (bit 5) | 0.5 ns | 3 ns | 6 ns | 19.5 ns |
|---|---|---|---|---|
| ring, stage a1 | 0.810 V | 0.792 V | 0.789 V | 0.789 V |
| stage 1, end x | 0.855 V | 0.868 V | 0.870 V | 0.870 V |
| stage 1, mid x | 0.791 V | 0.839 V | 0.856 V | 0.860 V |
| stage 2, end x | 0.873 V | 0.853 V | 0.851 V | 0.852 V |
| stage 3, end x | 0.793 V | 0.771 V | 0.771 V | 0.771 V |

The ring's period reaches 201.7 ps by 1.4 ns and 202.5 ps by 4.6 ns. With the 1.5 ns lead, tap 0's delay stays within 0.05 ps of its value at 2.6 ns from 1.2 ns on, and once a tap has settled its delay drifts by no more than 0.06 ps while it holds.

A code change is different. With every tap held six cycles at 5.0 GHz, each output edge after a change was compared with the tap's last edge (same command on a copy of d2636db, schematic). At 2.5 GHz taps 6 to 9 and 15 to 17 were held five cycles each, in a deck built by `wachi.pidtc.tap_sweep` of attempt 1 below from a script outside the repository, with band 46 at 0.342 V as the bench had found. Both runs are at ss_wire2x with seed 6. The last row compares the first and last edges of every tap inside a quadrant in the runs of attempt 2 below (ss_wire2x, seeds 2, 3, 5, 6, 7 and 8).

| Change | Output edges after the change: time and error |
|---|---|
| quadrant, 5.0 GHz (taps 8, 16, 24) | 139 to 190 ps: -49 to -52 ps; 390 to 443 ps: -0.41 to -0.59 ps; 593 ps: -0.13 ps; 619 ps and later: within 0.03 ps |
| quadrant, 2.5 GHz (taps 8, 16) | 431 and 539 ps: +1.02 and +1.38 ps; 830 and 938 ps: +0.19 and +0.35 ps; 1231 and 1339 ps: +0.05 and +0.12 ps |
| code inside a quadrant, 5.0 GHz | up to 100 ps: up to 20.8 ps; 100 ps and later: within 0.26 ps |
| code inside a quadrant, 2.5 GHz | up to 200 ps: up to 24 ps; 200 to 250 ps: within 0.73 ps; 250 ps and later: within 0.19 ps |

A quadrant change moves both mux outputs by a quarter period, and the output takes about three periods at 5.0 GHz to settle. With 2.5 cycles a tap the measured edge of taps 8, 16 and 24 lands between about 300 and 500 ps after the change, so these three taps carried errors of 0.5 to 5 ps. Their size depends on where in the ring's cycle the change falls, which is why the start levels moved the result. The search decks start from the same levels, so with the former levels the search set vctrl to 0.299 V in place of 0.269 V, and the ring ran at 5.013 GHz in place of 4.938 GHz. Tap 8's last edge then came 326 ps after its change, and its delay sat 1.6 ps above the line through the taps. With the loop's rule it came 367 ps after the change, 5.2 ps below the line (the copy of 45b6ff8 with the former levels, and the sign-off run). At 2.5 GHz the last edge of a quadrant's first tap was its second, 1 to 1.4 ps late.

## Attempts

All rows are ss_wire2x with seed 6, schematic, from `signoff sim signoff/pll.toml pidtc --corner ss_wire2x --at mc_seed=6`. Attempt 1 and the two reference runs ran on copies of commit d2636db with the change named.

| Attempt | Change | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct | ngspice CPU |
|---|---|---|---|---|---|---|
| before (sign-off run on 45b6ff8) | | 5.671 | 3.653 | 42.133 | 91.87 | 438 s |
| 1 | interpolator plates started at vdd with their ramps at vdd/2, which is where a plate settles while its switch does not conduct | 5.726 | 3.644 | 42.133 | 91.59 | 323 s |
| reference | lead of 20 ns, so that every plate has settled | 3.460 | 3.657 | 42.133 | 61.83 | 547 s |
| reference | six cycles a tap at 5.0 GHz | 1.831 | 3.653 | 42.133 | 37.32 | 527 s |
| 2 | quadrant's first tap held 4.5 and 3.5 cycles, the other taps 2.25 and 2 (commit 2a8dd1c) | 1.970 | 3.662 | 42.133 | 36.05 | 407 s |
| 3 | as attempt 2, with the other taps at 2.5 GHz held 1.75 cycles (commit 971d340) | 1.970 | 3.634 | 42.133 | 36.05 | 357 s |

Attempt 1 left inl where it was, so the interpolator's plate levels do not set it. The long lead settled the plates but still missed, and only longer holds brought inl within 3 ps. Attempt 2 gives the quadrant's first tap the time that the six-cycle reference gave every tap, and it met inl in all ten runs of the result below (at commit 2a8dd1c):

| Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct | ngspice CPU |
|---|---|---|---|---|---|---|
| ss_wire2x | 2 | 2.271 | 2.620 | 44.335 | 49.58 | 409 s |
| ss_wire2x | 3 | 2.580 | 3.269 | 48.411 | 42.98 | 414 s |
| ss_wire2x | 5 | 2.476 | 3.161 | 45.935 | 30.05 | 385 s |
| ss_wire2x | 6 | 1.970 | 3.662 | 42.133 | 36.05 | 407 s |
| ss_wire2x | 7 | 2.284 | 2.498 | 43.078 | 55.16 | 344 s |
| ss_wire2x | 8 | 1.777 | 2.790 | 43.928 | 38.00 | 363 s |
| ss | 5 | 2.451 | 3.114 | 49.212 | 26.88 | 349 s |
| ss | 6 | 2.436 | 3.453 | 45.135 | 40.44 | 343 s |
| tt | 1 | 2.039 | 3.129 | 27.687 | 28.62 | 421 s |
| ff | 2 | 1.256 | 2.278 | 15.738 | 14.42 | 499 s |

It paid at 5.0 GHz with a quarter cycle less on the other taps, but the 2 cycles it kept at 2.5 GHz added 6.5 % to that sweep's time points. Attempt 3 takes a quarter cycle off the other taps at 2.5 GHz as well, which the last row of the settling table allows, and leaves the 5.0 GHz sweep and with it inl_ps as they were.

The CPU figures depend on the load of the machine, which other runs shared, so the time points are the steadier measure. The counts before and in attempt 2 are those of ss_wire2x with seed 6 and of tt with seed 1, which agree within one point, and those of attempt 3 come from tt with seed 1:

| Sweep | Time points before | Attempt 2 | Attempt 3 |
|---|---|---|---|
| 5.0 GHz | 6046 | 5952 | 5953 |
| 2.5 GHz | 9246 | 9846 | 8889 |
| both | 15292 | 15798 | 14842 |

At ff the 5.0 GHz sweep stops with trap at 3 ps and runs at 2 ps, as before, in 8828 points in place of 8953.

Run again on commit d2636db on the same machine, ss_wire2x with seed 6 and tt with seed 1 gave the sign-off run's figures in 306 and 334 s of ngspice CPU, against 357 and 325 s on commit 971d340, which ran while the machine was more heavily loaded.

## Result

The runs are `signoff sim signoff/pll.toml pidtc --corner CORNER --at mc_seed=SEED` on commit 971d340 (attempt 3), schematic, at 125 C except tt (25 C) and ff (-40 C). "Before" is the sign-off run on commit 45b6ff8 (`.ci/run`), and dtc_range_ps is the same in both, because the DTC sweep did not change. The CPU is that of the run on 971d340.

| Corner | Seed | inl_ps before | inl_ps | inl_2g5_ps before | inl_2g5_ps | dtc_range_ps | pi_step_pct before | pi_step_pct | ngspice CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss_wire2x | 2 | 3.939 | 2.271 | 2.761 | 2.608 | 44.335 | 85.87 | 49.58 | 393 s |
| ss_wire2x | 3 | 4.793 | 2.580 | 3.408 | 3.249 | 48.411 | 80.25 | 42.98 | 371 s |
| ss_wire2x | 5 | 4.185 | 2.476 | 3.241 | 3.199 | 45.935 | 69.81 | 30.05 | 350 s |
| ss_wire2x | 6 | 5.671 | 1.970 | 3.653 | 3.634 | 42.133 | 91.87 | 36.05 | 357 s |
| ss_wire2x | 7 | 4.260 | 2.284 | 2.570 | 2.648 | 43.078 | 88.27 | 55.16 | 357 s |
| ss_wire2x | 8 | 4.494 | 1.777 | 3.045 | 2.841 | 43.928 | 82.98 | 38.00 | 375 s |
| ss | 5 | 3.017 | 2.451 | 3.125 | 3.214 | 49.212 | 52.15 | 26.88 | 343 s |
| ss | 6 | 3.624 | 2.436 | 3.716 | 3.535 | 45.135 | 61.58 | 40.44 | 309 s |
| tt | 1 | 1.893 | 2.039 | 3.247 | 3.131 | 27.687 | 30.35 | 28.62 | 325 s |
| ff | 2 | 1.117 | 1.256 | 2.078 | 2.138 | 15.738 | 14.42 | 13.88 | 413 s |

The eight runs that missed inl now meet it, the worst being 2.580 ps at ss_wire2x with seed 3. At tt and ff inl rose by 0.15 and 0.14 ps. The tap delays at 5.0 GHz moved there by up to 0.3 ps each without a pattern, because every edge now lands at another point of the integration's time grid (trap at 3 ps at tt, at 2 ps at ff). At tt and 2.5 GHz the first taps of quadrants 2 and 3 also moved by -0.5 and -0.8 ps, which is their own settling. The ten runs were not repeated on the later commits of this note, which change only comments, documents and tests.

## What still misses

pi_step still misses in every run but ff with seed 2, and the 5.0 GHz sweep sets it in all of them. In seven runs the worst step is one of the four that cross a quadrant boundary (7 to 8, 15 to 16, 23 to 24 and 31 to 0), and in the two runs with seed 5 the steps 5 to 6 and 13 to 14, inside a quadrant, are as long or longer (27 to 31 % over T/32). At 5.0 GHz the boundary steps run from 2.9 to 8.8 ps against 6.3 ps, and the step from tap 7 to tap 8 is short at ss_wire2x in every seed (2.9 to 5.8 ps). At 2.5 GHz they run from 11.9 to 17.2 ps against 12.5 ps. A boundary step carries the ring's quadrature spacing and the skew between the mux's a and b paths, and b leaves the mux after a at ss_wire2x (note on the pipelined interpolator's sizing). The change proposed there, the y input's load as scaled cells that track the corner and 32-fin mux gates, is the one that bears on it.

## The model's tap table

The model's deck sweeps taps 0 to 7 and the first tap of each other quadrant without mismatch, integrated as the whole loop is. It now takes the same holds as the bench's sweep, so taps 8, 16 and 24 hold 4.5 cycles at 5.0 GHz. Both holds were run on the same setting at ss_wire2x near 4.797 GHz (band 61 at 0.314 V) from one scratch deck of `wachi.pidtc.tap_sweep` under `signoff sim` on commit b065896, schematic:

| Tap | 7 | 8 | 16 | 24 |
|---|---|---|---|---|
| Even hold of 2.5 cycles (ps) | 211.71 | 216.25 | 270.30 | 325.25 |
| Bench's holds (ps) | 211.78 | 216.74 | 270.42 | 323.37 |

Taps 0 to 6 agree within 0.03 ps. Tap 8 read 0.49 ps early and tap 24 1.88 ps late with the even hold, and the sweep took 28 CPU-seconds against 25.

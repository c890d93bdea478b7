# CPU time of the ring bench against its budget

The ring bench runs every band of the ring at both ends of the vctrl window and the serving bands at three points inside it, each as its own transient of the transistor ring with its top-level loads. Its budget is 6 CPU-minutes a run, one corner at one temperature. Every figure below is from the schematic, from `signoff sim signoff/pll.toml ring --corner CORNER --at temp=T`, with the CPU that the bench prints for ngspice. The machine was shared with other simulations throughout, and the CPU of one time point moved between 5.7 and 8.5 ms from run to run, so you should compare time points rather than seconds.

## Where the time goes

A band run costs about 3.6 Newton iterations a time point, and nine tenths of that is the evaluation of the ring's devices (band 1 at ff, -40 C and 0.2 V: 4.34 of 4.78 s). The solver takes less than 5 %. Nearly every step is the largest allowed, so the cost follows the number of time points, which is the run's length over its step. Looser tolerances (reltol 2e-3 or 3e-3, a larger abstol or vntol) saved at most 3 % of the iterations and no CPU, and a larger iteration limit changed nothing.

On commit a1f19b0 the runs spent their time points as follows.

| Part | ff, -40 C | ss_wire2x, 125 C | tt, -40 C |
|---|---|---|---|
| Bands at both ends (124 runs) | 55854 | 82525 | 71161 |
| Serving bands inside the window | 70452 (45 bands) | 31743 (19 bands) | 57695 (34 bands) |
| Probes for the rail, band 0 and band 63 | 7612 | 7604 | 7612 |
| Power run | 1578 | 1576 | 1577 |
| Whole run | 135496 | 123448 | 138045 |
| CPU | 942 s | 783 s | 894 s |

No run was repeated in any of them. A band run lasted 3.4 periods and 50 ps, at 2 ps or at 200 points a period below 2.5 GHz, and its frequency was taken over its last two rising periods of p0 (edges at about 1.07 and 3.07 periods).

## What the bench does now

- A band run lasts 2.65 periods and 15 ps, and its frequency is the falling period of p0 between about 1.5 and 2.5 periods. Its middle lies within a tenth of a period of the former one, so the drift that the open plates still show (0.01 % to 0.15 % a period, most in the fast bands) reads nearly the same.
- The top end of the window is swept first. A band that stays below 2.5 GHz there cannot serve, counts only for the overlap, and runs at 70 points a period at both ends. Every other band keeps its former step.
- If one of those runs stalls (at tt and -40 C they stall above about 5 ps), it is repeated at 4.5 ps, and later runs of such bands keep to 4.5 ps.
- Band 63 is probed first, and band 0's probe then lasts 3.4 periods at 0.15 of band 63's frequency, at most 4.5 ns. Band 0 runs at 0.16 to 0.30 of band 63's frequency at every corner. At ff and -40 C the probe's last two periods then fall at about 2 ns instead of 4 ns, which reads band 0 0.02 % faster.

## Result

On commit 4af077b the same runs spent their time points as follows.

| Part | ff, -40 C | ss_wire2x, 125 C | tt, -40 C |
|---|---|---|---|
| Bands at both ends | 42614 | 34828 | 48172, of them 3947 in 13 stalled runs repeated |
| Serving bands inside the window | 53918 | 24281 | 44259 |
| Probes | 5500 | 7320 | 5894 |
| Power run | 1578 | 1576 | 1577 |
| Whole run | 103610 | 68005 | 99902 |
| CPU | 613 s | 411 s | 569 s |

The figures that the specification judges, before and after:

| Run | f_low (GHz) | f_high (GHz) | Overlap (%) | K' ratio |
|---|---|---|---|---|
| ff, -40 C | 2.3883, now 2.3887 | 10.3644, now 10.3644 | 69.55, now 69.48 | 1.710, now 1.724 |
| ss_wire2x, 125 C | 0.9037, now 0.9037 | 5.7629, now 5.7629 | 42.80, now 42.51 | 1.344, now 1.353 |
| tt, -40 C | 1.5646, now 1.5648 | 8.8425, now 8.8425 | 56.84, now 56.50 | 1.375, now 1.395 |

The bench is still over its budget, by 50 to 250 CPU-seconds. At ff and tt nearly every band serves or runs faster than 2.5 GHz, so it keeps its 2 ps step, and the shorter runs alone cut the time points by a quarter.

## Tried and dropped

Each trial below was judged against the run before it on commit a1f19b0.

| Trial | Commit | Result |
|---|---|---|
| Every band run at 70 points a period, no less than 2 ps | d046a69 | ss_wire2x, 125 C: 355 s, but the K' ratio rose from 1.344 to 1.401 |
| The same, and 3.5 ps at most once a run has stalled | 6b42e1b | ff, -40 C: 641 s with 50 runs repeated, K' ratio 1.781 against 1.710 |
| Frequency from the last rising period of a 2.2-period run, recomputed from the waveforms of the runs before | | K' ratio up by 0.035 at ff, -40 C and by 0.031 at ss_wire2x, -40 C |
| A largest step of 8 ps under the step control, trtol 1 or 2 | | stalled within 0.2 ns, and with chgtol 1e-16 read band 1 at ff 0.08 % fast on more points than at 2 ps |
| xmu 0.4 | | no stall at 4 ps (tt, -40 C, band 31), but 0.05 % fast at 2 ps |

A coarse step spoils K' even when every run takes the same number of points a period. Its error seems to depend on where the points fall on the edges, and that changes from one run to the next with the guessed period. Over the serving bands at ss_wire2x and 125 C (bands 44 to 62, falling period of 2.65-period runs), 70 points a period of the exact period moved the K' ratio of single bands by at most 0.02. With periods guessed up to 3 % off, as the bench's are, a fixed 3 ps step moved single bands by up to 0.05, and 2 ps by up to 0.03. The figure is the worst band, which moved by 0.020 at most in the runs above (tt, -40 C).

At ff and -40 C the devices stall on vctrl now and then at 3 ps and more, at any time in the run, and in most slow bands above about 3.6 ps. On commit 6b42e1b, 25 of the 62 runs at 0.2 V stalled between 3.63 and 5.91 ps and 4 of them again at 3.5 ps, and 5 runs at 0.535 V stalled at 3.25 to 3.5 ps. At tt and -40 C, 100 points a period stalled 6 of the 62 runs at 0.2 V, all at 4.98 ps or more. At ss_wire2x and -40 C no run stalled at up to 10.9 ps.

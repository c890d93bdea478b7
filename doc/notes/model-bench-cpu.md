# CPU time of the model bench

## What was seen

The model bench has a budget of 12 CPU-minutes a run at every corner. In the `.ci/run` on commit 842d3f5 it took 23.5 minutes at tt (with the jitter estimate), 13.5 at ss, 14.3 at ss_wire2x and 22.5 at ff. A run at tt on commit e99817f (`signoff sim signoff/pll.toml model --corner tt`, schematic) took 1606 CPU-seconds, spent as follows.

| Part | Decks | CPU-s |
|---|---|---|
| ring points with the top-level loads (19 points over four bands and two anchors) | 19 | 546 |
| sampler and pump, coarse and fine sweeps, each after a failed operating point | 4 | 251 |
| helper pump sweep, after a failed operating point | 2 | 125 |
| tap tables at the spur and jitter channels (the interpolator bench's band search 61 and 59, sweeps 117 and 82) | 6 | 319 |
| DTC table | 1 | 105 |
| ring noise (pilot, two kicked runs, `.noise`) | 4 | 212 |
| in-loop noise sources | 5 | 31 |

The ring points cost 21 to 24 CPU-s each near 4.8 GHz and about 37 near 2.5 GHz, and the first anchor (band 16, run for 5.87 ns) 67. At ff, 8 of the 35 ring decks stopped on a time step too small at 2 ps, at any time in the run, and were run again at 1.5 ps, which lost 107 CPU-s.

Note that the machine is shared, and CPU times of one deck move with the load. The same ring deck (tt, band 51, 0.4171 V, 2 ps) took 12.6, 19.3 and, inside the bench run, 22.8 CPU-s, so figures of different runs compare only to within about a factor of 1.5.

## Cause

- The helper pump's sweep fits the dead zone and the escape thresholds, but no figure of this bench depends on them. The model applies the helper only while it is enabled, and none of the bench's runs enables it.
- Each tap table started with the interpolator bench's own band and vctrl search (two decks, about 60 CPU-s), once for the spur channel and again for the jitter channel, although the model's ring fit had just found the band and vctrl of the channel with the top-level loads. That search is coarse (it takes the gain of band 63 for every band), and its band differed from the model's (52 against 51 at tt).
- The sampler and pump decks have no operating point at any corner, and each deck found that out again (about 10 CPU-s) before running from rest. The coarse and fine decks share their operating point, because their sources have the same values at time zero.
- At ff a ring deck that stalled was run again at 1.5 ps, while the next deck started at 2 ps again. The points of one band then mixed the two steps, which differ by about 1.5e-4 in frequency, and the secant at the spur channel wandered by that much (band 36, 0.3748 to 0.3761 V).

## Fix

- The model bench fits no helper pump. The cold start will need it back in this bench.
- The tap table is measured with the ring at the band and lock vctrl of the model's own ring fit, given to `tap_delays` as its setting. The tap sweep at ff then measured 4.74998 GHz at the 4.75391 GHz spur channel (0.08 % low).
- Decks of one kind in one bench run share what they learn: the fine sweep starts from rest once the coarse sweep's operating point has failed, and after a stall every later ring deck of the run starts at the step that ran, so that the points of one band share it.
- Every deck still prints its CPU time.

Other savings were tried on one ring deck (tt, band 51, 0.4171 V) and dropped.

| Trial | Frequency | CPU |
|---|---|---|
| as committed, 2 ps | 4.79687 GHz | 12.6 to 19.3 s |
| 1 ps | 4.79847 GHz | 20.2 s |
| 3 ps | 4.79439 GHz, 5.2e-4 low, five times the secant's tolerance | 11.1 s |
| 4 ps | stopped on a time step too small at 5 ps | |
| divider held in reset | 4.79688 GHz | 12.0 s |
| interpolator left off the mux outputs | 4.79686 GHz | 13.2 s |

The last two leave the frequency alone, but their saving lies inside the machine's scatter, so the ring keeps every load of the top level.

## Result

Schematic, `signoff sim signoff/pll.toml model --corner CORNER`, no mismatch seed, CPU as the bench prints it.

| Corner | Before | After | Run after |
|---|---|---|---|
| tt | 1606 s (commit e99817f) | 1294 s | commit 9118c30 |
| ss | 810 s (`.ci/run` on commit 842d3f5) | 652 s | commit 9118c30 |
| ff | 1350 s (`.ci/run` on commit 842d3f5) | 903 s | working tree on commit e99817f with the helper left out, the tap tables at the model's setting and the shared operating point, before the shared step |

ss_wire2x was not run after the change.

At ss the sampler and pump decks found their operating point and no ring deck stalled. The run spent 368 CPU-s on 16 ring points, 140 on the sampler and pump, 60 on the tap table and 76 on the DTC table, and it meets the budget. Its figures are bandwidth 5.27, 6.77 and 5.93 MHz, peaking 0.83, 0.73 and 0.78 dB and a fractional spur of -44.9 dBc (the tap sweep at 4.72603 GHz for the 4.75391 GHz channel, 0.6 % low), against 5.27 MHz at its lowest and -44.4 dBc in the `.ci/run`.

The run at tt after the change spent 468 CPU-s on its 19 ring points, 201 on the sampler and pump, 200 on two tap tables, 76 on the DTC table, 295 on the ring noise and 40 on the in-loop sources. The ring noise took 212 CPU-s in the run before, on the same decks, which is the machine's scatter.

Bandwidth and peaking did not move at tt (10.29, 11.09 and 10.26 MHz, 0.74, 0.75 and 0.74 dB, before and after) nor at ff against the `.ci/run` (12.32 MHz and 0.95 dB at its worst). The tap tables now belong to the band that the model's ring fit uses, and the figures that rest on them moved. At tt the fractional spur went from -48.6 dBc (band 52 at 0.315 V, from the interpolator bench's search) to -55.5 dBc (band 51 at 0.4033 V, measured at 4.74736 GHz), and the fractional pattern's share of the jitter from 0.164 to 0.140 ps. At ff the spur is -55.5 dBc, against -54.3 dBc in the `.ci/run` on commit 842d3f5. The spur at tt and ff agrees to 0.004 dB, which the tables do not explain by themselves and should be checked with the tables printed.

The bench is still over its budget at tt and ff. What is left at ff is the ring points (about 576 CPU-s, 107 of them in stalled decks), the sampler and pump (110), the tap table (123) and the DTC table (83). At tt the tables and the noise estimate alone take about 610 CPU-s, so tt cannot meet 12 minutes while the tap sweep, the DTC sweep and the kicked ring runs keep their present length.

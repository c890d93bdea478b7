# CPU time of the ring bench

## What was seen

The ring bench has a budget of 6 CPU-minutes a run (one corner at one temperature). The last sign-off run took 8.6 to 11.9 minutes a run, and the bench run alone on commit e99817f (`signoff sim signoff/pll.toml ring --corner ff --at temp=-40`, schematic) reported 922 s of ngspice CPU.

## Cause

Every band ran at a largest step of 2 ps, or a two-hundredth of its period below 2.5 GHz. In the old run at ff and -40 C, 702 of the 719 time points of band 1 were at that largest step, so the step control never shortened it and the cost followed the step alone, about 8 ms of CPU a time point. The bench also ran all 64 bands at both ends of the vctrl window, although at ff the bands above band 44 start above 5.0 GHz and serve nothing, and it probed band 0 for 4.5 ns at every corner to cover its period at ss.

## Fix

- The largest step is a fiftieth of the band's period, from 2 ps to 4 ps, and the first step is 1 ps. The step follows the period, because the ring's edges do, so the points of one band share the same relative error.
- At the ends of the window only the bands that serve 2.5 to 5.0 GHz and one neighbour on each side are run, together with bands 0 and 63 (range) and band 62 (top step). The run is guessed from bands 0 and 63 and grows by four bands while its end band still serves (`wachi/tuning.py`, `span_growth`). The overlap is taken over that run, and the K' ratio over every serving band as before.
- The runs inside the window, whose periods are interpolated from the measured ends, last 3.1 periods instead of 3.4. Cut to 3.1 periods, the waveforms of the old run at ff and -40 C give the same edges, and every frequency agrees within 0.002 %.
- Band 0 is probed for 2.6 ns at 4 ps and doubles its run where it sees too few edges (at ss).

## Stalls above 2 ps

Above 2 ps the kit's devices stall now and then with a time step too small, always on vctrl, most often at -40 C. In trial runs of band 1 at ff, -40 C and vctrl 0.2 V (old decks, one band a deck), a largest step of 4 ps ran when the first step was 1 ps and stalled at 0.36 ns when the first step was also 4 ps, and every largest step of 5 ps or more stalled, with trap and with gear. So a run that stops short is repeated at 0.97 of its step up to three times, and only then at 2 ps. A repeat at 2 ps reads the band about 0.1 % faster than its other points, which tilts its K', so it is printed when it happens. In the run at ff and -40 C on commit 48d3045, 9 of the 49 runs at 0.2 V and 17 of the 49 at 0.535 V stalled at 4 ps, and 6, 10 and 3 of the 44 at each inner point. One run at 0.535 V and one at the first inner point still stalled at 3.65 ps and ran at 2 ps. Those runs stall in the first 18 ps at every step down to 3.65 ps. At 125 C no run stalled.

A frequency taken from the last period of a shorter run was tried on the waveforms of the old run at ff and -40 C and dropped. At 2.8 periods it moved the worst K' ratio from 1.71 to 1.94, because the last period then sometimes belongs to the start. In the same trial runs of band 1, a largest step of 4.1 ps read the band 0.035 % slow against 2 ps (2.4344 against 2.4352 GHz).

## Result

Each "after" row is one `signoff sim signoff/pll.toml ring --corner CORNER --at temp=T` (schematic, one ngspice at a time on a shared 8-core machine), with the CPU that the bench prints for ngspice. The tt and ss_wire2x runs are on commit f83b309, the ff runs and the second ss_wire2x run at 125 C on 48d3045, which runs band 63 again at the step of its period. Only the run at ff and -40 C was repeated on commit e99817f for its "before" row. The other "before" figures are the ones in the note on the ring's gain collapse and power (the tt rows there were taken with an earlier mux load), and their CPU is the range that the sign-off run on commit 842d3f5 gave for the corner's two runs. The ring cell and the bench did not change between 842d3f5 and e99817f.

| Corner, temperature | CPU before | CPU after | f_low (GHz) | f_high (GHz) | Overlap (%) | K' ratio |
|---|---|---|---|---|---|---|
| tt, -40 C | 10.8 to 11.0 min | 296 s | 1.579, now 1.5786 | 9.242, now 9.2399 | 54.4, now 59.94 | 1.38, now 1.380 |
| tt, 125 C | 10.8 to 11.0 min | 309 s | 1.391, now 1.3911 | 7.444, now 7.4404 | 56.4, now 56.55 | 1.44, now 1.450 |
| ss_wire2x, -40 C | 8.6 to 9.0 min | 246 s | 1.025, now 1.0252 | 7.364, now 7.3633 | 35.1, now 35.20 | 1.45, now 1.452 |
| ss_wire2x, 125 C | 8.6 to 9.0 min | 207 s, 160 s on 48d3045 | 0.910, now 0.9104 | 5.960, now 5.9607, 5.9408 on 48d3045 | 41.3, now 41.42 | 1.34, now 1.358 |
| ff, -40 C | 922 s | 472 s | 2.4179, now 2.4176 | 10.8287, now 10.819 | 67.70, now 73.73 | 1.705, now 1.728 |
| ff, 125 C | 11.0 to 11.9 min | 487 s | 2.109, now 2.1088 | 8.734, now 8.725 | 68.1, now 72.40 | 1.74, now 1.740 |

Every figure that a row reads moved by far less than its margin, except the overlap, which now covers only the bands that serve the range and their neighbours. At ff and tt at -40 C the old worst pair lay among bands that start above 5.0 GHz or end below 2.5 GHz, so the figure rose (at ff and -40 C, 67.70 % over every band and 73.73 % over bands 0 to 50 in a run on the same code with a guess margin of 1.15). At ss_wire2x, where the overlap is tightest, the worst pair serves, and the figure is unchanged. The K' ratio moves by up to 0.023 (at ff and -40 C), from the scatter of about 0.03 % that a 4 ps step leaves between the points of one band and from a point repeated at 2 ps. f_high fell by 0.1 % at ff and -40 C and by 0.33 % at ss_wire2x and 125 C (5.9408 GHz, 20 MHz of its 960 MHz margin) because band 63 now comes from a run of 3.4 periods like every other band, rather than from its 1 ns probe, so it carries the same start error as its neighbours. The top step there fell from 4.53 % to 4.07 % for the same reason.

Other printed figures moved too. Bands run at 4 ps read about 0.1 % slow against 2 ps, while the power run stays at 2 ps, so working_f_ghz at ff and -40 C rose from 4.7998 to 4.8059 GHz. The top step at ss_wire2x and -40 C read 5.07 % against 4.93 % in the earlier note while band 62 ran at its own step and band 63 came from its 2 ps probe, which is why band 63 now runs at its own step too.

The bench is now within its budget of 360 s at tt and ss_wire2x, and still over it at ff, with 472 s at -40 C and 487 s at 125 C. At ff 44 to 51 bands serve the range, so the runs inside the window are the most of any corner, and at -40 C 14 decks of stalled runs were repeated, two of them down to 2 ps. The same code with a guess margin of 1.15 took 350 s at ff and -40 C in an earlier run on a less loaded machine, so the CPU of a run moves by about a quarter with the machine's load. A larger step at 125 C alone, where no run stalled, was not tried.

## Not taken into the bench

The bench keeps every band at both ends of the window, as before, because the overlap row is taken over every pair of adjacent bands, and a bench that runs only the bands near the range would judge fewer pairs than the row names. The changes above are kept in commit d8e1b9d. The ring bench therefore still takes 9 to 12 CPU-minutes a run, over its budget of 6. Its largest step could follow the period on its own, without the band subset, which has not been run.

The band runs have since been shortened again, and the present figures are in the note on the ring bench's CPU time against its budget.

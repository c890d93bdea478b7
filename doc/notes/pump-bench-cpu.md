# CPU time of the pump bench

## What was seen

The pump bench has a budget of 1.5 CPU-minutes a run (one corner at one mismatch seed). The last sign-off run took 2.4 to 6.0 minutes a run. The bench run alone on commit e99817f (`signoff sim signoff/pll.toml pump --corner tt --at mc_seed=1`, schematic, one ngspice at a time on a shared 8-core machine) reported 94 s of ngspice CPU, split as below from the decks' file times.

| Deck | Simulated | Time points | CPU |
|---|---|---|---|
| operating point | | | 3 s |
| null, two copies, 10 reference cycles of 4 ns | 41 ns | 8491 | 56 s |
| comparator stage 1, 7 cycles of 1 ns | 8 ns | 2249 | 10 s |
| comparator stage 2, 8 cycles | 9 ns | 2579 | 11 s |
| comparator stage 3, 12 cycles | 13 ns | 3791 | 15 s |

The run gave null_offset_mv 8.114, gm_ratio 0.9860 and signature_margin_mv 10.302.

## Cause

7801 of the 8491 time points of the null deck lie at its largest step of 5 ps, so its cost follows that step and the number of cycles. The step cannot grow, because the kit's devices stall after a reference edge that follows a long step (see the note on pump bench stalls).

## The settle cycle of each hold level

Each hold level is held for three reference cycles and only the last two are measured. The waveforms of the run above show that the first cycle after a level change is not settled, so it cannot be measured instead. In the mismatch-free copy the hold after the step from -40 mV took three cycles to settle:

| Cycle | Chop state | Held (mV from vmid) | Charge (fC) |
|---|---|---|---|
| 4, first at the new level | even | -12.08 | -0.0253 |
| 5 | odd | -4.79 | -0.0054 |
| 6 | even | -2.77 | -0.0004 |

The line through the settled even cycles gives -0.0123 fC at -12.08 mV, half the charge that cycle 4 drew, so the pump's charge in that cycle does not follow its held voltage. Dropping the settle cycle would move the null and gm, which the pump_null and pump_gm rows read.

## Result

The pump bench is unchanged. The run above took 94 s at tt, 4 % over the budget, and the same run at ss (`--corner ss --at mc_seed=1`, commit 48d3045, whose pump bench is that of e99817f) took 140 s, with null_offset_mv 10.557, gm_ratio 1.0374 and signature_margin_mv 4.784. In the last sign-off run the runs at ff took 3.0 to 6.0 minutes, because the null deck and about one comparator deck in two stall once at 5 ps there (see the note on pump bench stalls). Bringing ff within the budget needs the stalls at the reference edges removed, so that the null deck runs through at 5 ps or above, and that was not done.

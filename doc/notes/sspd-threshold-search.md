# Comparator threshold search centred off the threshold

## What was seen

The pump bench at ff (-40 C, 0.735 V) with seed 4 (schematic) gave no figure. Its comparator search with chop low turned between -30.3 and -21.7 mV in the second stage, so the third stage was centred on -26.0 mV. That stage's inputs then ran from -35.9 to -22.9 mV, and every decision was low. Its repeat one span further on ran from -22.1 to -9.0 mV, and every decision was high. The run stopped, and the comparator was suspected of remembering its earlier decisions (see the note on the comparator's memory).

## Cause

The search, not the comparator. Every decision of the three stages and of the repeat agrees with one threshold between -22.9 and -22.1 mV.

The bench measures each decision's input on the comparator's own nodes, as vs - vhold when the comparator clock crosses mid-supply. It finds the threshold in that measured input, but it centred the next stage's source levels on it, as if the two were the same. The sampler's charge injection and the comparator's start put the measured input 3.4 to 3.8 mV below the source level at ff (about 1.2 mV at tt). The third stage spans ±6 mV in steps of 1.2 mV. The second stage's midpoint lay 3.5 mV below the threshold, which its 8 mV step allows, and the shift from source to comparator added another 3.4 mV, so the third stage ended 0.4 mV short of the threshold. The repeat moved exactly one span, so the threshold fell in the gap between the two runs, and neither run alone held a turn.

The comparator was tested for memory directly with `benches/dev/sspd_history.py` (removed, kept in commit e99817f), which runs the bench's own comparator deck with each test level taken once after a decision driven high (60 mV above) and once after one driven low, and then in a rising and a falling sweep. The levels are 1 mV apart, so a history below 1 mV is not resolved.

| Run (schematic, seed 4) | vhold held through | Chop low, after high / after low | Chop high, after high / after low | Sweeps, rising / falling |
|---|---|---|---|---|
| ff, -40 C | 20 kOhm, as the bench | -22.74 / -22.75 mV | +20.59 / +20.58 mV | not run |
| ff, -40 C | 1 MOhm | -22.98 / -22.94 mV | +19.25 / +19.28 mV | not run |
| tt, 25 C | 1 MOhm | -22.04 / -22.02 mV | +19.25 / +19.27 mV | -22.01 / -22.05 mV and +19.26 / +19.24 mV |

In every case the threshold after a high decision and after a low one lies between the same two levels. The history of about 20 mV reported at tt with seed 4 and a 1 MOhm hold was inferred from a low decision at -29 mV in one search and a high one at -27 mV in the other, which a single threshold near -28 mV also gives.

## Fix

The bench now centres each stage on the source level at which the measured input reaches the previous stage's threshold, interpolated between that stage's own levels (`offsets.applied_level`). A stage that still misses in one chop state is repeated one span over, as before, and that state is judged on the decisions of both runs together, so a threshold between the two spans is found. What the bench measures is unchanged: the threshold of the input on the comparator's nodes. No cell was changed.

## Slope walk at ff

With the settings of the note on the bench stalls, the run at ff with seed 8 stopped in the slope fit. Its last walk moved the sample by 41 mV a step (20.7, -20.0 and then 61.6 and -60.3 mV), so only two samples lay within the 60 mV of the fit. The last walk is now 1 ps instead of 1.2 ps, which keeps at least three samples inside at up to 4e10 V/s. The sampled slope at ff, seed 4, moved from 2.94e10 to 3.02e10 V/s with it, and at tt not at all (1.75e10 V/s).

## Result

The figures of `signoff sim signoff/pll.toml pump --corner CORNER --at mc_seed=SEED -j 1` (schematic) with the bench as it now stands. The CPU time is that of ngspice as the bench prints it. The ss run with seed 1 was made before the last walk became 1 ps.

| Corner | Seed | null_offset_mv | gm_ratio | Thresholds, chop low and high | signature_margin_mv | CPU | Stalls |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 4 | 12.17 | 1.033 | -21.68 and +19.53 mV | 9.87 | 169 s | none |
| ss, 125 C | 1 | 10.56 | 1.037 | -10.10 and +8.66 mV | 4.63 | 145 s | none |
| ss_wire2x, 125 C | 2 | 1.44 | 1.036 | +25.40 and -25.91 mV | 4.77 | 156 s | none |
| ss_wire2x, 125 C | 4 | 16.72 | 0.946 | -19.16 and +17.92 mV | 5.15 | 160 s | none |
| ff, -40 C | 1 | 6.59 | 0.946 | -10.30 and +7.74 mV | 16.39 | 217 s | one comparator deck |
| ff, -40 C | 2 | 1.60 | 0.956 | +24.71 and -25.65 mV | 16.58 | 180 s | one comparator deck |
| ff, -40 C | 3 | 10.14 | 0.988 | +13.74 and -14.20 mV | 16.61 | 338 s | null |
| ff, -40 C | 4 | 10.78 | 1.025 | -22.12 and +19.85 mV | 17.75 | 177 s | none |
| ff, -40 C | 5 | 11.54 | 0.981 | +22.72 and -24.98 mV | 17.20 | 357 s | null and one comparator deck |
| ff, -40 C | 6 | 0.53 | 0.944 | +25.74 and -26.09 mV | 17.05 | 200 s | one comparator deck |
| ff, -40 C | 7 | 11.10 | 1.018 | +4.82 and -6.32 mV | 16.05 | 332 s | null and one comparator deck |
| ff, -40 C | 8 | 3.00 | 0.994 | +18.54 and -17.92 mV | 19.56 | 179 s | none |

Every run gives its figures, and every figure is inside its row. Note that signoff refuses the null of ff seed 6 (0.53 mV) as a figure that seems to lack its unit's prefix, because it lies far below the row's 30 mV, so the row needs `null_offset_mv` listed in the pump bench's `as_printed`.

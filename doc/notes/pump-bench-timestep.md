# Pump bench stalls at the reference edges

## What was seen

The pump bench's decks stopped with "timestep too small" a few tens of ps after a reference edge, with the trouble reported on the reference buffer's input or its middle node. It happened at tt with a largest step of 10 ps and at ff (-40 C) with 5 ps, and it moved when the deck changed in ways that had nothing to do with the reference, such as a new probe. At ff even a largest step of 1 ps stalled once (seed 1, comparator deck), while gear integration at 2 ps ran through.

## Cause

The kit's devices appear to stop converging after a fast edge when the step before it was long, because shortening the step, not any change of tolerance, cured it. A resistor or an inverter between the reference source and the reference buffer made it worse. Separately, the operating point did not converge at ff while vhold floated.

## Fix

The reference source drives the reference buffer's input directly with 30 ps edges. Every deck sets rshunt to 100 GOhm (3.5 pA on a node at mid-supply), which lets the operating point converge and moves a held value by less than 1 mV within a pulse. A deck that stalls is repeated with a largest step of 2 ps, and then with gear integration at 2 ps. Gear damps oscillators, but no oscillator runs in these decks. At ff (-40 C) the comparator decks stall with trap at 5 ps and at 2 ps alike, which is why a run takes longer there.

## Singular matrix at the operating point

The sign-off run stopped the pump bench at tt seed 4 (comparator deck) and at ff seed 1 (null deck, after its repeat 60 mV towards the null) with "'singular' in the log", so neither gave a figure. In both logs ngspice reports "singular matrix: check node ..." once, at the first try of the transient's operating point (a node inside the timing's clk_s pMOS and one inside the pump's side b stack), and then "Dynamic gmin stepping completed", after which the run reached its stop time. The bench took the warning for a failure.

The bench now fails a deck on "aborted", "timestep too small", "error" and "no such vector" in its log, on a non-zero exit and on a run that ends before its stop time. It no longer fails on a singular matrix or a failed gmin stepping that a later step gets past (ss_wire2x seed 6 found its comparator deck's operating point only by source stepping). A failed operating point still logs an error. What the bench measures is unchanged.

A deck that stalls is still repeated with a largest step of 2 ps and then with gear integration, and the later decks of the same kind in a run now start from the setting that the last one needed. At ff the comparator decks stall with trap at 5 ps and at 2 ps, so stages 2 and 3 no longer pay for two failed tries each.

With the chopped pump (ten null cycles instead of seven) a run takes 122 to 160 CPU-seconds at tt and ss, 94 to 157 at ss_wire2x and 140 to 373 at ff, where the null deck still stalls once with trap at 5 ps in some seeds.

## Stalls at ff and the bench's CPU time

At ff (-40 C, 0.735 V) most of a run's time went into stalls. Trap at 5 ps stopped the comparator decks of seeds 4 and 5 just after the first reference edge (near 1.055 ns, with the trouble reported at the reference buffer's middle node, which had settled within 20 uV of ground), and the null deck of seed 1 at 33 ns (at an inverter of the timing). Each stall cost the failed try and then the whole deck at 2 ps, so a run at ff took 140 to 373 CPU-seconds in the last sign-off run against 122 to 159 at tt.

Every deck now sets chgtol to 1e-16, a hundredth of the default, and a deck that stalls is repeated at 3 ps before it falls back to 2 ps and then to gear. A deck that ends before its stop time without a message is treated as a stall too, because ngspice ended two of the trial decks below that way. The deck runs below (schematic, ff, -40 C) chose these settings.

| Deck | Setting | Result | CPU |
|---|---|---|---|
| comparator stage 2, seed 4 | trap, 5 ps | stalls at 1.058 ns | |
| comparator stage 2, seed 4 | trap, 5 ps, chgtol 1e-16 | runs, inputs within 0.2 mV of trap at 2 ps | 17 s (31 s at 2 ps) |
| comparator stage 2, seed 5 | trap, 5 ps, chgtol 1e-16 | stalls at 1.055 ns | |
| comparator stage 2, seed 5 | trap, 3 ps, chgtol 1e-16 | runs | 22 s |
| comparator stage 2, seed 5 | trap, 5 ps, chgtol 1e-17 | runs | 24 s |
| comparator stage 2, seed 5 | gear, 5 ps | runs | 30 s |
| comparator stage 2, seed 5 | trap, 5 ps, xmu 0.4 | ends at 1.2 ns without a message | |
| null, seed 1 | trap, 5 ps | stalls at 33.0 ns | |
| null, seed 1 | trap, 5 ps, chgtol 1e-16 | runs | 105 s |
| null, seed 1 | trap, 3 ps, chgtol 1e-16 | runs | 167 s |
| null, seed 3 | trap, 5 ps, chgtol 1e-17 | runs | 112 s |
| null, seed 7 | trap, 5 ps, chgtol 1e-17 | ends at 11.0 ns without a message | |

The smaller chgtol does not stop every stall. Over seeds 1 to 8 at ff the null deck still stalls in seeds 3, 5 and 7, every time at 37.05 ns, and one comparator deck in about every second run stalls at the first reference edge. A comparator stall costs about 5 s, but a null stall costs most of a null deck and then a null deck at 3 ps, so those three runs take 332 to 357 CPU-seconds and the others 177 to 217, 248 on average over the eight seeds (see the table of results in the note on the comparator threshold search). The null deck's stall is what still keeps ff above the other corners.

## Accuracy at 5 ps

The largest step of 5 ps leaves an error of a few mV in the null at ff, which the integration settings move either way. At 2 ps the figures no longer depend on chgtol.

| Null run, ff, -40 C, seed 4 (schematic) | Null, mismatch-free | Null, seed 4 | gm, mismatch-free |
|---|---|---|---|
| trap, 5 ps | -7.85 mV | +9.24 mV | 2.977 uS |
| trap, 5 ps, chgtol 1e-16 | -3.45 mV | +10.78 mV | 2.993 uS |
| trap, 2 ps | -5.18 mV | +9.86 mV | 2.981 uS |
| trap, 2 ps, chgtol 1e-17 | -5.19 mV | +9.69 mV | 2.977 uS |

This is well inside the row's 30 mV. gm moves by up to 4 % with the setting (seed 1 at ff: gm ratio 0.983 at 2 ps, 0.946 at 5 ps with chgtol 1e-16). The comparator's start kick that the null run prints moves by as much as it is large (-1.66 mV at 5 ps against +0.18 and -0.41 mV at 2 ps, mismatch-free), so it is not resolved at this step. The sampled slope at tt rose from 1.63e10 to 1.75e10 V/s with the smaller chgtol, which agrees with the sampler's own transfer bench (see the note on the sampled slope) and raises the signature by 7 %.

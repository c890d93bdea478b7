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

# Pump bench stalls at the reference edges

## What was seen

The pump bench's decks stopped with "timestep too small" a few tens of ps after a reference edge, with the trouble reported on the reference buffer's input or its middle node. It happened at tt with a largest step of 10 ps and at ff (-40 C) with 5 ps, and it moved when the deck changed in ways that had nothing to do with the reference, such as a new probe. At ff even a largest step of 1 ps stalled once (seed 1, comparator deck), while gear integration at 2 ps ran through.

## Cause

The kit's devices appear to stop converging after a fast edge when the step before it was long, because shortening the step, not any change of tolerance, cured it. A resistor or an inverter between the reference source and the reference buffer made it worse. Separately, the operating point did not converge at ff while vhold floated.

## Fix

The reference source drives the reference buffer's input directly with 30 ps edges. Every deck sets rshunt to 100 GOhm (3.5 pA on a node at mid-supply), which lets the operating point converge and moves a held value by less than 1 mV within a pulse. A deck that stalls is repeated with a largest step of 2 ps, and then with gear integration at 2 ps. Gear damps oscillators, but no oscillator runs in these decks. At ff (-40 C) the comparator decks stall with trap at 5 ps and at 2 ps alike, which is why a run takes longer there.

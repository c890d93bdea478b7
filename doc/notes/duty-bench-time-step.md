# The duty deck stops on its time step

## What was seen

The duty deck (buffer, complement and detector on transistors) stopped at 15.8 ns at tt with a time step too small, with the default tolerances, with gear and a 1 GOhm shunt, and with a PWL input in place of the pulse. The node that ngspice named moved from run to run (the chop source, the clock source, the input source), and a deck that held only the buffer ran through. Adding a single static inverter to the buffer and the detector's RC network was enough to make it stop. These were hand runs of trial decks on the trial buffers (schematic, not committed).

## Cause

Not found. The stop falls on an input edge, and any device added to the deck moves it, so it is a step control failure of the whole deck rather than one node.

## Fix

The bench runs trap with a current tolerance of 0.1 nA (abstol=1e-10), which ran 40 ns of the bench's own deck at tt in 42 CPU-seconds. A relative tolerance of 1e-4 also runs through, at 64 CPU-seconds, and a charge tolerance of 1e-16 C at 107. The bench falls back to the relative tolerance of 1e-4 where a run still stops, and keeps the stopped log beside the new one.

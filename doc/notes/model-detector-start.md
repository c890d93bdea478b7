# Detector runs without an operating point

## What was seen

With the chopped sign comparator in the sampler, the model bench's detector decks stopped before the transient ("Transient op failed, timestep too small", then "trouble with node ref") at ff, -40 C, and then also at tt, 25 C (schematic). ngspice also warned of a singular matrix at the sampler's output latch. At ff the ring deck with its top-level loads stopped once in a while with "Timestep too small" at a 2 ps maximum step, at node band0.

## Cause

The sign comparator's output latch has two stable states and no preferred one, and the operating-point search does not settle it. A `.ic` on the latch nodes did not help. The ring decks stall at one maximum step and run at another, as other ASAP7 decks do.

## Fix

A detector deck whose operating point fails is run again from rest (`uic`), with vmid preset to the level that the bias cell alone gives at its operating point, so that the sampler's reference does not have to charge its 2 pF from zero. The first cycle of each sweep is already dropped, and the pump's fit drops two. Every deck of the model bench also carries a short list of maximum steps, and a deck that stalls on a step too small is run again at the next one. Any other failure still stops the bench.

## Result

The model bench ran at ff and tt with these fallbacks; see the figures in the bench's output. The fallback is announced in the output whenever it is taken.

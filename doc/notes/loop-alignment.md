# Start of the lock run 9 ps short of its phase error

## What was seen

The loop bench trims the preset voltage on the whole deck, then moves the reference so that the first sample after the loop is released lies 30 ps from its crossing. In the first transistor run at tt (loop bench run by hand with 3 reference cycles, schematic) the first sample came out at 20.8 ps instead of 30 ps.

## Cause

While the preset switches hold vctrl, the pump still drives its current into vctrl through them. A few hundred nanoamperes through the switches' on-resistance move vctrl by about a millivolt, which is 0.1 % of frequency and about 8 ps over the 8 ns before the release. The current depends on the sampled error, so it changed when the reference was moved.

## Fix

A second short run with the trimmed preset and the moved reference measures the error again, and the reference is moved by what is left. The trimmed frequency no longer changes between the two runs, so one correction is enough.

## Result

In the loop bench at tt (`signoff run` on commit 0548fb6, schematic) the check run moved the reference by 9.2 ps, and the lock run's first sample lay 30.7 ps from its crossing.

## Later change

To hold the lock run to its CPU budget, the loop bench now aligns once and drops the check run. The lock run therefore starts a few picoseconds from its aim, and the agreement with the model uses the first error that the lock run itself measures as the step.

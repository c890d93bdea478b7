# Lock runs that walk off after one trim

## What was seen

In `.ci/run` on the repaired blocks (loop bench, schematic, 36 reference cycles from a step of about 10 ps) the sampled error walked away at every corner that ran: from 3 to 27 ps at tt, from -3 to -30 ps at ss and from -6 to -62 ps at ss_wire2x, while vctrl moved by less than 1 mV. The lock error over the last 20 cycles was 5.79 ps at tt (3.04 ps with the first-cut blocks), 26.8 ps at ss and 30.3 ps at ss_wire2x, with no escapes.

## Cause

The model's ring fit runs the ring with the loads that its load cell keeps, which leave out the divider's input on p0, so its preset is 0.2 % (tt) to 0.9 % (ss_wire2x) off the whole deck. One trim on the whole deck, with the model's K', leaves a frequency error of about 3e-4 to 4e-4. The pump's charge saturates near 0.2 fC a cycle, which moves vctrl too little to pull that error in within the run, so the phase walks while the pump sits at its limit. The first-cut loop had a second alignment run that measured the error again.

The tt alignment run of the same `.ci/run` shows a second part. Its p0 edges give 4.7888 GHz from 1.5 to 8 ns but 4.7903 GHz from 5 to 8 ns, and 4.7855 GHz in the 6 ns after the release with vctrl within 1 mV of its preset. The ring, started from rest, is still settling at the release, so the held frequency that the trim uses is 3e-4 to 1e-3 off the frequency that the loop then meets.

## Fix

Not made in this run. The trim must leave less than about 1e-4: start the ring's starved rail at its operating point or release later, measure the held frequency only just before the release, take the divider's input into the model's ring loads so that the preset starts closer, or measure again after the trim. A pump with a wider saturated charge would also widen the pull-in.

## Result

Open: lock_typical, lock_every_corner and model_agreement are listed in `signoff/pending`.

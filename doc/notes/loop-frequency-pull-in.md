# Lock runs that walk off after one trim

## What was seen

In `.ci/run` on commit 4cc2676 (loop bench, schematic, 36 reference cycles from a step of about 10 ps) the sampled error walked away at every corner that ran: from 3 to 27 ps at tt, from -3 to -30 ps at ss and from -6 to -62 ps at ss_wire2x, while vctrl moved by less than 1 mV. The lock error over the last 20 cycles was 5.79 ps at tt (3.04 ps with the first-cut blocks), 26.8 ps at ss and 30.3 ps at ss_wire2x, with no escapes.

## Cause

The pump's largest correction is small. Its charge saturates near 0.2 fC a cycle, and through the filter resistor that moves the ring's phase by at most about 0.9 ps a reference cycle at tt. A frequency error of 3e-4 walks 1.2 ps a cycle, so the loop cannot hold it, and the alignment has to leave less than about 1e-4. Four things kept the one trim from doing so.

- The band plates. The open band switches leave their plates floating, and the deck started them from rest. They settle over tens of nanoseconds, and the ring's frequency at a fixed vctrl rose by 6e-4 over the first 25 ns after the release at ss (a 32 ns run of the lock deck by hand, schematic), while the smallest plate of one bank rose from 0.455 to 0.487 V on average. The model's ring fit measures over about 1.6 ns, before its plates settle, and reads the whole deck 0.25 % (tt) to 0.8 % (ss_wire2x) fast.
- The held vctrl. The pump drives its current into vctrl through the preset switches during the hold, which leaves vctrl up to 0.8 mV off the preset, about 4e-4 of frequency, while the filter's zero node stays on it. After the release vctrl settles onto the zero node.
- A kick. The logic's first change of the mux codes, one reference cycle after the divider starts, shortens one ring period by about 2.5 ps. The trim measured the frequency over a window that held it.
- The model's K'. One trim of up to 0.8 % with a K' that is 10 to 20 % off leaves 1e-3.

## Fix

The alignment in `benches/loop.py` now takes two runs of the whole deck with the preset held, and the hold lasts 10 ns.

- Each run starts the band plates and vmid from the levels that the run before it ended with, the first from the model's start levels. A plate's start level comes from a line fitted through the plate and its stage node over the last nanosecond, taken at the node's start level. A first form that took the plate's lowest or highest level started the ring 2.5e-3 fast at ss.
- The logic leaves reset at 0.5 ns, so that the codes already step, and the kick falls, before the frequency is measured.
- The held frequency is taken over the last two reference cycles of the hold, with any period more than 0.5 ps off the median left out (`measure.steady_frequency_hz`), and moved by K' from vctrl's mean over those cycles to the zero node's level at the release (`measure.time_average`).
- Every trim uses the model's K'. A K' measured between two runs of the whole deck came out between 0.05 and 0.7 /V where the model gives 0.53 to 0.65 /V, because the frequency reading scatters by about 1e-4 from run to run, which is as much as a trim of a few hundred ppm moves it.
- A third run was made only when the second trim could leave more than 5e-5 with K' 25 % off. It has since been dropped to hold the bench's CPU time, and the second trim goes into the lock run unconfirmed, whose own hold measures what is left. At ss the third run had confirmed +32 ppm after a trim of -729 ppm (`signoff sim signoff/pll.toml loop --corner ss` on commit a1f19b0, schematic).
- The lock run starts from the levels that the last alignment run ended with.

The lock run's length now comes from the model's stepped response less its response without the step (`measure.settling_cycles`), so that the fractional ripple that both carry does not hold the count at its upper clamp. On N = 19.1875 the model still needs the full 16 cycles.

## Result

By hand on the decks of the `.ci/run` above (schematic, 12 reference cycles after the release), the bench as committed left -181 ppm at ss, -186 ppm at ss_wire2x and +54 ppm at tt before its last trim. The sampled error then stayed between -3.4 and -6.5 ps at ss, -5.5 and -14.1 ps at ss_wire2x and -2.6 and 4.8 ps at tt, moving towards the model's null (-12.1, -17.9 and -7.4 ps) rather than walking off. In the `.ci/run` on commit 36540f7 (loop bench, schematic, 36 cycles) the lock error over the last 20 cycles was 4.06 ps at ss and 3.56 ps at ss_wire2x, within the row, and 6.19 ps at tt, where the sampled error settled from 12 ps to about -10.8 ps, 3 ps past the model's null, and was still moving early in the window.

The loop's frequency pull-in is narrow by design. Near lock the proportional path corrects about a tenth of the error each cycle, so a frequency error of 2e-4 already holds the phase 8 ps off the null while the integrating path takes it up, and 4e-4 reaches the edge of the detector's range. The FLL covers larger errors in a cold start.

# Hold measuring the ring's frequency before the ring has settled

## What was seen

In the lock run at tt (the hand run of the note on the loop's CPU time, commit ff468f9, schematic) the sampled error fell steadily from +1.2 ps after the release to -65 ps after 43 cycles, about 1.1 ps a cycle, while the held preset had been trimmed to within 1 ppm of the channel. vctrl first rose for four cycles and then fell by about 1 mV, so the loop pulled in the right direction, but too slowly.

The ring's frequency over 8 ns windows of the same run:

| Window from | 2 ns | 6 ns | 10 ns | 14 ns | 20 ns | 30 ns | 50 ns | 80 ns | 120 ns | 160 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| Frequency against the channel | -53 ppm | +716 ppm | +687 ppm | +840 ppm | +996 ppm | +878 ppm | +655 ppm | +415 ppm | +243 ppm | +323 ppm |
| Mean vctrl | 0.34971 V | 0.34954 V | 0.34958 V | 0.34965 V | 0.34972 V | 0.34968 V | 0.34916 V | 0.34888 V | 0.34878 V | 0.34871 V |

## Cause

The alignment measures the held frequency over the last 8 ns of the 10 ns hold, from 2 to 10 ns. The ring was still settling from its start then: at the same vctrl its frequency rose by about 750 ppm between the first window and the second, and by about 1000 ppm by 20 ns. The band plates are held with a 4 ns time constant and start from the levels of the floating plates, and the interpolator's plates start at 0 V, so the start levels are not the held ones. The trim therefore aimed at a frequency that the ring left soon after, and the loop met a frequency step of about 900 ppm at its release. At its saturated charge the pump corrects only about 200 ppm through the filter resistor, so the phase slewed.

## Fix

The band plates of the ring and the interpolator now start where their holds settle them, from one rule in `wachi/startup.py` that the loop bench, the model's ring fit, the pidtc bench and the noise decks share. A closed switch's plate starts at vdd, and an open one follows its node through 0.88 of the node's swing with its peak 0.16 V above vdd. These figures come from a hand run of the second alignment deck of the run above, extended to 30 ns with the plates saved (schematic, tt, band 53):

| Window from | 1 ns | 3 ns | 6 ns | 10 ns | 14 ns | 20 ns | 25 ns |
|---|---|---|---|---|---|---|---|
| Ring frequency against the channel, old start levels | -2015 ppm | -34 ppm | +690 ppm | +669 ppm | +627 ppm | +1024 ppm | +846 ppm |

The open ring plates there rose from a mean of about 0.46 to 0.55 V in their first 2 ns to about 0.62 V after 10 ns, and swung between about 0.40 and 0.87 V. The frequency over single reference cycles still moves by about 200 ppm from cycle to cycle, as the codes change the quadrant, so the hold keeps measuring over two cycles.

## Result

With these start levels the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt` on commit a1f19b0, schematic) held the ring within 24 ppm of the channel after one trim, and its lock run's hold left it 12 ppm off. The sampled error then moved about 0.26 ps a cycle over the lock window, against 1.1 ps before, and the lock row was met (4.70 ps). The error still does not settle, because the loop corrects more slowly than the model (note on the loop correcting its phase step more slowly than the model).

The same rule does not describe the plates at ss. The model's short ring runs, which start from it, read the held whole deck 2721 ppm fast at tt, 13090 ppm at ss and 12034 ppm at ss_wire2x in the first alignment runs of the same runs, against 3374, 781 and 350 ppm slow with the former start levels (`.ci/run` on commit 5cf4ced). The alignment trims this away, but the model's tuning for the cold start needs plates settled at every corner (`model:ring_plates` in `signoff/pending`).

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

Not made yet. The start levels of the ring's and the interpolator's plates and of the starved rail should be those that the holds settle to, so that the ring starts settled, or the hold must last until the plates have settled (about 30 ns) and measure over its end only. Either must be checked against the frequency over windows as above before the lock rows are judged again. The lock rows stay open in `signoff/pending`.

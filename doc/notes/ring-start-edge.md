# Extra edge at the ring's start

## What was seen

The first run of the ring bench with five vctrl points, on an earlier sizing of the footer and bank (ff, -40 °C, schematic), reported a K' ratio of 6.86 in band 23, while the band that holds 4.797 GHz gave 1.5. The five frequencies of band 23 (3.262, 3.332, 3.496, 3.677 and 3.819 GHz) did not lie on a smooth curve. The periods of its run at vctrl = 0.2 V after the start were 37.8, 296.2, 311.8 and 311.6 ps.

## Cause

Stage 0 starts in conflict, and in some bands p0 crosses twice within the first stage delay. The bench skipped only the first rising edge, so the unsettled period that follows the extra edge (1.6 % short here) entered the mean. The error differed from one vctrl point to the next, and the differences that give K' magnified it.

## Fix

The bench now takes the frequency over the last two periods of each run, at least one edge in. The runs are 3.4 periods long, so those two periods start after the extra edge when there is one.

## Result

Recomputed from the same waveforms, the worst ratio at ff and -40 °C fell to 1.54, and every band that serves the range lies between 1.4 and 1.54. The settled periods of band 23 agree within 0.07 %.

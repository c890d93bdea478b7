# Uneven band steps at the slow corner

## What was seen

The first bank had binary capacitors of 0.34 fF to 10.88 fF per stage node on switches of 1, 1, 1, 2, 4 and 8 fins, and the control footer tuned each band by about 10 %. At ss and 125 °C the ring bench gave an overlap of 19.3 %, below the specification's 20 %. Band 62 to band 63 stepped by 8.0 % against a tuning of 9.5 %, while band 59 to band 60 stepped by only 0.4 %. Fitted to the band table, the bits removed 1 : 1.8 : 2.9 : 6.7 : 15.0 : 32.1 times the least significant bit instead of binary weights.

## Cause

Two effects made the bits unequal:

- A closed switch in series with its capacitor forms an RC of about 30 ps for bits 2 to 5 at ss, but only 10 ps for bit 0. At 5 GHz a 30 ps series resistance keeps little more than half the capacitance, so the larger bits acted small near the top band and the small bits dominated the steps there.
- An open switch leaves its capacitor in series with the switch node, which carries the fixed 0.15 fF wire load and the drain. That hides a larger share of a small capacitor than of a large one.

## Fix

- Switch fins now follow the capacitor (1, 1, 2, 4, 8 and 16 fins), so bits 1 to 5 share one RC and lose the same share.
- The two smallest capacitors are sized up from binary against the wire load (0.45 fF, 0.88 fF, 1.54 fF, 2.81 fF, 5.35 fF and 10.6 fF).
- The control footer grew from 2 × 12 to 2 × 16 fins, which raises the tuning of each band to between 11.8 and 14.4 % at ss, so a top step of 8 % still leaves a wide overlap.

With these changes the same bench at ss and 125 °C gives an overlap of 35.0 % (band 62 to 63, a 7.9 % step against 11.8 % tuning), and 5.42 GHz at the top of band 63.

The bank was later reweighted when the ring was scaled for power, as described in the note on the ring's gain collapse and power.

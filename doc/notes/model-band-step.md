# Channel out of reach of its mid-window band at ss_wire2x

## What was seen

The model bench at ss_wire2x (`signoff sim signoff/pll.toml model --corner ss_wire2x`, 125 C, schematic) stopped at N = 19.1875. The band search picked band 59, the highest band at or below 4.797 GHz at mid-window (4.425 GHz at 0.3325 V, band 60 giving 4.842 GHz), and band 59 reached only 4.772 GHz at the top of the window (0.465 V).

## Cause

The bands of the ring as it stands step by 9 % near the top of the range at ss (band 59 to 60), more than a band tunes above mid-window. A channel just below a band boundary then lands in a band that cannot reach it. The loop handles this in the sequencer, which steps one band when vctrl leaves its window during the FLL, but the model's fit stopped instead.

## Fix

The ring fit now moves one band towards the channel when the secant search places vctrl outside the window, as the sequencer does, and says so in the bench's output. It moves only once, so a channel that no neighbouring band reaches still fails.

## Result

The same bench at ss_wire2x then stepped from band 59 to band 60, locked N = 19.1875 at 0.317 V, and gave 5.97 MHz of bandwidth and 0.77 dB of peaking there (model). The step remains a matter for the ring: where a band step is larger than a band tunes above mid-window, start-up needs the sequencer's band step.

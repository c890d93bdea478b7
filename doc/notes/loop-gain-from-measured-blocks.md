# Loop gain taken from the measured blocks

## What was seen

The loop was first sized for a relative ring gain K' of 0.33 /V and a sampled slope of 2e10 V/s. The ring's own bench then gave K' of 0.73 /V at 4.797 GHz (tt), and the interpolator's sweep gave a slope of 1.4e11 V/s at its output with the 14-fin output stage. Together these would have put the crossover near 60 MHz, a quarter of the reference rate, and the detector would have been linear over only +-2.5 ps, so that a 30 ps start would slew at the pump's limit for most of the run.

## Cause

The ring is starved lightly on a 2 x 16 fin footer, which gives 12 to 17 % tuning a band instead of about 10 %. The interpolator's last stage was sized for a sharp edge into the sampler, which the loop does not need.

## Fix

The interpolator's last two stages were cut to 3 and 6 fins, which brings the sampled slope near the 1.75e10 V/s that the detector bench measured with a 6-fin driver, so the detector stays linear over about +-17 ps. The pump's degeneration resistor went from 395 kOhm to 860 kOhm, which halves gm to about 2.1 uS and puts the crossover near 5.5 MHz with the measured K'. The change was made before the transistor blocks were put into the loop, so no transistor run failed on it.

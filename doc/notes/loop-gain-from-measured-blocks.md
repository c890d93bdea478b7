# Loop gain taken from the measured blocks

## What was seen

The loop was first sized for a relative ring gain K' of 0.33 /V and a sampled slope of 2e10 V/s. The ring's dev deck (`benches/dev/ring_tt.sp` (removed, kept in commit e99817f), tt, schematic) then gave K' of 0.73 /V at 4.797 GHz, and the interpolator's tap sweep (`benches/dev/pidtc_taps.py` (removed, kept in commit e99817f), tt, schematic) gave a slope of 1.4e11 V/s at its output with the 14-fin output stage. Together these would have put the crossover near 60 MHz, a quarter of the reference rate, and the detector would have been linear over only +-2.5 ps, so that a 30 ps start would slew at the pump's limit for most of the run.

## Cause

The ring is starved lightly on a 2 x 16 fin footer, which gives 12 to 17 % tuning a band instead of about 10 %. The interpolator's last stage was sized for a sharp edge into the sampler, which the loop does not need.

## Fix

The interpolator's last two stages were cut to 3 and 6 fins, which brings the sampled slope near the 1.75e10 V/s that the detector's transfer deck (`benches/dev/sspd_transfer.sp` (removed, kept in commit e99817f), tt, schematic) measured with a 6-fin driver, so the detector stays linear over about +-17 ps. The pump's degeneration resistor went from 395 kOhm to 860 kOhm, which halves gm to about 2.1 uS and puts the crossover near 5.5 MHz with the measured K'. The change was made before the transistor blocks were put into the loop, so no transistor run failed on it.

## Result

In the whole transistor loop at tt (loop bench, `signoff run` on commit 0548fb6, schematic) the saturated detector moved the phase by about 1 ps a reference cycle, half the design figure, and the loop crossed the lock point after 20 cycles, overshot to about -10 ps of sampled error and held there. The lock error over the last 20 cycles was 3.04 ps. The loop gain is therefore lower than designed, which the model will have to show.

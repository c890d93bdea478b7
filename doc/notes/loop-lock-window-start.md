# The lock window's start at ss_wire2x

## What was seen

The loop bench starts its 20-cycle lock window 16 cycles after the release, where the model settles its -5 ps step to a tenth at every corner. At ss_wire2x the sampled error still drifted by 0.0345 ps a cycle over that window (`signoff sim signoff/pll.toml loop` on commit 1b64009 and the `.ci/run` on commit b4c2c7b, schematic), against the drift row's 0.02.

## Cause

The step's fast part decays with a time constant of about 7.5 cycles, and at ss_wire2x, the narrowest loop (6.7 MHz), its tail is still falling at cycle 16. The model's step response, fitted at each corner from the block runs that the loop bench makes, drifts over the same window by the amounts below (model, read from the fits of the `.ci/run` on commit 1c423c1 out of its run store by a hand probe that runs `model.fit` and `phase_step` as the loop bench does):

| Window from cycle | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|
| 14 | -0.0026 | +0.0431 | +0.0479 | -0.0087 |
| 16 | -0.0114 | +0.0224 | +0.0270 | -0.0125 |
| 17 | | +0.0142 | +0.0186 | |
| 18 | -0.0149 | +0.0073 | +0.0115 | -0.0127 |
| 19 | | +0.0016 | +0.0056 | |
| 20 | -0.0150 | -0.0029 | +0.0008 | -0.0115 |

At tt and ff the model undershoots and its drift stays near -0.012 to -0.015 ps a cycle for many cycles, within the limit, while at ss and ss_wire2x it falls through zero between cycles 19 and 21. At ss_wire2x the transistors' drift over the window from cycle 16 (0.0345) is what the model gives about one cycle earlier (0.0368 from cycle 15), so their tail lags the model's by about a cycle.

## Fix

The window starts at 16 as before where the model drifts by less than three quarters of the limit over it. Where it drifts more, the window starts one cycle past the first start from which the model's drift is below that share, for the transistors' lag, and at most 28 cycles after the release. With the fits above this keeps 16 at tt and ff, so the longest run, ff, does not grow, and starts the window at 18 at ss and 19 at ss_wire2x, which adds 8 and 12 ns to those lock runs. A share of one half was tried on the same fits and dropped, because the undershoot at tt (-0.0114 from cycle 16) would have moved the window there to cycle 26 for a drift that already meets the row.

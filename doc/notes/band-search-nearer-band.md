# Band search ending on the nearer band

## What was seen

The cold start missed 3 µs at ss_wire2x on two of the model bench's channels: 3.200 µs on N = 19.1875 and 3.212 µs on N = 19.1875 + 2^-12, while every other corner and channel met it (the model bench within a `.ci/run` on commit 5ee0a3b, model with the RTL in Icarus; that run was stopped once its model bench and three of its four loop runs had ended, because this change was ready). The case's record (`LOGIC_TRACE` of `benches/logic_bench.py --module cold_start` on the parameters that this model bench wrote at ss_wire2x) shows, counted in reference cycles after enable:

| Cycles | Event |
|---|---|
| 40 to 255 | the search tries bands 32, 48, 56, 60, 62 and 61 and ends in band 60, which runs at 4.686 GHz at the preset, 2.3 % below the channel's 4.797 GHz; band 61 ran at 4.857 GHz, 1.25 % above it |
| 256 to 663 | the helper loop carries vctrl from 0.3325 V to 0.3705 V; the ring overshoots to 0.57 % fast near cycle 336 and then creeps back with a time constant of about 90 cycles, as the filter's zero node follows |
| 658 | hand-over, with the sampler 59 ps from its null |
| 800 | lock within 5 ps held (3.200 µs) |

At ss the same channel ends in band 60 too, but only 0.66 % below the channel at the preset, and the hand-over comes at cycle 526.

## Cause

The search keeps a band bit only while the ring is too slow, so it ends on the highest band below the channel, and the ring starts the helper loop up to a whole band step slow: 3.6 % at ss_wire2x in band 60. The helper loop is overdamped at ss, so after its first swing it approaches the channel on the filter's zero (R1·C1 near 0.4 µs), and the time to come inside the lock-in range grows with the log of the starting error. The band step is largest at ss and ss_wire2x (up to 5.1 % at the top bands in the ring bench), which is where the start was slowest.

## Fix

The last rejected step of a binary search always tried the band above the one that it ends on (it is the step at the lowest clear bit of the result, and every bit below that one is set), and the band that it ends on was the last one kept. Both counts are therefore in hand when the six steps end. `rtl/band_search.sv` now takes the band above when the mean of the two counts lies below the channel, 10·(c_low + c_high) < 64·N, and so ends on the nearer of the two bands that bracket the channel, at no cost in cycles. A zero count (a divider above its speed) gives no count for the band above, and the band below is kept. The largest error at the preset falls from one band step to half a step, plus the count's resolution of 10/(32·N).

## Result

`benches/logic_bench.py --module cold_start` on the parameters that the model bench wrote at each corner in that run on commit 5ee0a3b (model with the RTL in Icarus); the figures before the change equal those that its model bench printed.

| Channel | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|
| N = 10.0625 | 2.260 µs, unchanged | 2.848 µs, unchanged | 2.720 µs, unchanged | 2.676 µs, unchanged |
| N = 19.1875 | 2.172 µs, unchanged | 2.492 µs, unchanged | 2.800 µs (band 61), from 3.200 | 2.172 µs, unchanged |
| N = 19.9375 | 2.300 µs (band 54), from 2.512 | 2.508 µs, unchanged | 2.960 µs, unchanged | 2.180 µs (band 40), from 2.316 |
| N = 19.1875 + 2^-12 | 2.236 µs, unchanged | 2.560 µs, unchanged | 2.864 µs (band 61), from 3.212 | 2.172 µs, unchanged |

At ss_wire2x on N = 19.1875 the helper loop now starts in band 61 at 1.25 % fast, undershoots to 0.29 % slow near cycle 352, and hands over at cycle 618. The two channels that the bench does not run, run on the same parameters with a case file outside the project, gave N = 10 + 2^-12 at 3.592, 3.452, 2.732 and 3.612 µs (tt, ss, ss_wire2x, ff), unchanged, and N = 19 + 65535/2^16 at 2.880 µs at tt (band 54, from 2.716), 2.712 at ss and 2.696 at ff, and at ss_wire2x it still never comes within 5 ps in 4 µs, as before.

## What it changed elsewhere

The logic bench's case whose search ends one band off places its channel 0.8 of a band step above the middle of band 40 on bands narrowed to 1.25 band steps, beyond band 40's reach. The search now ends in band 41 directly, so the case's check that the search ends in band 40 fails, and the band step after the search (R5) is no longer reached by any case. In band 41 the case still declares lock only at 3.93 µs with 12.82 ps of lock error (`python3 benches/logic_bench.py band_one_off`, model), because K' of 0.12 /V on the narrowed band slows both the helper loop and the sampling loop (note on the band step and the helper loop's damping). The case stays in as a listed miss.

The flow's estimate for the logic rose from 2.00 mW, 1578.1 µm² of die and 626.1 µm² of cells (the flow bench of that run on commit 5ee0a3b) to 2.72 mW, 1660.6 µm² and 659.9 µm² (the flow bench of the `.ci/run` on commit 5fe8dcf), with the search's two count registers and their compare; the setup slack at the slow Liberty corner went from 0.137 to 0.142 ns, and the hold slack stayed at 0.020 ns.

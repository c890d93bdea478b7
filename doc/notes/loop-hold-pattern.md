# Hold reading two cycles of a four-cycle pull

## What was seen

With the 18 ns hold read over its last two reference cycles, the lock runs met a frequency step of about 100 ppm that the alignment did not see, and the sampled error drifted by 0.089, 0.103 and 0.122 ps a cycle at tt, ss and ss_wire2x over the lock window (`.ci/run` on commit 5904230, schematic). The note on the loop correcting its phase step more slowly than the model traces this to the codes pulling the ring in a pattern of four reference cycles (about +240, +130, +10 and -90 ppm at tt), of which the two cycles read gave a mean 100 ppm below the mean of all four.

## Cause

The alignment read the held frequency over half of the pattern. It also left out every ring period more than 0.5 ps from the median, a rule kept from the time when the logic's first code change fell inside the hold. The loop meets the mean of every period, kicked ones included.

## Fix

The hold now runs 26 ns and is read over its last four reference cycles (10 to 26 ns), past the ring's start-up of about 8 ns, with every period kept (`wachi.measure.mean_frequency_hz`). This adds 8 ns to each of the three runs of the loop bench.

## Result

`signoff sim signoff/pll.toml loop --corner X` on commit b065896 (schematic, lock window 12 cycles after the release):

| Figure | tt | ss | ss_wire2x |
|---|---|---|---|
| Held frequency, first alignment run | +2914 ppm | +13626 ppm | +12517 ppm |
| Held frequency, second alignment run | -34 ppm | -807 ppm | -494 ppm |
| Held frequency, lock run | -1 ppm | -50 ppm | -18 ppm |
| phase_error_ps | 0.973 | 1.234 | 1.121 |
| drift_ps_per_cycle | 0.0047 | 0.0188 | 0.0405 |
| ref_spur_dbc | -56.4 | -55.1 | -55.4 |
| power_mw | 4.199 | 3.045 | 3.093 |
| escapes | 0 | 0 | 0 |
| CPU of the lock run | 1411 s | 1242 s | 1235 s |
| CPU of the bench | 2254 s | 2012 s | 2001 s |

The drift fell by a factor of 3 to 19. What is left at ss_wire2x is the tail of the -5 ps step itself. Less its settled pattern, the sampled error there decayed from -3.23 ps with a time constant of about 7.5 cycles and still stood at -0.77 ps 12 cycles after the release, where the lock window began, so pairs of samples 16 cycles apart rose by 0.048 to 0.031 ps a cycle over the window. The model had predicted more than the 12 cycles that the bench allowed.

## Where the lock window starts

With the comparison less the settled patterns (note on the model's agreement) and the lock window 20 cycles after the release, the same three corners ran again (`signoff sim signoff/pll.toml loop --corner X` on commit a7c8623, schematic):

| Figure | tt | ss | ss_wire2x |
|---|---|---|---|
| phase_error_ps | 0.992 | 1.197 | 0.966 |
| drift_ps_per_cycle | -0.0227 | -0.0209 | 0.0036 |
| agree_pct | 6.3 | 11.1 | 6.4 |
| CPU of the bench | 2580 s | 2280 s | 2330 s |

The drift changed sign at tt and ss. Less its settled pattern, the response there crosses zero about 14 cycles after the release and rises to +0.4 to +0.5 ps by cycle 22, the model's response doing the same (+0.2 to +0.4 ps). That is the hump of a loop with a zero: the step charges the filter's integrating capacitor, which then gives the charge back with the zero's time constant of about 72 cycles. The drift over a window is the mean rise between samples 16 cycles apart in it, and from these runs it comes out as follows against the cycle at which the window starts:

| Window starts at cycle | 12 | 14 | 16 | 20 |
|---|---|---|---|---|
| tt | +0.0047 | -0.0088 | -0.0163 | -0.0227 |
| ss | +0.0149 | +0.0004 | -0.0103 | -0.0209 |
| ss_wire2x | +0.0371 | +0.0234 | +0.0141 | +0.0036 |

The fast part of the response has a time constant of about 7.5 cycles at ss_wire2x, so the lock window now starts at most 16 cycles after the release, past twice that time, where the drift stays within 0.02 ps a cycle at the three corners with the least margin at tt. The ss run held a frequency step of -50 ppm, because the model's K' left the second trim 6 % short, and the alignment now trims from the second run on by the K' that its last two holds measured.


With the trim from the measured K', the ss run of the same bench on commit 68a6edd (`signoff sim signoff/pll.toml loop --corner ss`, schematic, lock window still at 20 cycles) measured K' at 0.634 /V against the model's 0.598 /V, and its lock run's hold lay -0.7 ppm from the channel, against -50 ppm before. The response then decayed without the hump, with a drift of +0.0030 ps a cycle, a lock error of 1.03 ps and an agreement of 7.2 %. Taken from its samples, a window starting at cycle 16 gives +0.0116 ps a cycle.

# Band step and the helper loop's damping

## What was seen

The logic bench's case where the search ends one band off (R5) still misses after the divider alignment (note on the FLL start reading a fast ring as late). `python3 benches/logic_bench.py` on commit 5d88923 (RTL in Icarus around the model's typical fit, model) gives these events, counted in reference cycles after enable (the case's `LOGIC_TRACE` record).

| Cycles | Event |
|---|---|
| 251 | the search ends in band 40, which reaches 3.2660 GHz at the top of the window, below the channel N = 13.111038 (3.2778 GHz) |
| 252 to 256 | ALIGN, then FLL from cycle 257 with the ring 2.1 % slow |
| 257 to 549 | the FLL drives Vctrl from 0.35 V to the top of its window, with the PFD slipping cycles |
| 550 to 582 | band step to 41, 25 cycles of preset and ALIGN, with the ring 0.53 % fast at the preset |
| 583 to 1767 | FLL: the drift falls through zero at cycle 741, reaches -0.27 % at 894 and +0.11 % at 1294, and rings with a period of about 800 cycles |
| 1767 | hand-over at -0.039 % |
| 1850 | lock declared (7.40 µs), lock error 13.3 ps at the end of the case |

The budget gives the band search 0.9 µs, the FLL 0.6 µs, one band step and FLL again 0.4 µs and the sampling lock 0.4 µs, so this case would have to lock by cycle 650. The FLL before the band step alone takes 293 cycles, and the FLL after it more than 1100.

## Cause

The case narrows every band to 1.25 band steps over the Vctrl window, the least overlap that the range allows, so K' falls from 0.68 /V to 0.12 /V in band 40 at tt. The helper loop is a charge-pump loop on the sampling loop's filter, and with the FLL pump's 4.72 µA (fitted at tt) and N = 13.1 a hand estimate gives a natural frequency of about 0.35 MHz and a damping near 0.33 at that K', against about 0.8 MHz and 0.75 on a band of full width at N = 10. Both scale with the square root of the pump current times K'. The ringing that follows the band step, and the 293 cycles that the pump takes to carry Vctrl across the window in a band that cannot reach the channel, are set by the FLL pump's current, which no rule of the logic can change. No hand-over rule helps either, because the drift first comes inside 0.05 % near cycle 741, which leaves only 100 cycles for the centring, the 64 clean cycles of lock detection and the sampling loop's pull-in.

## Fix

None in the logic. The divider alignment took away the wrong-way start after the band step (the ring went from 0.53 % to 0.91 % fast before), which shortened the lock from 7.92 to 7.40 µs. The case needs a stronger FLL pump, about four times the current for twice the damping and bandwidth on the narrowest band, or a filter of its own for the FLL, and it stays listed as a miss until that is built.

## With the balanced hand-over

With the band-weighted helper pump the case locked at 4.40 µs with 14.7 ps of lock error (commit c37cac8). The hand-over that also waits for a balanced late count (note on Vctrl stepping to the zero node at the hand-over) gives lock at 4.66 µs with 10.76 ps (`python3 benches/logic_bench.py` on commit 1dd8ee9, model). Its `LOGIC_TRACE` record shows the cause unchanged. Counted in cycles after enable, the FLL in band 40 runs from cycle 257 to the band step at cycle 393, and in band 41 the helper loop starts at cycle 425 with the ring 0.53 % fast, crosses the channel near cycle 535, undershoots to -0.23 % near cycle 646 and overshoots to +0.07 % near cycle 958 (means over 16 cycles). The zero node passes the channel's Vctrl near cycle 617, but the divider edge is then about 0.93 ns early and the ring 0.21 % slow, so no test of the late count can see it. The hand-over comes at cycle 1081, and the case still needs the stronger pump or the FLL's own filter given above.

# FLL start reading a fast ring as late

## What was seen

In the logic bench (`LOGIC_TRACE=... python3 benches/logic_bench.py cold_start_10_0625 band_one_off` on commit b065896, RTL in Icarus around the model's typical fit, model) the FLL drove a fast ring faster at its start. On N = 10.0625 the band search ended in band 30 with the ring 2.9 % fast at the preset (2.5887 GHz). The FLL then read every divider edge 2 ns or more late and raised the ring to 2.6097 GHz (3.7 % fast) by cycle 270 after enable, before it turned and undershot to 0.5 % slow. The drift stayed outside 0.05 % until about cycle 520, the hand-over came at cycle 555, and the lock error at 3 µs was 9.27 ps. In the case where the search ends one band off, the ring came out of the band step 0.53 % fast, and the FLL first drove it to 0.91 % fast.

## Cause

The PFD has no reset, so while the divider is held it waits in its UP state, and the first divider edge after the release closes that stale pulse. The first count ends about one reference period after the release, which for a fast ring is just before the next reference edge. The PFD then pairs every divider edge with the reference edge before it and reads the edge almost a whole period late, so the FLL with its dead zone bypassed pumps up until the edge has slipped back past the reference edge, about 1/ε cycles for a ring ε fast. A slow ring is read with the right sign. The transistor divider's first count, which is 3.4 to 8 VCO periods short (note on the co-simulated logic), puts the first edge before the reference edge at any speed.

## Fix

The sequencer has a new state, ALIGN (code 7), between PRESET and FLL, after the search and after every band step. The divider is released with Vctrl still at its preset and the FLL pump off. While the escape flag shows the edge outside the escape window, the sequencer moves the edge by one VCO period. Below N = 19 it lengthens one count and waits 2 cycles for the shift to reach the escape flag, because at N = 10 two shifts in flight carried the edge out of the window again in a first try that shifted every cycle. From N = 19, where counts of 19 and 20 leave no room to lengthen, it shortens one count every cycle. ALIGN ends after 2 cycles without an escape, or after 32 cycles. The FLL then starts with the edge inside the escape window, where the PFD reads the frequency error with the right sign. The rule is in the logic guide under Divider alignment, and `sequencer_tb` and `pll_logic_tb` check it.

## Result

`python3 benches/logic_bench.py` on commit 5d88923 (RTL in Icarus around the model's typical fit, model), against commit b065896:

| Case | Before | After |
|---|---|---|
| cold start N = 10.0625 | hand-over at cycle 555, lock error 9.27 ps at 3 µs | ALIGN over cycles 258 to 267 with three lengthened counts, hand-over at cycle 518 (+0.0033 %), lock declared at 2.40 µs, lock error 0.93 ps |
| cold start N = 19.1875 | hand-over at cycle 571, lock at 2.62 µs | ALIGN over cycles 258 to 274 with 13 shortened counts, hand-over at cycle 541, lock at 2.50 µs |
| cold start N = 19.9375 | hand-over at cycle 635, lock at 2.87 µs | hand-over at cycle 657, lock at 2.96 µs |
| band one off | 7.92 µs, lock error 16.0 ps | 7.40 µs, lock error 13.3 ps |

On N = 19.9375 the ring starts 3.4 % slow, which the PFD read rightly before, and its FLL overshoots to 1.1 % fast and settles by about cycle 520 either way, so its hand-over moved with the FLL's ringing and not with the alignment. Band one off is still a miss (note on the band step and the helper loop's damping).

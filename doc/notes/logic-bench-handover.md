# Hand-over of the helper loop in the logic bench

## What was seen

The logic bench (`benches/logic_bench.py`, the RTL in Icarus around the loop model's typical fit, model) holds the sequencer to the rule that it hands over only when the divider drift is inside the sampling loop's lock-in range of about 0.05 %. The bench measures that drift as the ring's mean frequency over the 16 cycles before `loop_en` rises, against N times the reference.

In its first runs (the bench of commit f951e27 on the RTL of commit 3e2db10) the ring had no jitter. On N = 10 + 2^-12 and N = 19 + 2^-16 the sequencer then never left the FLL in 1500 cycles. Its drift test counts late PFD signs in windows of 16 cycles and passes only when two windows running both hold late and early edges and differ by at most 2. With the dead zone bypassed the helper loop holds the divider edge on the reference edge, and these channels move it by less than 0.1 ps a cycle, so the sign stayed late or early for some 200 cycles at a time.

With the ring's jitter in place, the bench finds these misses of the RTL (`python3 benches/logic_bench.py` on commit 836fc6f, model with its typical parameters, 6 failed checks):

| Case | Result | Rule |
|---|---|---|
| cold start, N = 10.0625 | hand-over at cycle 491 with the ring 0.11 % slow | at most 0.05 % |
| band search one band off, N = 13.111 | one band step at cycle 565, hand-over at cycle 1496 with the ring 0.11 % fast, lock at 6.39 us with 49.5 ps of lock error | 0.05 %, lock within 5 ps in 3 us |
| long run, N = 10 + 2^-12 | lock at 4.60 us | 3 us |
| F = 1 from reset, N = 19 + 2^-16 | lock at 3.59 us | 3 us |

## Cause

The bench's ring was quieter than any ring. A real ring's phase wanders by about 0.4 ps a reference cycle, which is enough to make the PFD sign change sign while the helper loop holds the edge on the reference.

The RTL's drift test is loose and slow. A change of 2 in 16 lets through 0.08 % at N = 10 by its own estimate, and with the dead zone bypassed the helper pump swings the ring by about 0.1 % with the fractional pattern, so a window of 16 cycles can pass at twice the lock-in range. Where the pattern moves the divider edge little, the test waits for the ring's jitter to straddle the reference in two windows running, which took about 2.2 us of FLL on both slow channels.

## Fix

The bench's ring now carries a random walk of its phase with a fixed seed, sqrt(c T) = 0.38 ps a reference cycle, where c follows from L(1 MHz) = -90.8 dBc/Hz at 4.8 GHz, the ring's 1/f^2 noise that the model bench estimates at tt.

The sequencer's drift test was then redesigned so that its bound holds 0.05 % at N = 10 and its end does not depend on the ring's jitter.

- The late counts are compared over windows of 32 cycles, two whole fractional patterns of the 16-cycle channels, at the end of every 16 cycles. A drift ε moves the late count by N·32·32·ε between two windows, so a change of at most 4 holds ε below 0.049 % at N = 10 with one count of quantisation. The old windows of 16 cycles moved by only 1.3 counts at 0.05 % on N = 10.
- On a channel within 2^-10 of an integer (N = 10 + 2^-12, N = 19 + 2^-16, F = 0) the edge does not wander, so a late count gives its side but not its speed. There the sequencer trusts a still edge (two windows on one side, or two that both straddle) once the FLL has run for 320 cycles. The FLL of these two channels is inside 0.05 % some 265 to 270 cycles after its start at tt.
- A centring shift that cannot fit within 16 cycles now ends centring. On N = 10 + 2^-12 every edge was late after the hand-over, a shorter count (ratio 9) never fits, and the eight dropped shifts had taken 290 cycles.

`doc/logic.md` gives the rule and its counts.

## Result

`PYTHONPATH=. python3 benches/logic_bench.py` on commit 64bf350 (model with its typical parameters) ends with `failures = 3`, where the RTL of commit 836fc6f gave 6. Every hand-over is now inside the lock-in range.

| Case | Checks | Failed | Hand-over (cycle, drift) | Lock |
|---|---|---|---|---|
| registers | 33 | 0 | | |
| cold start N = 10.0625 | 10 | 1 | 555, -0.0225 % | 2.55 us, lock error 9.27 ps |
| cold start N = 19.1875 | 10 | 0 | 571, -0.0010 % | 2.62 us |
| cold start N = 19.9375 | 10 | 0 | 635, -0.0185 % | 2.87 us |
| cold start N = 19.1875 + 2^-12 | 11 | 0 | 571, +0.0008 % | 2.62 us |
| band one off | 10 | 2 | 1896, -0.0454 % | 7.92 us, lock error 16.0 ps |
| hand-over at 0.5 % drift | 10 | 0 | 313 after the release, +0.0063 % | |
| long run N = 10 + 2^-12 | 11 | 0 | 571, +0.0049 % | 2.68 us |
| offset on N = 19.1875 | 11 | 0 | 571, -0.0010 % | 2.62 us |
| channel change | 12 | 0 | 491, -0.0106 % | 2.30 us |
| F = 1 from reset | 9 | 0 | 619, +0.0048 % | 2.88 us |
| calibration that cannot succeed | 12 | 0 | 475, -0.0240 % | 2.23 us |
| loss of lock recovered | 21 | 0 | 571, -0.0010 %, relock 111 after the loss, +0.0020 % | 2.62 us, relock 29 cycles after the escapes stop |
| out-of-range FCW | 24 | 0 | 571, -0.0010 % | 2.62 us |

## Misses that remain

Band one off. The search ends in band 40, vctrl reaches the top of its window 309 cycles into the FLL, and the band steps at cycle 559 after enable. The FLL starts again at cycle 583 with the ring 0.53 % fast in band 41. The helper loop on this narrowed band rings with a period of about 800 cycles, so the ring's mean frequency over 16 cycles (from the record's frequency of each cycle) first passes inside 0.05 % at cycle 818 and changes sign again at 828, 1226 and 1623 (`LOGIC_TRACE` record of the same run). A hand-over at cycle 818 would still declare lock no earlier than cycle 900, past the 750 cycles of 3 us, so no hand-over rule can meet the cold-start time on this case. The lock error of 16.0 ps is read 104 cycles after the hand-over at 1896, while the sampling loop is still pulling in. The trace also shows that the FLL first drives the ring from +0.53 % to +0.91 % after the band step. The first divider edge after the release arrives just before the next reference edge, so the PFD pairs it with the release edge and reads it almost a whole reference period late, until the edge slips back. That start, or the helper loop's damping on a narrowed band, has to change before this case can lock in 3 us.

Cold start N = 10.0625. The FLL holds the mean divider edge on the reference edge, so the sampler starts from about a third of a VCO period off its null (-143 ps, with T = 397 ps) and 0.02 % of frequency error. The sampling loop crosses its null 60 cycles after the hand-over, overshoots to +37 ps and is back at 3.5 ps after 200 cycles, so the lock error read at cycle 771 after enable is 9.27 ps. The hand-over cannot move much earlier, because the ring's drift is outside 0.05 % until about cycle 520. The RTL of commit 836fc6f met the lock error only by handing over at cycle 491 with 0.11 % of drift.

Both misses stay listed under `pll:spec:logic_bench`. The note on the FLL start reading a fast ring as late mends the first and the start of the second, and the note on the band step and the helper loop's damping gives what is left of the second.

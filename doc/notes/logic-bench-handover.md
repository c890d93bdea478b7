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

The RTL is not changed here. Its drift test needs a bound that holds 0.05 % at N = 10 and an end that does not depend on the ring's jitter, for example windows a whole fractional period long or a limit on the FLL's time after which the late count's trend is judged. The misses stay listed under `pll:spec:logic_bench` until the sequencer is mended and the bench passes.

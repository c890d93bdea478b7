# Sign comparator reference and chopping

## What was seen

The first sampler's comparator compared the held sample with vmid after the hold. In lock the loop holds the sample at the pump's null, so the comparator saw the pump's null offset plus its own (a 1-fin pair, about 28 mV sigma). Against a DTC gain signature of about 10 mV that fixed the sign, and the gain calibration never moved (the design review of the first transistor loop, finding R18).

## Cause

vmid is not the loop's null. Any offset of the pump or of the comparator adds to the difference that the comparator sees, and both were several times larger than the signature.

## Fix

The comparator now compares the new sample on Cs with vhold, the held value of the earlier cycles, which the loop keeps on its own null. Its clock rises at about 0.05 ns after the sampling edge, the hold follows from about 0.13 to 0.4 ns, and the pump pulse stays at about 0.5 to 1.0 ns at tt. The comparator stays latched until tracking starts.

Its own offset is cancelled by chopping. The logic drives the chop input and changes it on the falling reference edge. With chop high the comparator's inputs and its output are both swapped, so that sign keeps its meaning and the offset changes sign. The logic must take the mean of the two chop states, for example by pairing the LMS updates of cycles with opposite chop.

| Port | Direction | Function |
|---|---|---|
| chop | in | full-swing level from the logic, changed on the falling reference edge |
| sign | out | high when the new sample is above vhold, in either chop state |

Ch was raised to 2.5 fF, which makes vhold about as large as Cs, so that the comparator's start kicks both of its inputs by about the same voltage. With the pump's 16-fin input pair each hold now moves vhold about 0.65 of the way to the sample (a pole near 40 MHz) instead of 0.85.

## Result

The pump bench (`benches/pump.py`, schematic) finds the comparator's threshold in each chop state for every seed, with the loop's timing and a 1 GHz reference, and the sampled slope of a 5.0 GHz edge through a copy of the interpolator's output stage. The signature is 10 % of T/32 (6.25 ps) times that slope.

| Corner | Offset in one chop state, worst of seeds | Left after chopping, worst of seeds | Signature |
|---|---|---|---|
| tt, 25 C | 25.3 mV | 1.17 mV | 9.8 to 12.0 mV |
| ss, 125 C | 27.4 mV | 0.81 mV | 4.9 to 5.9 mV |
| ss_wire2x, 125 C | 26.1 mV | 0.60 mV | 4.9 to 5.8 mV |
| ff, -40 C | 24.9 mV | 1.46 mV | 17.0 to 20.2 mV |

The bench holds vhold through 20 kOhm so that every decision's input is known, which takes away the comparator's own kick on vhold. In the null run, where vhold floats as in the loop, the comparator's start moves vs by -1.5 mV and vhold by -3.8 mV at tt (mismatch-free), so about 2 mV of the kick is not in the figures above and is not removed by chopping. At seed 1 at ff the comparator runs of the first bench did not converge (see the note on the bench stalls), so the ff row covers seeds 2 to 8. They now run, and the chopped pump bench gives at least 17 mV of margin at ff.

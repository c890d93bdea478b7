# Loop closed on behavioural blocks first

## What was seen

The first closed loop used behavioural stand-ins for every analog block (`benches/behavioural/`) with the accumulator co-simulated through `d_cosim`. Its first transient did not advance: 50 ps of simulated time took more than 100 CPU-seconds, and the operating point reported a singular matrix at the ring's phase node.

## Cause

The stand-in ring integrates its phase on a 1 F capacitor fed by a current equal to the frequency. A shunt resistor of 1e15 Ohm had been added for the operating point, which then put the phase node at the frequency times 1e15, about 5e24 V. Every phase output was then the sine of a meaningless number.

## Fix

The frequency current is multiplied by a ramp that is zero at time zero, so the operating point starts the phase at 0 V, and the shunt is 1e12 Ohm. The comparisons in the other stand-ins were also replaced by smooth steps, because hard comparisons in B-sources forced many time-step cuts.

## Result

With every block behavioural, the loop bench at tt (`benches/loop.py --stand-in` on all blocks, 60 reference cycles) started 29.8 ps from lock and reached a lock error of 1.3 ps over the last 20 cycles, with no escapes. These figures come from behavioural blocks and are not sign-off figures. They showed that the preset search, the alignment of the reference and the edge measurements work before any transistor block was put in.

The transistor blocks then went into the loop together rather than one at a time, because each transistor loop run costs more than an hour of CPU. No swap was run on its own, so no swap is recorded as having broken the lock.

# Sign comparator leaned towards its last decision

## What was seen

In the pump bench (`benches/pump.py`, tt, 25 C, seed 3, schematic) the comparator's threshold is found in three searches of decreasing step. The second search put the threshold with chop low between +17 and +26 mV, while every decision of the third search, from +17.5 mV up, was high. At +17 mV the comparator decided low after a run of low decisions and high after a run of high ones.

## Cause

The comparator's outputs op and on drove the set-reset latch directly. The latch devices load op and on through their gate-drain capacitance, which depends on the latch's state, so the side that had won the last decision was loaded less. With 1-fin latch devices this amounted to up to about 20 mV at the input.

## Fix

An inverter now stands between each of op and on and the latch, which became a pair of NOR gates. The inverters start every decision in the same state, whatever the latch holds. In the same bench, with vhold held through 20 kOhm, the decisions near the threshold now scatter by about 0.3 mV, and the threshold search allows one decision that disagrees.

## Later runs

With vhold held through 1 MOhm instead, closer to the loop where vhold floats, seed 4 at tt was reported to decide low at -29 mV in one search and high at -27 mV in the one before, and the run at ff, -40 C, seed 4 stopped in its third search stage with every decision one way, also after a repeat one span over. Neither is a memory of the comparator. Direct tests after a high and after a low decision, and in rising and falling sweeps, put the threshold between the same two levels 1 mV apart, at ff with 20 kOhm and 1 MOhm and at tt with 1 MOhm. The ff run stopped because the bench centred its search on the measured input rather than on the source level (see the note on the comparator threshold search).

The kick that a decision leaves on vhold in the loop, where the hold gate closes while the comparator is latched, is not covered by these tests. A loop run with the gain calibration must still show that the sign follows the signature.

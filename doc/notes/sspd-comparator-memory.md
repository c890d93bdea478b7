# Sign comparator leaned towards its last decision

## What was seen

In the pump bench (`benches/pump.py`, tt, 25 C, seed 3, schematic) the comparator's threshold is found in three searches of decreasing step. The second search put the threshold with chop low between +17 and +26 mV, while every decision of the third search, from +17.5 mV up, was high. At +17 mV the comparator decided low after a run of low decisions and high after a run of high ones.

## Cause

The comparator's outputs op and on drove the set-reset latch directly. The latch devices load op and on through their gate-drain capacitance, which depends on the latch's state, so the side that had won the last decision was loaded less. With 1-fin latch devices this amounted to up to about 20 mV at the input.

## Fix

An inverter now stands between each of op and on and the latch, which became a pair of NOR gates. The inverters start every decision in the same state, whatever the latch holds. In the same bench, with vhold held through 20 kOhm, the decisions near the threshold now scatter by about 0.3 mV, and the threshold search allows one decision that disagrees.

## Open

With vhold held through 1 MOhm instead, closer to the loop where vhold floats, seed 4 at tt still decided low at -29 mV in one search and high at -27 mV in the one before, about 20 mV of history. The cause was not found. The kick that a decision leaves on a soft vhold is the first suspect. The bench keeps 20 kOhm, so its figures do not include this, and a loop run with the LMS must show whether the sign still follows the signature.

In the chopped pump's sweep the comparator run at ff, -40 C, seed 4 (pump bench, schematic) decided low at every input of its third search with chop low, from -35.9 to -22.9 mV, so the second search had put the centre more than 7 mV below the threshold and the run gave no figure. The search now repeats a stage once, one span further on, in a chop state whose decisions all went one way. For this seed the repeat decided high at every input from -22.1 to -9.0 mV, so the threshold moved with the run's history by more than the 13 mV of one span, and the run still gives no figure. This is the history described above, and it stays open.

# Edge loads on one node, and ideal capacitors under the passive spread

## What was seen

The first corrector hung one binary bank on a single node of the buffer, each bit an nMOS switch and an ideal capacitor scaled by cscale, with a pMOS-switched bank on the same node for the other edge. In hand runs of trial decks of the buffer alone at 5.0 GHz (schematic, not committed) three faults showed:

- With a pMOS-switched half for the falling edge, the middle code gave 63 % at ss against 52.6 % at tt, because the pMOS half barely acted at ss and 125 C while the nMOS half did.
- With both halves nMOS-switched on two nodes of opposite sense, the span at ff reached ±12 % only with loads whose step at ss came to 0.52 % a code, above the 0.4 % allowed. The capacitors follow cscale (0.8 at ff, 1.2 at ss) on top of the devices' own spread, so the step at ss was about three times the step at ff, where at most 2.1 fits both limits.
- With all the load on one pair of nodes, a 40 % input lost its narrow half at ss from code 96 up (no output edges at code 127), and a 60 % input could not reach 50 % at tt or ff, because the loaded nodes no longer swung fully within the narrow half period.

## Cause

An edge load moves an edge by its charge over the drive current, and it slows the node by its whole capacitance over the same current. A load large enough for the whole range on one node therefore leaves that node slow enough to shrink the narrow half of the clock, and the shrinking grows faster than linearly with the load.

## Fix

The loads are spread over four nodes of the chain (n3 to n6), each driven by a 24-fin stage, and each bit's load moves between the rising-edge pair (n4, n6) while the bit is high and the falling-edge pair (n3, n5) while it is low. The plates are pMOS gates, not ideal capacitors, so they follow the devices rather than cscale. The trial deck of the committed buffer gave, for a 50 % input, 32.6 to 72.2 % at ss, 35.3 to 67.2 % at tt and 37.1 to 64.6 % at ff over the codes, with the middle code at 51.3 to 51.5 %. The measured steps and span are in the note on the duty corrector.

# DTC bits were heavier than binary

## What was seen

With binary capacitors (0.1 fF to 3.2 fF), the DTC code sweep at tt (`benches/dev/pidtc_dtc.py` (removed, kept in commit e99817f), schematic) was monotonic, but each bit added 2.2 to 2.5 times the delay of the bit below. The step from code 31 to 32 was 1.31 ps against an LSB of 0.22 ps, and the end-point INL was 3.9 LSB (0.87 ps).

## Cause

An off switch leaves the bottom plate of its capacitor floating on the wire load and the switch junction, about 0.2 fF. That load is in series with the capacitor, so an off bit still adds part of its capacitor. The share grows as the capacitor shrinks, so the low bits lost most of their weight.

## Fix

The capacitors were made larger than binary at the low bits (0.17, 0.28, 0.54, 0.83, 1.57 and 3.03 fF), so that the difference between on and off, and not the capacitor itself, doubles from bit to bit. A first try with 0.46 fF on bit 2 left the step from code 3 to 4 at -0.012 ps at ss (125 C), so bit 2 was raised to 0.54 fF. On the same bench the range at tt stayed at 14.1 ps, the largest step fell to 0.34 ps, and the end-point INL to 1.65 LSB (0.37 ps). Every corner is now monotonic.

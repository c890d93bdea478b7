# Pump null moves with vctrl

## What was seen

The pump bench (`benches/pump.py`, tt, 25 C, mismatch-free, schematic) measures the null with the loop filter preset to vdd/2. Its null deck was run again by hand with the filter preset to 0.25 V and 0.45 V. The null moved from +29.6 mV at 0.25 V through -2.9 mV at 0.35 V to -35.6 mV at 0.45 V, about -0.33 mV for every mV of vctrl, while gm stayed at 3.2 uS.

## Cause

Between pulses both output currents are parked on vmid, so that the off switches leak little at 125 C (see the note on switch leakage). At every pulse the output nodes xp and xn are moved from vmid to vctrl, and the charge for that comes out of vctrl. Both nodes draw it in the same direction, so it does not cancel. The two nodes carry about 0.5 fF together, of which 0.3 fF is the wire load, while gm times the pulse width is only 1.6 fC/V. The first cut parked on vmid in the same way, with a similar wire load on the same nodes.

Note that the null is held within 30 mV only at vctrl near vmid. At the ends of the vctrl window (0.2 V and vdd - 0.2 V) it moves by about 50 mV, which shifts the lock point by about 3 ps at tt. The loop gain is not affected.

## Fix

In part. The output nodes are now parked on vpark, the middle of the vctrl window from a divider inside the pump, instead of on vmid, so the charge that the output nodes draw is zero with vctrl at the middle of the window and equal and opposite at its two ends. vmid lay 5 to 19 mV below the middle (ss to ff), which the short pulse at ff had turned into a null of -18 mV with vctrl at the middle (pump bench, ff, -40 C, mismatch-free, schematic). With vpark the same run gives -5.2 mV.

The shift towards the ends of the window is still there. The output nodes must be parked on a voltage that follows vctrl, for example a unity-gain follower of vctrl inside the window, so that they do not move at the pulse edges. Narrower output devices do not help much, because the wire load dominates.

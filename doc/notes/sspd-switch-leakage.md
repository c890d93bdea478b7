# Pump and preset switch leakage at 125 C

## What was seen

A single 1-fin low-threshold switch that is off with its gate at the rail leaks 1.9 nA at ss and 4.3 nA at ff, both at 125 C, with 0.5 V across it. Two such devices in series still leak 0.8 nA and 1.8 nA. A pump that gates its output with series switches to the rails, or a filter preset gate driven to the rails, therefore misses the 1 nA limit over the vctrl window at 125 C.

## Cause

The leakage is channel current below threshold, not junction or gate current. The stack effect is weak because the node between two off devices rises only a few thermal voltages, so the upper device sees little negative gate drive.

## Fix

Every off switch that touches vctrl now has both of its terminals inside the vctrl window, so its gate sits 0.2 V or more beyond its source. Between pulses the pump steers both output currents onto vmid instead of turning its mirrors off, so the nodes behind the output switches stay near 0.35 V. The preset gates of the loop filter see vctrl on one side and vpreset on the other, so vpreset must lie inside the window. A device at 0.2 V beyond its threshold leaks about 20 pA at ff and 125 C.

## Run

`python3 benches/dev/sspd_corners.py leak` (removed, kept in commit e99817f) runs benches/dev/sspd_leak.sp (removed, kept in commit e99817f) at tt, ss (125 C), ff (-40 C), ss at -40 C and ff at 125 C, and prints the largest leakage of the pump and of the filter over the window.

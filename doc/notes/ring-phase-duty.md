# Ring phases short of 50 % duty

## What was seen

With the 4-fin phase buffers driving the quadrant mux's 16-fin gates, p0 was high for only 37.8 % of the period at ss (125 C, band 61, 196.5 ps, no mismatch, a ring run with the mux as load and the interpolator left out, schematic), and it reached only 0.62 V. With 12-fin buffers p0 was high for 88.8 of 203.4 ps (43.7 %) at tt and 5.0 GHz. The measured interpolator edge ramps during the phase's high half, so a short high half cut the stage-1 ramps off before they had swung.

## Cause

The stage nodes run on the starved rail, from about 0.19 V (vsn) to 0.68 V at ss, so the middle of their swing lies near 0.44 V. A buffer with equal pull-up and pull-down trips at 0.33 V there, so its output is high for less than half the period.

## Fix

The phase buffer's pull-up has twice the fins of its pull-down (24 and 12). That lifts its trip point by about 35 mV (0.359 against 0.326 V in a DC sweep at ss, 0.364 against 0.337 V at tt). The 12-fin pull-down also sets the buffer's mismatch (note on the pipelined interpolator's sizing).

## Result

At tt and 5.0 GHz, a (p0 through the mux) is low, and p0 therefore high, for 98.0 of 206.7 ps, 47.4 % (tap sweep of the pipelined interpolator, no mismatch, schematic).

# DTC range short at the fast corner

## What was seen

The DTC must span the largest interpolator step that is left at ff, which is about 12.5 ps at 2.5 GHz and more where a step runs long. The first DTC spanned 8.1 ps at ff and -40 C on its own code sweep (`benches/dev/pidtc_dtc.py` (removed, kept in commit e99817f), schematic), and 7.7 ps in the pidtc DTC sweep at ff with seed 1 (reference buffer, DTC, sampler timing and sampler, schematic).

## Cause

The range is the switched capacitance over the current of the reference inverter's pull-down. The 4-fin pull-down was sized for a steep edge at code 0, and at ff with the capacitors at x0.8 it discharges the whole bank in 8 ps.

## Fix

The pull-down was cut from 4 to 2 fins, which doubles the range and keeps the capacitors and their switches. Scaling the capacitors by 1.9 instead gave 43.8 ps at ss, but the wire load on the open plates then hid a smaller share of the low bits, which came out heavier than binary, with a step of -0.26 ps from code 3 to 4 at ss.

## Result

The pidtc bench (schematic) gives a range of 15.4 and 15.9 ps at ff (-40 C) with seeds 1 and 2, 27.5, 28.2 and 30.6 ps at tt with seeds 1 to 3, 45.5 ps at ss (125 C) and 42.5 ps at ss_wire2x with seed 1. Every code step is positive at ff and tt, and one step at ss is -0.04 ps. At ss the trimmed gain at 5.0 GHz is 10, so one DTC code is about 0.7 ps there.

## Bench note

The DTC sweep runs the reference at 1 GHz rather than 250 MHz, because only the sampling edge is timed and the nodes that load clk_s settle well inside 0.5 ns. It starts from zero (uic), because the sampler's latch has no operating point at ff. It uses gear with a step of at most 3 ps and a 1 fF pin load on the reference, because trap, and gear at 5 ps, stopped at a reference edge at ff with a time step too small.

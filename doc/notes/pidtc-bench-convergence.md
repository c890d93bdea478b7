# Tap sweep stopped at the fast corner

## What was seen

The first tap sweeps of the pidtc bench ran at tt and ss but not at ff (-40 C). With the ring held at its start levels, the operating point failed after gmin and source stepping. Started from zero instead (uic), the transient stopped within 15 ps with a time step too small on vctrl. Once the operating point converged, trap and later gear still stopped now and then with a time step too small on vctrl, between 1.7 and 2.9 ns into the run.

## Cause

With the ring held, the open band switches, the interpolator's stack nodes and the sampler's latch have no DC path but leakage, so the matrix is close to singular at -40 C. From zero the whole ring, mux and interpolator switch in the first step. The later stops depend on the charge tolerance: at 1e-14 C, the default, the step control accepts a point on the control node and then cannot find the next one.

## Fix

- A shunt of 1 GOhm on every node (rshunt), which lets the operating point converge. It drains a floating node of 1 fF in about 1 us, far longer than any sweep.
- The open band switch nodes and the starved rail of the ring start from their steady levels, as in the ring bench.
- Gear in place of trap.
- A run that still stops with a time step too small runs again with a charge tolerance of 1e-16 C, and so does every later run of that bench. The tighter tolerance costs up to twice the time points, so it is not the default.

## Result

The pidtc bench runs at tt, ss, ss_wire2x and ff with seed 1. At ff with seed 1 each of the three tap sweeps needed the second run, which took the run to 892 CPU-seconds, so the bench now keeps the tighter tolerance for the rest of a run once one sweep has needed it. With that, seed 2 at ff still took 1066 CPU-seconds, against 377 to 488 at tt and 378 to 428 at ss and ss_wire2x, so the tighter tolerance itself is the cost at ff.

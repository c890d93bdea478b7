# Helper pump sweep stopped by coincident breakpoints

## What was seen

The helper pump sweep of the model bench (`fll_sweep.sp`, tt, 25 C, schematic) stopped with "Timestep too small ... trouble with node ref" a few cycles into the run, with a maximum step of 5 ps and again with 2 ps. It ran through with 4 ps, but took 154 CPU-seconds.

## Cause

The divider edges come from a PWL source placed against the reference pulse. At an offset of zero, both sources put a breakpoint at the same instant up to rounding, about 1e-24 s apart, and ngspice cut its step to match both. Whether the step recovered depended on the maximum step.

## Fix

The settling cycles use an offset of 50 ps instead of zero, so no divider edge sits on a reference breakpoint, and the detector sweep's edges are moved by 0.37 ps for the same reason. The sweep was cut to five leads and five lags (0.3 to 1.4 ns), which still brackets the dead zone and the escape window.

## Result

The sweep runs at a maximum step of 4 ps in 65 CPU-seconds at tt and gives a dead zone of 0.52 ns for a lead and 0.62 ns for a lag, 3.7 uA beyond it, and escapes beyond 0.85 ns on either side (schematic).

# CI past its 7200 s with the circuit faults

## What was seen

With the two circuit faults in place, CI stopped at its limit of 7200 s during the faults check, after the spec check had ended. The `.ci/run` on a clean clone of commit b4c2c7b on a slower machine took 8714 s: 7071 s for the spec check and 1606 s for the faults check.

## Cause

The faults check plants each fault in a copy of the project and its build and runs the rows that it names. The loop filter's C1 fault names the model's peaking row, so the model bench ran again at all four corners on the two cores that the check gives each fault. It took 12 to 16 CPU-minutes a corner there, for the same block runs (ring points, sampler and pump, tap and DTC tables, helper pump) that it had just made in the spec check, although the patch changes none of them: the model reads C1 from the netlist, and no deck of the model bench instantiates the filter. In the spec check the loop bench also made the same runs for the model's fit at each corner, beside the model bench.

## Fix

`wachi/spice.py` keeps every finished ngspice run in `build/spice_store` under a key made of what the run simulates: the deck with its included files read in, its comments and the subcircuits that it does not instantiate left out, every other file that it names by its content, each `.spiceinit` that ngspice may read and the ngspice binary. A run whose key is kept is read from the store; two benches that need the same run take turns, so the second reads what the first ran. A single ngspice thread repeats its results exactly (the pidtc band search at tt with seed 1 gave byte-identical output files from a fresh run, from the store and from the sign-off run before it), so a kept run stands for the run. A fault reruns every deck that its patch changes: the divider fault reruns every divider deck, and the filter fault reruns none.

## Result

`.ci/run` on a clean clone of commit 1c423c1 (CI=true, an empty HOME, under `env -i`, on this session's 8-core machine): SIGNOFF OPEN, exit 0, 3814 s, of which the spec check took 3425 s and the faults check 362 s; all three faults were caught. Every figure of the spec check equals that of the run on b4c2c7b, which had no store. In the faults check the model bench ran its patched copy in 6 to 9 CPU-seconds a corner, with all its block runs read from the store, and gave the peaking that fails the row. In the spec check the model bench printed 243 to 422 CPU-seconds a corner and the loop bench 1743 to 2623, the two sharing the fit's runs, and the loop bench at ff, the longest run, reached its lock run 17 minutes after its start.

This machine runs the same decks about twice as fast as the one that ran b4c2c7b (the lock run at ff, a deck that the store does not share, took 1801 CPU-seconds here against 3765 there), so the wall times of the two runs do not compare; what the store removed is the model bench's rerun at four corners and the second copy of the fit.

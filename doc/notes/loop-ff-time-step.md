# Whole loop at ff stopping on its time step

## What was seen

At ff (-40 C, 0.735 V) the loop bench's first alignment run stops with "Timestep too small" within the first nanoseconds, after singular-matrix warnings on an internal node of one device. The same deck (`.ci/run` on commit 4cc2676, schematic, run again by hand for 14 ns with the preset held) was tried four ways:

| Attempt | Integration, largest step | Result |
|---|---|---|
| 1 | trap, 4 ps, with a 100 GOhm shunt on every node | stops at 2.02 ns, singular at a bias pMOS |
| 2 | trap, 1 ps | stops at 13.0 ns, in a PFD flip-flop |
| 3 | gear, 4 ps | stops at 1.19 ns, in the sign comparator's chop inverter |
| 4 | gear, 2 ps | runs through 14 ns, 24 CPU-seconds a simulated nanosecond |

Without the shunt, trap at 4 ps stops at 1.6 ns with the trouble on the pump. The run at gear and 2 ps costs about twice what the deck costs at tt, ss and ss_wire2x (11 to 13 CPU-seconds a nanosecond).

## Cause

This is the cold-start trap of the note on the MMD and PFD operating point. At -40 C the kit's pMOS gate-current model returns NaN where a node swings a little beyond a rail while the step is long, and the whole loop has such nodes in the bias, the pump, the comparator and the divider. No one block can be mended for it.

## Result

Open. With gear at 2 ps the lock run alone (10 ns of hold and 36 reference cycles) would take about 62 CPU-minutes, and the fit and alignment about 25 more, three times the 30-minute budget of a corner and more than the bench's time-out. The two runs that the specification allows do not save enough, because the settling run keeps the bias, sampler and pump on transistors, which need the same step, and the ten-cycle run on transistors still needs its alignment. lock_every_corner, ref_spur, escapes and model_agreement stay listed at ff, and the loop bench at ff is left as it runs at the other corners. In the `.ci/run` on commit 36540f7 the model's fit at ff completed (its detector and helper decks found no operating point and ran again from rest), and the first alignment run stopped with a time step too small at 9.8 ns, after singular-matrix warnings on an internal node of an interpolator device.

## Later runs

With the pipelined interpolator and every stack node held, the align1 deck at ff (`signoff sim signoff/pll.toml loop --corner ff` on commit a1f19b0, schematic) stops with trap at 3 ps at 7.585 ns and runs through its 16 ns with trap at 2.5 or 2 ps. The stops at 3 ps are named on the gate loads of the mux and the interpolator, which are not their cause (note on the stops at ff named on the gate loads).

## Trap at 2.5 ps on the lock run

The lock deck that `signoff sim signoff/pll.toml loop --corner ff` wrote on commit 1b64009 (schematic, a 26 ns hold and 36 cycles, 170 ns) was run by hand with ngspice at two largest steps. At 2.5 ps it stopped with a time step too small at 79.05 ns, after six singular-matrix warnings on the inner drain node of the interpolator's stage-1 y load, 21.5 CPU-minutes into the run. At 2 ps it ran through in 3296 CPU-seconds, and the bench's own report read 0.569 ps of lock error, 6.20 mW, -58.0 dBc, no escape and a drift of 0.0073 ps a cycle. A retry at 2 ps after a stop at 2.5 ps would cost more than it saves, so the bench stays at 2 ps below 0 C.

# Scaled cells as the y load, and 32-fin mux gates

## What was tried

This is attempt 4 on the pi_step row, the change proposed in the note on the pipelined interpolator's sizing. Two changes were made to the mux and the interpolator of commit dddbfb3 and run on the pidtc bench, each alone and both together. The cells were run as a patched copy of commit dddbfb3 and were not committed, because the transistor loop deck carries the same blocks and could not be run again with them.

| Part | Committed design | Attempt |
|---|---|---|
| stage-1 load on y | gate load with its drains at the rails, 192 fins a side | end cell with both inputs on y, inverter 44 fins, stack 52 fins, load 69 fF, bank unit 3.4 fF, bank switch 7 fins |
| stage-2 load on y | gate load, 47 fins a side | end cell, inverter 10 fins, stack 14 fins, load 5.8 fF, bank unit 0.4 fF, bank switch 1 fin |
| stage-3 load on y2 | gate load, 12 fins a side | end cell, inverter 3 fins, stack 3 fins, load 0.8 fF, bank unit 0.0625 fF, bank switch 1 fin |
| mux gate input and enable devices | 16 fins | 32 fins |
| mux gate inner node holds | 1 fin | 2 fins |
| odd-phase dummies | 32 fins a side | 64 fins a side |

Each cell on y is the stage's own end cell scaled by about 0.69, 0.65 and 0.5 in stages 1 to 3, with its ramp load and bank scaled alike, so that its ramp has the slope of the stage's cells. Its gate area is about that of the gate load it replaces (192, 48 against 47, and 12 fins a side), and its output drives only its wire load. The hope was that the Miller charge on y would follow the corner, because the cell's ramp starts with y's edge as the mid cells' ramps start with x's.

## Runs

The pidtc bench, schematic, one seed a run (`signoff sim signoff/pll.toml pidtc --corner CORNER --at mc_seed=SEED -j 1`). The committed design was run again where no figure for the same seed was at hand, and it gives the same 55.16 % at ss_wire2x with seed 7 as the sign-off run on commit 5904230.

| Design | Corner | Seed | pi_step_pct | inl_ps | dtc_range_ps | inl_2g5_ps | CPU s |
|---|---|---|---|---|---|---|---|
| committed | ss_wire2x, 125 C | 7 | 55.16 | 2.284 | 43.078 | 2.648 | 336 |
| committed | tt, 25 C | 1 | 28.62 | 2.039 | 27.687 | 3.131 | 393 |
| cells and 32-fin gates | ss_wire2x, 125 C | 7 | 71.05 | 3.046 | 43.078 | 2.690 | 307 |
| cells and 32-fin gates | tt, 25 C | 1 | 36.07 | 2.065 | 27.687 | 3.868 | 300 |
| 32-fin gates alone | ss_wire2x, 125 C | 7 | 80.45 | 3.505 | 43.078 | 3.100 | 336 |
| 32-fin gates alone | tt, 25 C | 1 | 28.40 | 1.914 | 27.687 | 3.522 | 329 |
| cells alone | ss_wire2x, 125 C | 7 | 46.09 | 2.021 | 43.078 | 2.748 | 336 |
| cells alone | tt, 25 C | 1 | 41.77 | 2.381 | 27.687 | 3.488 | 431 |
| cells alone | ss_wire2x, 125 C | 1 | 40.14 | 2.380 | 42.824 | 4.275 | 374 |
| cells in stages 1 and 2, 12-fin gate load on y2 | ss_wire2x, 125 C | 7 | 47.82 | 2.067 | 43.078 | 2.816 | 325 |
| cells in stages 1 and 2, 12-fin gate load on y2 | tt, 25 C | 1 | 39.75 | 2.314 | 27.687 | 3.388 | 342 |

The whole change makes pi_step worse in both runs and misses the inl row at ss_wire2x with seed 7 (3.046 ps against 3 ps), so it was not run over seeds 1 to 8. The 32-fin gates alone miss inl there too (3.505 ps). The best figure of the attempt is 40.14 % (cells alone, ss_wire2x, seed 1). The row was met in none of the runs. dtc_range and inl_2g5 hold in every run.

## Where the steps go

The table below is taken from the tap delays of the same runs. The b path is measured by tap 7 of each quadrant against the straight line from the quadrant's tap 0 to the next quadrant's tap 0, and the stage-3 mid cell by each odd tap against the mean of its neighbours (positive is late).

| Design | Run | b path, four quadrants | Stage-3 mid cell |
|---|---|---|---|
| committed | ss_wire2x, seed 7, 5.0 GHz | 0.4 to 3.4 ps | 0.7 ps |
| cells and 32-fin gates | ss_wire2x, seed 7, 5.0 GHz | 1.6 to 4.5 ps | 0.7 ps |
| 32-fin gates alone | ss_wire2x, seed 7, 5.0 GHz | 2.3 to 5.1 ps | 0.9 ps |
| cells alone | ss_wire2x, seed 7, 5.0 GHz | -0.3 to 2.9 ps | 0.5 ps |
| cells in stages 1 and 2 | ss_wire2x, seed 7, 5.0 GHz | -0.2 to 3.0 ps | 0.6 ps |
| committed | tt, seed 1, 5.0 GHz | -1.6 to -0.5 ps | -1.0 ps |
| cells in stages 1 and 2 | tt, seed 1, 5.0 GHz | -2.4 to -1.3 ps | -1.1 ps |
| committed | tt, seed 1, 2.5 GHz | -3.2 to -2.7 ps | -1.9 ps |
| cells alone | tt, seed 1, 2.5 GHz | -3.9 to -3.4 ps | -2.2 ps |
| cells alone | ss_wire2x, seed 1, 2.5 GHz | -4.9 to -4.0 ps | -2.7 ps |

The cells on y move the b path 0.6 to 0.8 ps earlier at ss_wire2x and at tt alike (mean over the quadrants at 5.0 GHz), so they act as a lighter load than the gates they replace and do not follow the corner. The b path runs 3.0 to 3.2 ps later against a at ss_wire2x with seed 7 than at tt with seed 1, with or without them (part of that is the seeds' mismatch), and at 2.5 GHz tap 7 comes early instead. At 2.5 GHz the shortfall of tap 7 is mostly the stage-3 mid cell, which sits about 2 ps early at tt with or without the cells, and the half-size cell on y2 moves it about 0.15 ps earlier still. The 32-fin gates add about 1.8 ps to the b path at ss_wire2x. They double the load on the ring's phase buffers (24 and 12 fins), which slows the phase edges at the gates, and the slower edges likely turn the buffers' and the gates' offsets into more time than the larger gates save.

## Next

- Keep the mux gates at 16 fins, or grow the ring's phase buffers with them.
- Centre the stage-3 mid cell, which sits at about 0.42 of its spacing at tt in both bands (0.8 to 1.2 ps early at 5.0 GHz, 1.9 to 2.2 ps at 2.5 GHz, over the runs at tt with seed 1). Its stack sets the share of the lagging input. With the stage-3 stack at 8 fins in place of 6 (end and mid cells alike, committed design otherwise), pi_step at tt with seed 1 fell from 28.62 to 15.83 % (mid cell 0.1 and 0.4 ps early, inl 1.701 ps, inl_2g5 2.565 ps, 336 CPU-s), but at ss_wire2x with seed 7 it rose from 55.16 to 63.97 % (mid cell 1.35 ps late, inl 2.620 ps, inl_2g5 3.508 ps, 309 CPU-s). The mid cell's share moves with the corner, so 7 fins is the next value to run, and the share itself has to be made to hold over the corners.
- Give x and y the same devices by construction instead of a load on y. A mid cell built of two half cells with their inputs swapped on one ramp lets x and y drive the same gates in every stage. A fixed load on y can't hold a skew that changes sign between corners and bands, so any remainder then needs a trim of each quadrant's a and b.

# Interpolator loads switched with the ratio

## What was seen

The first interpolator had fixed integrating loads (3.5, 1.2 and 0.5 fF) sized at 4.8 GHz. At 2.5 GHz its mid cells crossed before the lagging input arrived, and the steps of one quadrant ran from 8.9 to 17.6 ps against 12.5 ps. With the real ring, mux and sampler (`benches/dev/pidtc_quadrant.py` (removed, kept in commit e8ba2e1), a scan of the quadrant design that was removed with it, tt, no mismatch, schematic) the same cell missed at 5.0 GHz too: the steps of quadrant 0 were 1.11, 0.99, 1.54, 0.86, 1.10, 0.87, 1.05 and 0.42 times T/32, so the mid cells sat late and the step into the next quadrant was short.

## Cause

A cell interpolates by charge. Its mid cell has only the 1-fin inverter on the leading input until the lagging input switches, and then the stack adds its share. Where the integrating load is large against the input spacing, the crossing comes after both inputs and the mid position is set by the stack's share of the current. With a 1-fin inverter it is 0.4 of the spacing for a 1+2 fin stack, 0.52 for 2+2, 0.55 for 2+3 and 0.62 for 3+3 (`benches/dev/pidtc_cell.py tt` (removed, kept in commit e99817f), one cell on inputs with 20 ps edges, schematic). Where the load is small, the crossing comes first and the position falls towards zero. The spacing doubles from 5.0 to 2.5 GHz, so a fixed load works at one end of the range only.

The drive of the cells also changes by about 2.5 times between ss (125 C) and ff (-40 C), while the load code follows the ratio alone. At ff the cells cross early and the mid positions fall to about 0.35 in the second stage, and at ss a load that is large enough for ff keeps the cells from swinging fully within half a period at 5.0 GHz.

## Fix

- The pi cell has a 2-bit load (extra and 2 extra on switches to vss), set from N_int by the table in `cells/pi.sp` (code 3 for N_int 10 to 11, 2 for 12 to 13, 1 for 14 to 16, 0 for 17 to 20). The loads are 1.5 + 1.6k fF in the first stage, 0.4 + 1.4k fF in the second and 0.15 + 0.45k fF in the last, for load code k.
- The stacks are 2+2, 2+3 and 2+2 fins, so that the mid position sits near one half where the load dominates.
- The selection gates in the interpolator grew from 1 to 2 fins.
- The mux drives a and b through a 2-fin and a 6-fin inverter. Without them the mux gates left a and b at 0 to 0.56 V at ss and 5.0 GHz, and the later stages stopped switching in taps 5 to 7.

## Result

On one quadrant without mismatch (`benches/dev/pidtc_quadrant.py` (removed, kept in commit e8ba2e1), a scan of the quadrant design that was removed with it, schematic), the worst step is off T/32 by:

| Corner | 5.0 GHz, load code 0 | 2.5 GHz, load code 3 |
|---|---|---|
| tt, 25 C | 22 % | 24 % |
| ss, 125 C | 32 % | 56 % |
| ff, -40 C | 51 % | 72 % |

The limit of 15 % is not met. Larger loads bring ff closer and push ss further off, and smaller loads do the opposite:

| Trial (first, second, last stage loads at code 0 and code 3, fF) | tt 5.0 / 2.5 GHz | ss 5.0 / 2.5 GHz | ff 5.0 / 2.5 GHz |
|---|---|---|---|
| 1.5/6.3, 0.4/4.6, 0.15/1.5 (kept) | 22 / 24 % | 32 / 56 % | 51 / 72 % |
| 1.8/6.6, 0.7/5.2, 0.25/1.75 | 20 / 25 % | 39 / 107 % | 30 / 58 % |
| 2.2/7.0, 1.0/5.8, 0.4/2.2 | 21 / 22 % | 76 / 151 % | 27 / 46 % |
| 1.0/5.8 (3+4 fins), 0.4/3.7, 0.15/1.5 | 28 / 43 % | 36 / 51 % | run stopped |

Without mismatch the trimmed INL at tt and 5.0 GHz is 2.14 ps (`benches/dev/pidtc_model.py tt 5e9 0` (removed, kept in commit e99817f), with the load code as a third argument in the quadrant design, schematic), with the steps repeating in every quadrant. Threshold mismatch adds to this, because the cells are 1 and 2 fins. The pidtc bench (schematic, one seed a run) gives:

| Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct |
|---|---|---|---|---|---|
| tt, 25 C | 1 | 3.59 | 4.59 | 27.5 | 57.2 |
| tt, 25 C | 2 | 2.71 | 5.35 | 28.2 | 54.8 |
| tt, 25 C | 3 | 4.41 | 7.75 | 30.6 | 62.0 |
| ss, 125 C | 1 | 4.08 | 16.8 | 45.5 | 128 |
| ss_wire2x, 125 C | 1 | 9.50 | 33.9 | 42.5 | 185 |
| ff, -40 C | 1 | 5.05 | 11.6 | 15.4 | 83.5 |
| ff, -40 C | 2 | 4.71 | 12.5 | 15.9 | 110 |

At ss_wire2x the doubled wire load outweighs the small code-0 loads, and the steps go negative in places.

## Open

A load code taken from the ratio cannot follow the corner. The cells need a drive that tracks the loads over corners (a current-starved cell on a bias that follows the band, or a load code trimmed against the measured interpolator step, as the DTC gain is), and wider cells, so that mismatch stays inside the step tolerance.

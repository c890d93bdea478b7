# MMD: speed margin over the ring and the way it fails

## What was seen

The band search runs the divider at ratio 10 in every band, and the ring's top band at the top of the vctrl window reaches 10.84 GHz at ff, -40 C (divider bench, schematic). The divider bench counted every cycle right at every corner, on the ring itself, with the divider on p0 through its own input inverter:

| Corner | Highest ring input | Wrong cycles | CPU |
|---|---|---|---|
| tt, 25 C | 8.36 GHz | 0 | 383 s |
| ss, 125 C | 6.12 GHz | 0 | 459 s |
| ss_wire2x, 125 C | 5.96 GHz | 0 | 422 s |
| ff, -40 C | 10.84 GHz | 0 | 622 s |

## Speed of the divider alone

benches/dev/mmd_speed.py (removed, kept in commit e99817f) drives the divider at ratio 10 from a sine through a 4-fin inverter pair, as from the ring's phase buffer, and prints the length of every output cycle:

| Corner | Counts right up to | First failure seen |
|---|---|---|
| ff, -40 C | 30 GHz | the run at 36 GHz stops on its time step, so the failure is not seen |
| ss, 125 C | 18 GHz | 21 GHz: no output edge at all |

The divider therefore has a margin of about 2.8 over the ring's top band at ff and 2.9 at ss, so the top band of a resized ring with the same frequency plan stays well inside its range. Past its speed at ss the divider stops instead of counting low. A stopped divider gives a count of zero, which the band search must treat as a fault and not as a slow band.

## Run

`PYTHONPATH=. python3 benches/dev/mmd_speed.py ss 18 21` (removed, kept in commit e99817f) reproduces the ss rows.

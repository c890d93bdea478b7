# The duty deck stops on its time step

## What was seen

The duty deck (buffer, complement and detector on transistors) stopped at 15.8 ns at tt with a time step too small, with the default tolerances, with gear and a 1 GOhm shunt, and with a PWL input in place of the pulse. The node that ngspice named moved from run to run (the chop source, the clock source, the input source), and a deck that held only the buffer ran through. Adding a single static inverter to the buffer and the detector's RC network was enough to make it stop. These were hand runs of trial decks on the trial buffers (schematic, not committed).

## Cause

Not found. The stop falls on an input edge, and any device added to the deck moves it, so it is a step control failure of the whole deck rather than one node.

## Fix

The bench runs trap with a current tolerance of 0.1 nA (abstol=1e-10), which ran 40 ns of the bench's own deck at tt in 42 CPU-seconds. A relative tolerance of 1e-4 also runs through, at 64 CPU-seconds, and a charge tolerance of 1e-16 C at 107. The bench falls back to the relative tolerance of 1e-4 where a run still stops, and keeps the stopped log beside the new one.

## A larger step, tried and dropped

The duty bench runs 36 times in sign-off, and each run took 220 to 336 CPU-seconds in the `.ci/run` on commit b4c2c7b, most of it at the largest step of 2 ps on the 5.0 GHz buffer. A largest step of 4 ps was tried in a copy of commit 15261fd (`signoff sim signoff/pll.toml duty --corner C -j 1`, schematic, on a machine running other benches beside it). At ff (-40 C) it stopped at 7.36 ns on a singular matrix in the buffer's rising plate (`nxout_nplate_risea3`), and its rerun at the relative tolerance of 1e-4 took 263 CPU-seconds. At tt, ss and ss_wire2x every run ran through in 82 to 106 CPU-seconds against 117 to 146 at 2 ps, and met the duty row, but it moved the duty by up to 0.28 points and changed the applied code in one run:

| Run | 2 ps: code, duty, CPU | 4 ps: code, duty, CPU |
|---|---|---|
| tt, duty_in 40, seed 1 | 15, 50.112 %, 138 s | 15, 50.070 %, 102 s |
| tt, duty_in 40, seed 2 | 15, 50.110 %, 140 s | 15, 49.992 %, 106 s |
| tt, duty_in 40, seed 4 | 19, 50.133 %, 133 s | 19, 50.259 %, 92 s |
| tt, duty_in 60, seed 1 | 93, 50.175 %, 136 s | 91, 49.895 %, 94 s |
| tt, duty_in 60, seed 2 | 94, 50.005 %, 137 s | 94, 50.171 %, 94 s |
| ss_wire2x, duty_in 40, seed 3 | 25, 51.073 %, 118 s | 25, 51.054 %, 88 s |
| ss_wire2x, duty_in 60, seed 2 | 95, 50.734 %, 119 s | 95, 50.815 %, 88 s |
| ss_wire2x, duty_in 60, seed 4 | 100, 50.399 %, 133 s | 100, 50.496 %, 86 s |

The saving, about 35 CPU-seconds in each of 24 runs, is a few minutes of CI's wall time, and a step that moves the figure by up to 0.28 points, against the row's tightest margin of 0.43 points (ss_wire2x), was not taken. The deck keeps 2 ps.

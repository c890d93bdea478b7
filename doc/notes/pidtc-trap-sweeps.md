# Bench sweeps with trap, and the CPU budget

## What was seen

With the pipelined interpolator, the tap sweeps of the pidtc bench in gear at a charge tolerance of 1e-16 C cost about 17 CPU-seconds a simulated nanosecond (taps 0 to 8 at tt and 5.0 GHz, 6 ns, 98 to 109 s, schematic). A whole run took 548 s at ss_wire2x with seed 3, against the budget of 300 s. The tap sweep has 485 devices (design 3), against 413 for the octant design and 341 for the quadrant design before it.

## Cause

The interpolator carries four loaded cells and a gate load in each of its first two stages, and three loaded cells and a gate load in the last, each cell with a restoring inverter and a six-bit bank, and the mux carries 16-fin gates with hold devices on every even phase. Gear at the tight charge tolerance takes about twice the time points of the default.

## Fix

Every tap and DTC sweep of the bench now runs first with trap at a largest step of 3 ps and a 1 TOhm shunt, the integration that the whole loop falls back to, and with gear at 1e-16 C where trap stops on its time step. The model's tap and DTC tables run as the whole loop does: trap at 4 ps without a shunt, and at 3 ps with the shunt where that stops (it stopped at tt on band0 at 0.96 ns).

The same tap sweep gave the same steps within 0.03 of T/32 in both integrations at tt and 4.8 GHz (steps of quadrant 0 from 1.12 to 0.51 with trap, from 1.10 to 0.53 with gear, the design of commit 854b8b1 with the whole stage-1 gate load on y, no mismatch).

Two other savings were tried on a nine-tap sweep at tt and 5.0 GHz and dropped: trap with bypass at 4 ps and no shunt stopped on vctrl at 1.8 ns, and gear with bypass and a 1 GOhm shunt stopped on vctrl at 1.4 ns.

## Result

CPU-seconds of the pidtc bench (schematic, one seed a run, with the machine shared). Design 1 is commit 854b8b1 and design 3 commit b8ba2ea. The whole run includes the trap attempt that stopped, where there was one.

| Design | Run | Search | Taps at 5.0 GHz | Taps at 2.5 GHz | DTC | Whole run |
|---|---|---|---|---|---|---|
| 1 | tt, seed 3 | 39 | 88 | 172 | 66 | 366 |
| 1 | ss_wire2x, seed 3, every sweep in gear | 30 | 165 | 285 | 69 | 548 |
| 1 | ff, seed 1, gear at 5.0 GHz | 44 | 414 | 190 | 70 | 743 |
| 3 | tt, seed 3 | 83 | 145 | 185 | 67 | 480 |
| 3 | tt, seed 1 | 54 | 148 | 155 | 66 | 424 |
| 3 | ss, seed 8 | 64 | 137 | 172 | 62 | 435 |
| 3 | ss_wire2x, seed 8 | 41 | 112 | 167 | 51 | 371 |
| 3 | ss, seed 3 | 40 | 113 | 153 | 59 | 365 |
| 3 | ss_wire2x, seed 1 | 39 | 96 | 162 | 70 | 367 |
| 3 | tt, seed 8 | 46 | 111 | 168 | 62 | 387 |
| 3 | ff, seed 1, gear at 5.0 GHz | 70 | 472 | 184 | 62 | 825 |
| 3 | ff, seed 8, gear at 5.0 GHz | 52 | 467 | 254 | 93 | 873 |
| 3 | ss_wire2x, seed 5 | 58 | 165 | 222 | 79 | 525 |
| 3 | ss, seed 1 | 58 | 158 | 228 | 83 | 528 |
| 3 | tt, seed 2 | 76 | 173 | 242 | 79 | 570 |

The same deck took 88 and 145 s in two runs of tt with seed 3 (designs 1 and 3 differ little there), so the machine's load moves these figures by up to about 60 %.

At ff and 5.0 GHz trap stops at 4.1 ns on vctrl, after singular-matrix warnings on a stage-2 ramp, with bypass or without and with a 1 GOhm shunt, so that sweep runs in gear. The budget of 300 CPU-seconds a run is not met at any corner that ran. The 2.5 GHz sweep (27 ns) is the largest share, and the ff run pays for gear at 5.0 GHz.

The model's tables ran at tt and 4.797 GHz (band 53, `tap_delays` and `dtc_delays` from a scratch script, no mismatch, stage-1 stack 84 fins and the whole gate load on y): the tap deck stopped at 4 ps on band0 at 0.96 ns and ran through at 3 ps with the shunt in 33 CPU-seconds, and the DTC deck ran at 4 ps in 34 CPU-seconds with a range of 28.14 ps.

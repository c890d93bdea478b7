# Octant select and a single weighted interpolator stage

## What was seen

With the quadrant mux and the three-stage pipelined interpolator, the last sign-off run of the pidtc bench (schematic, 32 runs) gave an INL of 1.84 to 15.6 ps at 5.0 GHz and 4.06 to 24.2 ps at 2.5 GHz, and worst tap steps of 36 to 255 % from T/32. The worst run was ss_wire2x with seed 3.

## Cause

Every tap passed through two or three cells, and a cell lands at a different share of its pair when its leading input comes from an end cell than from a mid cell, because the two edges have different shapes (note on the interpolator load code taken from the band). The first stage split a quarter period, so its mid position moved most with frequency. The four load codes left the best load to a coarse table, while the scans below show the worst step growing up to twice for a load 20 % off its best.

## Design

The mux picks one of the eight ring phases for a and the next one, T/8 later, for b. The octant is {quad1, quad0, pi2}, so the logic's tap code (8 quad + pi_code) is unchanged. Each phase drives the input of one clocked inverter into a and one into b, with its input devices at the rails, so a phase carries the same load whichever octant is selected. A 3-input decoder drives the enables, and one 6-fin inverter restores the polarity on each of a and b.

The interpolator is one stage of four taps on a and b. Tap k has 4-k units on a alone and k units on a and b together, where a unit is a 1-fin inverter or a 2+2 fin stack, so every tap has the same drive once b has switched and lags tap 0 by k/4 of the spacing. pi1 and pi0 pick one tap through a pass gate into the unchanged output buffer (2, 3 and 6 fins).

The integrating load on each tap is 1.9 fF plus a copy of the ring's band bank at 0.18 fF per unit of its bit 0 (0.112 of the ring's bank), switched by the band bits as the ring's own bank is. The load then follows the ring's capacitance over all 64 bands, in place of four load codes. A 10-fin inverter on b makes up the gate load that a carries beyond b.

| Port change | Before | Now |
|---|---|---|
| phase_mux | p0..p7 quad0 quad1 a b | p0..p7 octant0 octant1 octant2 a b (octant0 = pi2, octant1 = quad0, octant2 = quad1) |
| pi | a b code0 code1 code2 load0 load1 out | a b code0 code1 band0..band5 out (code0 = pi0, code1 = pi1) |

Every ring phase now drives the mux, so the top level must load p1, p3, p5 and p7 as it loads p0, p2, p4 and p6 (a 1-fin inverter each). The pidtc bench does so.

## Scans without mismatch

The first two octants (taps 0 to 8, `benches/dev/pidtc_octant.py` (removed, kept in commit e99817f), schematic, no mismatch, tt at 25 C, ss_wire2x at 125 C, ff at -40 C), worst step off T/32. The factor m scales every tap load.

| Design | tt, 5.0 GHz | ss_wire2x, 5.0 GHz | ff, 2.5 GHz |
|---|---|---|---|
| Pipelined, two stages, fixed loads 0.05 + 3.2u fF and 0.05 + 1.05u fF | 6.8 % (u = 2) | 18.8 % (u = 0.5), no edge at u = 1 | |
| Weighted, b dummy 13 fins, fixed load 0.1 + 6.4u fF | 12.6 % (u = 1) | 23.8 % (u = 0.5) | |
| Weighted, b dummy 10 fins, fixed load 0.1 + 6.4u fF | 10.9 % (u = 1) | 9.0 % (u = 0.5) | 17.5 % (u = 4) |
| Weighted, band bank 1.5 fF + 0.19 fF per unit, m = 0.8, 1, 1.2 | 11.9, 6.0, 10.1 % | 16.1, 12.5, 9.7 % | 19.6, 13.2, 16.9 % |
| Weighted, band bank 1.9 fF + 0.18 fF per unit (kept) | 5.4 % | 9.2 % | 12.6 % |

At 2.5 GHz the pipelined pair gave 24.9 % at tt (u = 2) and 15.2 % at ss_wire2x (u = 0.5), and at ff and 5.0 GHz 7.9 % (u = 4). The pipelined stages kept the mid cell of the second stage late at ss_wire2x (0.55 of its pair) and early at ff and 2.5 GHz (0.39 to 0.45), and the first stage's mid late at 2.5 GHz (0.56). With 13 fins on b, b ran 1 ps late at tt and 5.0 GHz and the step into the next octant was short. The kept loads (1.9 fF and 0.18 fF per unit) sit between the best of ss_wire2x, which wants more fixed load, and of ff at 2.5 GHz, which wants less.

## Result

The pidtc bench (schematic, one seed a run):

| Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct | CPU s | Before: inl_ps, inl_2g5_ps, pi_step_pct |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 1 | 2.172 | 3.414 | 27.586 | 36.50 | 599 | 4.085, 5.226, 61.85 |
| tt, 25 C | 2 | 2.173 | 4.133 | 28.393 | 45.93 | 554 | 3.021, 5.336, 63.08 |
| tt, 25 C | 3 | 3.229 | 4.002 | 30.737 | 35.13 | 630 | 4.096, 8.724, 65.50 |
| ss, 125 C | 1 | 2.991 | 4.261 | 45.423 | 46.29 | 496 | 4.575, 7.285, 66.43 |
| ss, 125 C | 2 | 2.712 | 5.008 | 47.201 | 57.58 | 451 | 2.848, 8.848, 74.22 |
| ss, 125 C | 3 | 4.687 | 5.601 | 51.419 | 51.98 | 490 | 6.027, 11.775, 99.60 |
| ss_wire2x, 125 C | 1 | 3.569 | 4.659 | 42.429 | 52.46 | 427 | 4.599, 11.345, 93.44 |
| ss_wire2x, 125 C | 3 | 4.530 | 6.118 | 48.040 | 59.82 | 454 | 15.632, 24.196, 255.38 |
| ss_wire2x, 125 C | 5 | 3.433 | 3.968 | 45.612 | 46.03 | 462 | 6.977, 12.103, 144.66 |
| ff, -40 C | 1 | 1.731 | 3.466 | 15.589 | 31.54 | 759 | 2.531, 4.055, 40.09 |
| ff, -40 C | 5 | 1.486 | 2.646 | 16.350 | 22.67 | 780 | 2.829, 4.287, 61.57 |
| ff, -40 C | 6 | 1.599 | 2.236 | 15.154 | 19.09 | 753 | 3.787, 8.836, 103.79 |

The figures before are those of the pipelined design at the same corner and seed, from the note on the load code taken from the band (its first table where the run is there, its second otherwise). Every interpolator figure is better than before at the same corner and seed. The inl row (3 ps) is met in 7 of the 12 runs (tt seeds 1 and 2, ss seeds 1 and 2, and every ff run) and missed by up to 1.69 ps in the others. The inl_2g5 row (6 ps) is met everywhere but ss_wire2x with seed 3, which misses it by 0.12 ps. The DTC range holds (at least 15.15 ps), and the pi_step row (15 %) is met nowhere.

## Attempts with mismatch

| Attempt | Run (schematic, 5.0 GHz, 32 taps) | Worst step | Kept design, same run |
|---|---|---|---|
| Taps, loads and b dummy twice as wide, mux gates 4 fins, mux buffers 12 fins | ss_wire2x, seed 3 | 70.0 % | 59.8 % |
| Taps, loads and b dummy twice as wide, loads times 1.2, mux buffers 12 fins | tt, seed 1 | 32.8 % | 36.5 % |
| As above, loads times 1.3 | ss_wire2x, seed 5 | 67.3 % | 46.0 % |

Two further designs were run without mismatch and dropped. Pass-gate trees in place of the decoders and clocked inverters, in both the mux and the tap select, gave 13.0 % at tt and 27.8 % at ss_wire2x (5.0 GHz, first two octants), because each later tap was pulled early by the earlier tap beside it. The tree in the mux alone gave 6.2 % at tt against 5.4 %, and took the same CPU time (71 against 70 s for nine taps), so it did not buy back the cost below.

## Open

- The pi_step row is missed (19.1 to 59.8 %), and the inl row in five runs, by threshold mismatch. At ss and ss_wire2x the error changes from octant to octant. In the tap sweep at ss_wire2x with seed 3 and 5.0 GHz, the ring's phases sit up to 3.7 ps off their T/8 places (p2), and the mux takes 37.4 to 39.6 ps to a and 39.0 to 43.8 ps to b. Doubling the mux gates left the widths of octants 1 and 2 at 20.6 and 29.8 ps, so there the ring's phase spacing is the larger part. At tt the error repeats in every octant (taps 1 and 3 about 1 ps early with seed 1), which is the taps' own mismatch.
- In the same run the mux and its buffers take 2.4 ps longer to b than to a on average (40.95 against 38.51 ps), while the b dummy was sized at tt. The dummy is an inverter and not a copy of the stacked devices that a drives, so its share does not follow the corner.
- The bench takes 427 to 496 CPU-seconds a run at ss and ss_wire2x, 554 to 630 at tt and 753 to 780 at ff, against 325 to 348, 394 to 433 and 517 to 566 before. The tap sweep has 413 devices against 341, and the mux alone 138 against 52.

## Later change

The octant select and the weighted stage were replaced in commit 854b8b1 by the quadrant select and three pipelined stages again, now with a restoring inverter behind every cell, loads that copy the ring's band bank, and devices sized against mismatch (note on the pipelined interpolator's sizing). The mux ports are again quad0 and quad1, and the interpolator takes code0 to code2 and the band.

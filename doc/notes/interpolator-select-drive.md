# Interpolator taps moved by the drive of its select nets

## What was seen

The pidtc bench drove the quadrant and interpolator codes through 1 kOhm from ideal sources, and the top level drives them through the logic's output drivers, code_drivers, 3-fin inverters. A tap sweep of the bench's form with the codes through code_drivers, at ss_wire2x, band 62, vctrl 0.273 V (4.95 GHz) and without mismatch, gave quadrant-boundary steps of 2.06 to 3.79 ps and an INL of 2.87 to 3.43 ps over G 8 to 13, where the bench gave 4.57 to 6.94 ps and 1.71 to 2.28 ps. Against the bench, inside each quadrant the taps with pi code bit 2 set moved about 1.45 ps later on average than those with it clear, and those with bit 1 set about 0.8 ps. With that drive the pidtc bench itself misses inl and inl_cal in 7 of 8 seeds at ss_wire2x (Result).

## Cause

Tap sweeps outside the bench at the same point, with the bench's other parts, moved each part of the drive in turn:

| Codes through code_drivers | Quadrant-boundary steps | INL over G 8 to 13 | Worst step against T/32 |
|---|---|---|---|
| none (1 kOhm from ideal sources) | 4.57 to 6.94 ps | 1.71 to 2.28 ps | 27.5 % |
| quad0 and quad1 | 4.58 to 6.38 ps | 1.72 to 2.28 ps | 27.4 % |
| pi2 | 2.90 to 5.19 ps | 2.51 to 3.07 ps | 54.0 % |
| pi1 | 3.86 to 6.19 ps | 2.01 to 2.58 ps | 38.8 % |
| all five | 2.06 to 3.79 ps | 2.87 to 3.43 ps | 67.3 % |

So the interpolator's codes move the taps, and the quadrant codes do not. Each stage selects its pair through four transmission gates of 48 fins (stage 1) or 16 (stage 2). The true select net of each stage was the code pin itself, and only its complement was formed inside, by one inverter. The edges that pass the gates kick their gate nets through the channel charge, and a kick on a gate while its edge passes changes the gate's resistance and so the edge's delay. The code pin's net recovers through whatever drives it, 1 kOhm in the bench and a 3-fin inverter in the top, while the complement recovers through the local inverter. The delay of every tap with the bit set or clear therefore followed the impedance of a net outside the interpolator, and the taps with bit 2 set moved late with the top's weaker driver.

## Fix

Each stage's select pair is now driven inside the interpolator by two inverters of equal strength, one fin for every four fins of select gate that they drive (48 fins for stage 1, 16 for stage 2), and the code pin sees one small inverter, a quarter of that size. Stage 3's 4-fin gates keep 1-fin drivers, now on both nets. The structure of the interpolator and its stages are unchanged.

Attempts at the same point as the table above, with the codes through code_drivers:

| Select drivers (stage 1, stage 2) | Boundary steps | INL over G 8 to 13 | Worst step |
|---|---|---|---|
| 12 and 4 fins on both nets | 3.62 to 5.40 ps | 1.80 to 2.61 ps | 42.5 % |
| 24 and 8 fins | 3.91 to 5.69 ps | 1.64 to 2.45 ps | 38.0 % |
| 48 and 16 fins (kept) | 4.08 to 5.87 ps | 1.56 to 2.35 ps | 35.3 % |
| select nets held by ideal sources | 4.37 to 6.15 ps | 1.67 to 2.23 ps | 30.7 % |

With 48 and 16 fins every tap lies within 0.15 ps of the table with the select nets held by ideal sources, from which the former interpolator's taps lay up to 1.44 ps away through code_drivers. The reference buffer, DTC and sample timing in place of the bench's held sampling clock moved that INL by 0.02 ps, so the bench keeps its held clock.

The pidtc bench now drives the quadrant, interpolator and DTC codes through code_drivers, as the top does, and its model tables for the loop model come from the same decks.

## Result

On the former interpolator the new bench showed the miss at ss_wire2x (`signoff sim signoff/pll.toml pidtc --corner ss_wire2x` on commit ff32c39, 8 seeds, schematic): inl 2.555 to 3.793 ps with 7 of 8 seeds over 3 ps, inl_cal 2.749 to 3.989 ps with 7 of 8 over, and pi_step 42.24 to 92.00 %.

With the select drivers the same bench, corner and seeds gave inl 1.706 to 2.596 ps, inl_cal 1.625 to 2.880 ps (seed 3, G held 9 to 11), inl_2g5 2.355 to 3.976 ps, dtc_range 42.138 to 48.416 ps and pi_step 28.04 to 61.07 % (seed 7), in the `.ci/run` on commit 0b1a628 (schematic). On the same bench the worst step falls by a third. Against the former bench's 55.16 % (seed 7, `.ci/run` on commit bb516d3) it reads 10.7 % higher, because that bench drove the select nets from ideal sources and hid the kicks.

In that `.ci/run` the rows are met in all 32 runs: inl 1.215 to 2.596 ps (ss_wire2x seed 3 the worst), inl_cal 1.212 to 2.880 ps (ss_wire2x seed 3), inl_2g5 1.893 to 3.976 ps and dtc_range at least 15.268 ps (ff seed 6). pi_step, still open, runs from 12.75 % (ff seed 2) to 61.07 % (ss_wire2x seed 7). The loop bench locks at every corner with the new interpolator (0.580 to 1.126 ps, drift at most 0.0155 ps a cycle), the model bench's cold start, bandwidth, peaking and cal_offset hold at every corner, and the jitter estimate at tt moves from 1.165 to 1.160 ps. The fractional spur at tt, a stretch row met there, moves from -62.1 to -56.5 dBc with the new tap table.

## What it changed elsewhere

The decks of the pidtc bench carry the code drivers of the codes that they drive, and leave out the others, which share only the ideal supplies with them (note on CI past its 7200 s on a slow machine). In the same `.ci/run` the pidtc bench took 233 to 365 CPU-seconds a run, against 216 to 369 in the `.ci/run` on commit bb516d3 with the codes from ideal sources. The interpolator's 16 added devices left the iterations of the 5.0 GHz tap deck at tt, seed 1, at 26166 against 26044 with the former interpolator and drive (hand runs), and the loop bench took 46.4 to 65.1 CPU-minutes a corner against 42.4 to 64.2 in the run on commit bb516d3.

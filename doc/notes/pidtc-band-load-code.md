# Interpolator load code taken from the band

## What was seen

With the load code set from N_int (interpolator load-code note), the sign-off run of the pidtc bench gave worst tap steps of 39 to 367 % from T/32, and an INL of 2.46 to 11.2 ps at 5.0 GHz and 4.59 to 40.2 ps at 2.5 GHz over the corners and seeds. The cells crossed early at ff and late at ss, because their drive changes by about 2.5 times between the two while the code follows the ratio alone.

## Cause

A cell interpolates correctly when its integrating load, over its drive, is a fixed share of the period. The ring sets its period the same way, with its band capacitance over its own drive. So the load that the interpolator needs follows the ring's capacitance, which the band code gives: a lower band holds more capacitance, and the ring needs a lower band both at a lower frequency and on faster devices.

The load was scanned on one quadrant without mismatch (`benches/dev/pidtc_loadscan.py` (removed, kept in commit e8ba2e1), a scan of the quadrant design that was removed with it, schematic, taps 0 to 8 at the band and vctrl that the bench finds). A load of u adds u times the switched load of one code step (1.6, 1.4 and 0.45 fF, the earlier step) to the earlier code 0 loads (1.5, 0.4 and 0.15 fF) as fixed capacitors. These scans ran at ngspice's default charge tolerance, so each step carries up to about 0.9 ps of numerical error at 5.0 GHz (CPU and accuracy note of the pidtc bench). The worst step off T/32 was:

| Corner, frequency | Band | u = -0.25 | 0 | 0.5 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 5.0 GHz | 61 | 35.3 % | 31.9 % | 86.0 % | no edge | | | | | |
| ss_wire2x, 5.0 GHz | 61 | 39.9 % | 74.3 % | | | | | | | |
| tt, 5.0 GHz | 53 | | 22.0 % | 17.6 % | 20.5 % | 87.6 % | | | | |
| ff, 5.0 GHz | 39 | | 51.3 % | | 18.5 % | 16.1 % | 16.5 % | | | |
| ss, 2.5 GHz | 45 | | 46.9 % | | 31.3 % | 28.7 % | 85.9 % | | | |
| tt, 2.5 GHz | 27 | | | | 48.8 % | 32.1 % | 24.5 % | 19.8 % | | |
| ff, 2.5 GHz | 0 | | | | | 103 % | 56.8 % | 35.1 % | 29.2 % | 24.9 % |

The best u falls with the band, close to u = 0.17 (56 - band), over every corner and both ends of the range. Above the best load the cells stop swinging within half a period and the last tap of a quadrant runs late. Below it the mid cells cross early.

## Fix

- The logic sets the load code from the band code by the table in `cells/pi.sp`: code 0 for bands 49 to 63, 1 for 36 to 48, 2 for 23 to 35 and 3 for 0 to 22. The pidtc bench applies the same table (`wachi.pidtc.band_load_code`).
- The switched load of one code step is 2.3 times the earlier one (3.7, 3.2 and 1.05 fF from the first stage to the last).
- The code 0 loads fell from 1.5, 0.4 and 0.15 fF to 1.1, 0.05 and 0.05 fF, so the four codes sit at u = -0.25, 2.05, 4.35 and 6.65. With the earlier loads, the doubled wire load at ss_wire2x made the last tap of a quadrant later than the first tap of the next, and with seed 3 the output missed an edge at tap 22.

## Result

One quadrant without mismatch at 3.5 GHz (`benches/dev/pidtc_quadrant.py` (removed, kept in commit e8ba2e1), a scan of the quadrant design that was removed with it, schematic, at the band's code, default charge tolerance) gives a worst step of 17.8 % at tt (code 1), 33.1 % at ss (code 0) and 27.4 % at ff (code 3).

The pidtc bench (schematic, one seed a run, every sweep at a charge tolerance of 1e-16 C):

| Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct |
|---|---|---|---|---|---|
| tt, 25 C | 1 | 4.085 | 5.226 | 27.586 | 61.85 |
| tt, 25 C | 2 | 3.021 | 5.336 | 28.393 | 63.08 |
| ss, 125 C | 1 | 4.575 | 7.285 | 45.423 | 66.43 |
| ss, 125 C | 2 | 2.848 | 8.848 | 47.201 | 74.22 |
| ss_wire2x, 125 C | 1 | 4.599 | 11.345 | 42.429 | 93.44 |
| ss_wire2x, 125 C | 3 | 15.632 | 24.196 | 48.040 | 255.38 |
| ss_wire2x, 125 C | 5 | 6.977 | 12.103 | 45.612 | 144.66 |
| ff, -40 C | 1 | 2.531 | 4.055 | 15.589 | 40.09 |
| ff, -40 C | 5 | 2.829 | 4.287 | 16.350 | 61.57 |
| ff, -40 C | 7 | 1.836 | 4.057 | 15.753 | 36.05 |

Before the sweeps moved to the tighter tolerance (CPU and accuracy note of the pidtc bench), the same design gave the figures below, with the tap sweeps at the default tolerance except where a sweep at ff stopped and ran again at 1e-16 C. These runs include the three that gave no figure before (ss_wire2x seed 3, ff seeds 5 to 7).

| Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct |
|---|---|---|---|---|---|
| tt, 25 C | 1 | 4.075 | 5.366 | 27.515 | 60.78 |
| tt, 25 C | 2 | 3.418 | 6.063 | 28.203 | 62.21 |
| tt, 25 C | 3 | 4.096 | 8.724 | 30.550 | 65.50 |
| ss, 125 C | 1 | 4.722 | 7.449 | 45.544 | 67.60 |
| ss, 125 C | 2 | 3.144 | 8.878 | 47.172 | 74.28 |
| ss, 125 C | 3 | 6.027 | 11.775 | 51.383 | 99.60 |
| ss_wire2x, 125 C | 1 | 5.252 | 11.058 | 42.496 | 96.65 |
| ss_wire2x, 125 C | 3 | 15.613 | 23.415 | 48.013 | 253.78 |
| ss_wire2x, 125 C | 5 | 7.715 | 11.899 | 45.591 | 172.67 |
| ff, -40 C | 1 | 2.545 | 4.227 | 15.408 | 40.09 |
| ff, -40 C | 2 | 2.030 | 4.933 | 15.688 | 49.07 |
| ff, -40 C | 5 | 3.114 | 4.289 | 16.350 | 62.57 |
| ff, -40 C | 6 | 3.787 | 8.836 | 15.000 | 103.79 |
| ff, -40 C | 7 | 2.396 | 4.146 | 15.590 | 38.56 |

Every run now gives its figures, and the DTC range holds (at least 15.0 ps) at every corner and seed that ran. The runs made after the pump pulse in the sample timing became a chain of loaded inverters (the first table, and ss_wire2x seed 5 in the second) give the same DTC range as those before. In the first table the inl row is met at ss seed 2 and at ff seeds 1, 5 and 7, and the inl_2g5 row at tt and ff. The pi_step row is met nowhere, and ss_wire2x is the worst corner for every step row.

## Attempts on the step rows

The pi_step row (15 %), the inl row (3 ps) and the inl_2g5 row (6 ps) are not met. These designs were run with mismatch (schematic):

| Attempt | Run | inl_ps | inl_2g5_ps | pi_step_pct |
|---|---|---|---|---|
| Load code from N_int (earlier design) | sign-off, tt, seed 1 | 3.59 | 4.59 | 57.2 |
| Load code from the band, code 0 loads 1.5, 0.4 and 0.15 fF | pidtc bench, tt, seed 1 | 3.50 | 5.77 | 68.0 |
| Load code from the band, code 0 loads 1.1, 0.05 and 0.05 fF (kept) | pidtc bench, tt, seed 1 | 4.08 | 5.37 | 60.8 |
| As kept, first stage four times and second stage twice as wide, mux buffers 6 and 24 fins | quadrant 0 at tt, 5.0 GHz, seed 1, u = 0 and 0.5 | | | 94.2 and 56.9 |
| As kept, first stage's lagging devices 3 fins in place of 2 | quadrant 0 at tt, 5.0 GHz, seed 1, code 0 | | | 47.7 |
| Kept, every sweep at 1e-16 C | pidtc bench, tt, seed 1 | 4.09 | 5.23 | 61.9 |

Every row but the last ran at the default charge tolerance.

The wider first and second stages moved the loads' working point, and were not retuned. The larger first-stage stack put the first stage's mid tap 0.28 of a step early at 5.0 GHz (against 0.39 with 2 fins and the earlier code 0 loads) but 0.35 of a step late at 2.5 GHz, where the worst step without mismatch grew to 29.3 % (tt, the loads of code 2 as fixed capacitors), so the stack share that centres the mid cell depends on the frequency. With 4 fins, tt at 5.0 GHz gave 22.4 % without mismatch and 42.7 % with seed 1, and ss at 5.0 GHz 36.8 % without mismatch. A larger added load in the second and third stages (1.4 times that of the first) made tt at 2.5 GHz worse without mismatch, 37.2 % against 21.2 %.

## Open

With mismatch the steps repeat in every quadrant, so the interpolator's own devices set them and not the ring or the mux. At tt with seed 1 and 5.0 GHz, the step from tap 3 to tap 4 is 0.41 to 0.52 of T/32 in every quadrant and the step from tap 5 to tap 6 is 1.39 to 1.54, against 0.78 and 1.14 without mismatch. Taps 4 and 5 of each quadrant, the two that pass the first stage's midy cell through the second stage's end cell, sit 0.9 of a step early. Widening the first stage four times moved them to 0.65 of a step early and left the step from tap 3 to tap 4 at 0.43, so part of the error sits in the later stages, where the third stage's mid cell lands at 0.45 to 0.49 of its pair when the leading input comes from an end cell and at 0.53 to 0.63 when it comes from a mid cell, whose edge is slower (scan at tt with u = 0.5 and at ss with u = 0, no mismatch). A cell whose output edge does not depend on which pair it took (an end cell and a mid cell with the same final slope), and second and third stages wide enough for 2 % of T/32 per sigma, are not built. The first stage, which splits a quarter period, is the one whose mid position moves most with frequency. Taking the ring's odd phases too and picking among eight phases would leave two stages that split an eighth and a sixteenth of a period, but it needs a 3-bit phase select, a 2-bit interpolator code and a new reference phase for the bench.

## Later change

The quadrant mux and the three-stage interpolator were replaced by the octant select and one weighted stage, whose tap loads copy the ring's band bank and take the band bits themselves, so the load code and its table were removed from the cells, the logic and the benches (note on the octant select). The pipelined stages came back in commit 854b8b1 with band-following loads in every cell and no load code (note on the pipelined interpolator's sizing).

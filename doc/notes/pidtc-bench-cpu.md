# CPU time and accuracy of the pidtc bench

## What was seen

The pidtc bench took 377 to 488 CPU-seconds a run at tt, 378 to 428 at ss and ss_wire2x and 892 to 1066 at ff, for 32 runs in sign-off. At ff every tap sweep needed a second run with the tighter charge tolerance (1e-16 C), and once one had, every later run of the bench, the DTC sweep included, ran with it.

While the cost was cut, the same tap sweep (tt, 5.0 GHz, seed 2, schematic) was run at three charge tolerances:

| Charge tolerance | Time points | CPU | Ring period | Worst step | Tap delays against 1e-17 C, about their mean |
|---|---|---|---|---|---|
| 1e-14 C (ngspice default) | 4572 | 86 s | 201.02 ps | 51.4 % | up to 0.88 ps |
| 1e-16 C | 9471 | 151 s | 199.69 ps | 44.4 % | up to 0.14 ps |
| 1e-17 C | 17557 | 248 s | 199.66 ps | 43.8 % | |

So the default tolerance, which the bench used everywhere but at ff, gave tap delays that were off by up to 0.88 ps, about 14 % of T/32 at 5.0 GHz. The DTC sweep moved by at most 0.2 ps between 1e-14 and 1e-16 C.

## Cause

Every transient of the bench runs at its largest time step most of the time (95 % of the steps of a tap sweep at 4 ps, 93 % of the DTC sweep's at 3 ps). At the default tolerance the step control accepts these steps across the interpolator's edges, so the crossings are placed coarsely and the ring's period drifts by 0.7 %. A tap sweep costs about 16 ms of CPU a time point for its 341 devices, and the DTC sweep about 3 ms for its 101. The tap sweep near 5.0 GHz held every tap for three cycles, although the latency from the mux input to the output (at most about 190 ps at ss) leaves more than 100 ps of margin at two and a half. At ff the tap sweeps at the default tolerance stopped now and then with a time step too small, on vctrl or on a band input and at any time in the run (at 13 ps, 3.3 ns and 7.4 ns of the 2.5 GHz sweep with seeds 6, 5 and 7), and then ran again from the start.

## Fix

- Every tap sweep and DTC sweep runs at a charge tolerance of 1e-16 C. This costs about twice the time points in a tap sweep and 4 % in the DTC sweep, and no run at ff then needs a second try.
- Each tap holds two and a half cycles at periods below 300 ps and two cycles above. The measured edge then still enters the mux at least 50 ps after its code changes. A code change at ss_wire2x can swallow the output edge that it lands on, which left one edge in the window of tap 8 with seeds 1 and 3 at 5.0 GHz, so such a window needs only one edge, the last, within one and a half periods of its end.
- A search that stops with a time step too small runs again at the tighter tolerance, and later searches keep it.
- A bench that had to start one run from rest starts its later runs from rest at once, without the failing operating point first.
- Every run prints its own CPU time.

Other savings were tried and dropped (`benches/dev/pidtc_stepcheck.py` (removed, kept in commit e99817f), schematic, no mismatch):

| Trial | Result |
|---|---|
| 8 ps largest step in the tap sweep (tt, 5.0 GHz) | stopped with a time step too small |
| 6 ps largest step in the DTC sweep | 29 against 51 CPU-seconds at tt, but the range moved from 28.00 to 27.15 ps and single codes by up to 0.85 ps, and the run at ff stopped |
| 1e-15 C in place of 1e-16 C (ff, 2.5 GHz, seed 6) | 115 against 215 CPU-seconds, but the ring's period moved by 0.55 ps and the tap delays by 0.45 ps about their mean |

## Result

The pidtc bench (schematic, CPU time as ngspice reports it to the bench, with the machine shared):

| Corner | Seed | Search | Taps at 5.0 GHz | Taps at 2.5 GHz | DTC | Whole run |
|---|---|---|---|---|---|---|
| tt, 25 C | 1 | 33 | 177 | 111 | 73 | 394 |
| tt, 25 C | 2 | 40 | 189 | 148 | 57 | 433 |
| ss, 125 C | 1 | 29 | 122 | 108 | 66 | 325 |
| ss, 125 C | 2 | 28 | 101 | 125 | 74 | 328 |
| ss_wire2x, 125 C | 1 | 31 | 136 | 111 | 65 | 345 |
| ss_wire2x, 125 C | 3 | 32 | 124 | 118 | 68 | 343 |
| ss_wire2x, 125 C | 5 | 40 | 124 | 123 | 60 | 348 |
| ff, -40 C | 1 | 27 | 227 | 207 | 87 | 549 |
| ff, -40 C | 5 | 37 | 247 | 206 | 71 | 566 |
| ff, -40 C | 7 | 35 | 218 | 181 | 77 | 517 |

The aim of about 3 minutes a run is not met. A run takes 394 to 433 CPU-seconds (6.6 to 7.2 minutes) at tt, 325 to 348 CPU-seconds (5.4 to 5.8 minutes) at ss and ss_wire2x and 517 to 566 CPU-seconds (8.6 to 9.4 minutes) at ff. At the default tolerance the runs took 195 to 291 CPU-seconds at tt, ss and ss_wire2x, but their tap delays carry the error above. The CPU time of the same deck moved by up to 40 % between runs (the DTC sweep at tt took 52 and 83 seconds) while other simulations shared the machine.

The present CPU time of each deck and the finer trap retry at ff are in the note on the pidtc bench's CPU time against its budget.

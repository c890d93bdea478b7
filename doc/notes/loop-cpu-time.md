# CPU time of the whole loop with the pipelined interpolator

## What was seen

With the pipelined interpolator, the held stack nodes and the project's own PFD and code drivers, the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt` on commit ff468f9, schematic, on a shared 8-core machine) spent about 14 minutes on the model's fit and about 6 minutes on each 16 ns alignment run. Its lock run of 186 ns (a 10 ns hold, 24 cycles to settle and the 20-cycle window) would have needed about 68 more minutes, so the bench would have stopped at its time-out of 75 minutes. The lock deck was therefore run to its end by hand (below).

## Cause

The top level now holds 938 devices, against about 660 with the octant mux, because the interpolator has twelve cells, each with its own copy of the ring's band bank, and the mux gates carry hold devices. Its deck takes about 53 ms of CPU a time point, and the 3 ps largest step sets most time points, so the whole loop costs about 22 CPU-seconds a simulated nanosecond, twice the 11 of the first loop.

Two ways to cut it were tried on the second alignment deck of that run (16 ns, hand runs):

| Trial | Result |
|---|---|
| 4 ps largest step | stopped at 5.1 ns, singular matrix on the ramp of a stage-2 end cell |
| 4 ps, with the first nanosecond held to 2 ps steps | stopped at 12.3 ns, singular matrix on the inner node of the stage-2 gate load of y (a device with drain and source at a rail); 302 CPU-seconds to that point |
| 3 ps and `xtrtol=7` (the XSPICE bridges otherwise set trtol to 1) | ran through in 287 CPU-seconds with 5426 time points against 5704, 30 ppm off in the held frequency, so it saves only 5 % |

## Fix

None within the budget. The loop bench keeps its 3 ps step and runs to its end, with a time-out of 90 minutes, because lock_typical and power are taken from its lock run at tt. To hold CI within its time, the lock run settles for 8 to 12 cycles before its 20-cycle window, the preset is trimmed in two held runs, the ring bench runs its bands for fewer periods, and the pidtc bench retries a stopped tap sweep with trap at 2 ps before it falls back to gear (notes on the CPU time of the ring and pidtc benches).

At tt the bench took 67 minutes of wall time on a loaded machine: 12 minutes for the model's fit, 6 and 5.5 minutes for the two alignment runs, and 2605 CPU-seconds for the lock run of 138 ns (`signoff sim signoff/pll.toml loop --corner tt` on commit a1f19b0, schematic), again about 19 CPU-seconds a simulated nanosecond. In the `.ci/run` on commit 45b6ff8, with two alignment runs at every corner, the bench printed 58.1 CPU-minutes at tt and 53.1 and 53.4 at ss and ss_wire2x, and CI took 101 minutes. The specification allows two runs in place of the whole loop where it would take longer than 30 minutes a corner: a settling run with behavioural oscillator and dividers fitted to their benches at that corner, and ten reference cycles on transistors started in lock that show the right count and a correction of the right sign. With the ring (120 transistors) and the divider (135) as behavioural blocks the settling run would still carry about 700 transistors, so it would save only about a quarter of the CPU, and the change stays proposed (`bench:loop_two_runs`).

The bench was also shortened where it did work that no figure uses: the model's fit leaves out the helper pump, and its tap table is taken at the ring fit's own band and vctrl without the interpolator bench's band search.

## The lock run at tt, run by hand

The lock deck that the bench wrote at tt (commit ff468f9, schematic, 186 ns, the model's settling of 24 cycles and the 20-cycle window) was run to its end outside the bench, in 58.5 CPU-minutes and 65847 time points (18.9 CPU-seconds a simulated nanosecond), and its waveforms were measured with the bench's own functions and a model fitted at tt on the same netlist. The loop did not lock (note on the hold measuring the frequency too early):

| Figure | Value | Row |
|---|---|---|
| phase_error_ps | 11.38 | lock_typical, at most 5 ps: missed |
| power_mw | 4.14 | power, at most 32 mW |
| ref_spur_dbc | -47.7 | ref_spur, at most -35 dBc |
| escapes | 0 | escapes, 0 |
| drift_ps_per_cycle | 1.13 | drift, at most 0.02 ps: missed |
| agree_pct | 25.9 | model_agreement, at most 20 %: missed |
| frequency_error_ppm | -0.9 (from the hold) | |

The residue at the first sample was 0x9000 (three falling edges after the reset), and the tap on the deck's code nets agreed with it.

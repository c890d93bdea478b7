# CPU time of the pidtc bench against its budget

A run of the pidtc bench searches the ring's band and vctrl for 5.0 and 2.5 GHz (two decks, five transients), sweeps the 32 taps at each frequency with the ring, mux, interpolator and sampler (two decks), and sweeps the 64 DTC codes (one deck). The budget is 300 CPU-seconds a run, because sign-off runs the bench 32 times.

## How the time is spent

Every tap and DTC sweep runs with trap at its largest step of 3 ps for 93 to 97 % of its time points (tt, seed 1, schematic, commit a1f19b0), so the number of points follows the simulated time (17.5 ns at 5.0 GHz, 27.1 ns at 2.5 GHz, 65.5 ns for the DTC). Newton takes about 4.4 iterations a point in the tap sweeps and 3.3 in the DTC sweep, and nearly all of the CPU goes to evaluating the devices (about 6 ms an iteration for the tap decks and 1.2 ms for the DTC deck). In the searches, the operating point at the start of each of the five transients fails its first Newton solve with a singular matrix on `xmux.sel2` and needs dynamic gmin stepping, which costs about 5.5 CPU-seconds each, or about 27 of the 75 CPU-seconds of the search in the same run.

At ff (-40 C) the 5.0 GHz tap sweep stops with trap at 3 ps in every seed that ran (1, 2, 3 and 5), for example at 3.12 ns with seed 1 and 1.85 ns with seed 2, on vctrl and after singular-matrix warnings on the ramp of the stage-2 end-y cell. It then ran again with gear at 1e-16 C, which took 607 and 629 CPU-seconds with seeds 1 and 2, more than half of the run (schematic, commit a1f19b0). The stop moves when the integration changes a little, and none of the following got the sweep through (ff, seed 1, schematic, commit a1f19b0):

| Change to trap at 3 ps | Stopped at | Warnings before the stop |
|---|---|---|
| none (1 TOhm shunt) | 3.12 ns | ramp of the stage-2 end-y cell |
| 1 GOhm shunt | 6.9 ns | internal drain of the stage-3 y load (`xpi.nnyload`) |
| 100 MOhm shunt | 4.4 ns | ramp of the stage-2 end-y cell |
| xmu=0.45 | 1.1 ns | internal drain of the stage-2 y load |

Trap at 2.5 ps and at 2 ps ran through the whole sweep. The waveform saved up to the stop shows the stack nodes of the stage-2 end-y cell at -0.145 V and the mux select `xmux.sel0b` kicked to -0.265 V, so the cells carry nodes with little capacitance that the phases drive past the rails at ff. The stop itself could not be tied to one node.

## Change

A tap sweep that stops with trap at 3 ps runs trap again at 2 ps, and falls back to gear at 1e-16 C only where that stops as well. At tt, ss and ss_wire2x trap at 3 ps runs through, so those decks and their figures are unchanged. At ff the 5.0 GHz figures now come from trap at 2 ps in place of gear.

## Result

CPU-seconds of each deck as the bench prints them, and the figures of the same run, all from the schematic. Runs before the change are on commit a1f19b0 and runs after it on commit 6d5a4da. The 5.0 GHz sweep at ff includes the trap run that stopped.

| Run | Commit | Search | Taps at 5.0 GHz | Taps at 2.5 GHz | DTC | Whole run | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, seed 1 | a1f19b0 | 75 | 162 | 221 | 85 | 543 | 1.893 | 3.247 | 27.687 | 30.35 |
| tt, seed 1 | 6d5a4da | 74 | 146 | 219 | 75 | 513 | 1.893 | 3.247 | 27.687 | 30.35 |
| tt, seed 2 | a1f19b0 | 82 | 172 | 208 | 74 | 537 | 1.597 | 2.049 | 28.348 | 15.80 |
| tt, seed 2 | 6d5a4da | 70 | 157 | 184 | 68 | 480 | 1.597 | 2.049 | 28.348 | 15.80 |
| ss_wire2x, seed 6 | a1f19b0 | 64 | 157 | 216 | 79 | 516 | 5.671 | 3.653 | 42.133 | 91.87 |
| ss_wire2x, seed 6 | 6d5a4da | 68 | 148 | 203 | 70 | 489 | 5.671 | 3.653 | 42.133 | 91.87 |
| ss, seed 1 | 6d5a4da | 61 | 142 | 212 | 76 | 492 | 2.691 | 3.919 | 45.801 | 55.67 |
| ff, seed 1 | a1f19b0 | 85 | 607 | 238 | 88 | 1049 | 1.867 | 2.961 | 15.428 | 30.10 |
| ff, seed 1 | 6d5a4da | 73 | 228 | 212 | 83 | 596 | 1.905 | 2.961 | 15.428 | 28.33 |
| ff, seed 2 | a1f19b0 | 83 | 629 | 254 | 87 | 1075 | 1.191 | 2.078 | 15.738 | 14.42 |
| ff, seed 2 | 6d5a4da | 75 | 247 | 220 | 84 | 626 | 1.117 | 2.078 | 15.738 | 14.42 |
| ff, seed 3 | 6d5a4da | 138 | 217 | 223 | 62 | 641 | 1.493 | 2.954 | 17.326 | 22.37 |
| ff, seed 5 | 6d5a4da | 51 | 213 | 213 | 86 | 576 | 1.459 | 2.710 | 16.290 | 24.80 |

At tt and ss_wire2x the decks are the same on both commits and the figures agree exactly, so the CPU of a deck there moved only with the load of the shared machine (by up to 15 %, the search at tt with seed 2). At ff the figures moved by at most 0.074 ps in inl_ps and 1.8 points in pi_step_pct. There is no run of ss, or of ff with seeds 3 and 5, before the change on commit a1f19b0. The decks of ss do not change, and at ff with seeds 3 and 5 trap at 2 ps ran through as well. The search at ff with seed 3 stopped once and ran again at 1e-16 C, and with seed 5 it ran from rest, as the bench already provides.

The budget of 300 CPU-seconds is not met at any corner. The two tap sweeps alone take about 380 CPU-seconds at tt with trap at 3 ps, and a run at ff now takes about 100 CPU-seconds more than at tt, for the stopped 3 ps attempt and the finer step at 5.0 GHz.

## Savings that were measured and dropped

Each trial changed one deck of a run above and was scored by the figures that the run gives with that deck in place of its own (schematic, commit a1f19b0).

| Trial | Run | CPU of the deck | Effect |
|---|---|---|---|
| 4 ps largest step in the 2.5 GHz tap sweep | tt, seed 1 | 192 against 221 s | tap delays moved by up to 0.36 ps about their mean, figures within 0.03 |
| trap at 2.5 ps in place of 2 ps for the stopped 5.0 GHz sweep | ff, seed 1 | 201 against 235 s | inl_ps moved by 0.091 ps against gear, where 2 ps moved it by 0.038 ps |
| 6 ps largest step in the 2.5 GHz tap sweep | tt, seed 1 | | stopped, singular matrix on a mux drain |
| 4 ps largest step in the DTC sweep | tt, seed 1 | 63 against 85 s | codes moved by up to 0.5 ps, inl_2g5_ps by 0.165 ps |
| 10 or 20 ps largest step in the DTC sweep, trap or gear | tt, seed 1 | | stopped on ref within the first nanosecond |
| DTC period of 0.5 ns | tt, seed 1 | 48 against 85 s | inl_ps moved by 0.057 ps |
| DTC period of 0.5 ns | ss_wire2x, seed 6 | 41 against 79 s | codes moved by up to 3.2 ps, range from 42.13 to 38.96 ps, because the deck does not settle within half of the shorter period there |
| DTC period of 0.5 ns | ff, seed 1 | 44 against 88 s | codes moved by 0.06 ps, yet G moved from 25 to 27 and inl_ps by 0.096 ps |
| search from rest (uic) | tt, seed 1 | 60 against 75 s | vctrl moved by 1.3 and 1.7 mV |
| 1 GOhm shunt and only the two measured nodes saved in the 5.0 GHz tap sweep | tt, seed 1 | 164 against 162 s | no change in CPU, inl_ps moved by 0.013 ps |
| vntol=1e-4 as well | tt, seed 1 | 161 s | 3 % fewer Newton iterations, inl_ps moved by a further 0.044 ps |
| reltol=2e-3 in the 5.0 GHz tap sweep | tt, seed 1 | 164 against 162 s | 3 % fewer Newton iterations, inl_ps moved by 0.062 ps |
| xmu=0.45 in the 5.0 GHz tap sweep | tt, seed 1 | 165 against 162 s | tap delays moved by 0.26 ps about their mean |

The cycles each tap holds were left alone, because the window less one period must still cover the latency from the mux input to the output at ss.

## Accuracy of the figures

Note that the figures carry numerical noise of about the size of the tolerance that a change of integration must meet. Crossings are placed by straight lines between time points, and on the interpolator output a cubic fit through the same points moves single crossings by up to 0.22 ps (0.07 ps rms). Taken from the same waveforms (tt, seed 1, schematic, commit a1f19b0), this moves inl_2g5_ps from 3.247 to 3.136 ps and the worst 5.0 GHz step from 29.96 to 27.54 %. A change of vntol from 1 uV to 100 uV, which cannot matter to the circuit, moved inl_ps of the same run by 0.044 ps. You should therefore read a change of up to about 0.1 ps in inl_ps or inl_2g5_ps, or of 2 points in pi_step_pct, between two integrations as noise.

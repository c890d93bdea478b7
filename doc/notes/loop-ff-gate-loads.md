# Stops at ff named on the gate loads

## What was seen

The mux's odd-phase dummies (cells/phase_mux.sp) and the interpolator's y gate loads (cells/pi.sp) are MOS capacitors with drain, source and bulk on one rail. At ff (-40 C, 0.735 V) the runs that stop with trap at 3 ps mostly name the inner node of one of them:

- The loop bench's second alignment run stopped at 7.585 ns after six singular-matrix warnings on `n.xpll.xmux.npodd7#di`, from the same deck in the `.ci/run` on commit 45b6ff8 and in `signoff sim signoff/pll.toml loop --corner ff` on commit a1f19b0.
- In the `.ci/run` on commit 45b6ff8 the 5.0 GHz tap sweep of the pidtc bench stopped at 3 ps with every one of the eight ff seeds, between 0.096 and 3.12 ns. Seven of them named the inner node of a gate load (the stage-1, stage-2 or stage-3 y load, or `xmux.npodd3`), and seed 1 named the ramp of the stage-2 end-y cell. All eight then ran through with trap at 2 ps, in 176 to 230 CPU-seconds for the sweep with its stopped attempt.

Each stop has the same course. The last steps before the stop are full 3 ps steps, and after the first singular solve it accepts no further time point, while the step falls to 3.75e-24 s. The trouble node that ngspice then reports is the first free node of the deck (`ref` in the loop deck, `vctrl` in the tap sweep) whatever the circuit does there, so it marks the failed solve rather than a node.

## Cause

The gate loads are not the cause. Built as the input devices of a deselected gate, with the drain on its own node held at the rail by an always-on device, they no longer appear in any warning, yet the decks still stop:

- The loop's align1 deck runs past 7.585 ns and stops at 9.045 ns, with no singular-matrix warning.
- The tap sweeps with seeds 4 and 5 stop at the same instant as before (0.450 ns), now after warnings on the inner nodes of the lagging devices of the stage-2 mid-x and stage-1 end-y cells.
- The tap sweep with seed 8 runs past 0.096 ns and stops at 2.92 ns.

The stops follow the integration, as the notes on the whole loop at ff and on the pidtc bench's CPU time found. With trap at 2.5 or 2 ps the loop's align1 deck runs through its 16 ns, while gear at 3 ps still stops (tap sweep, seed 8, 0.914 ns, stage-2 y load). The first failure is a singular solve, not a slow Newton iteration, because 100 iterations a time point in place of 10 give the same stops (seeds 4 and 8).

Part of the trouble lies in the kit's gate-current branch at -40 C, as in the note on the MMD and PFD operating point. With `igcmod = 0` in copies of every card the first stops go away, but the decks still stop later (loop align1 at 9.045 ns, tap sweep seed 8 at 8.90 ns), and with `gidlmod = 0` as well the tap sweep stops at 8.60 ns. These copies are diagnosis only. The stops thus belong to the 3 ps step at -40 C on a circuit whose nodes are driven beyond the rails by design (the band plates of the ring and the interpolator up to 0.28 V above vdd, the stack nodes of the stage-1 cells down to 0.15 V below ground), and no single cell can be mended for them.

## Remedy

The gate loads stay as they are. The loop bench at ff needs a largest step of 2 ps, or 2.5 ps at the least, as the pidtc bench's tap sweeps already take after a stop at 3 ps. The deck at tt, ss and ss_wire2x keeps its 3 ps, at which it runs through there.

With trap at 2 ps the lock run at ff also runs through its 138 ns, without a warning, in 2803 CPU-seconds (about 20 a simulated nanosecond). It was built by hand from the align1 run at 2 ps, with the bench's own trim of the preset (-374 ppm to 0.37345 V) and of the reference (to 880.9 ps), from K' and the null as the bench's log prints them (0.700 /V, -4.41 ps), and with vmid and vhold started where align1 started them rather than where it ended. Read by the bench's own report, it gives a phase error of 4.95 ps, a reference spur of -65.4 dBc, no escape, a final sampled error of 5.59 ps and a drift of 0.235 ps a cycle (not settled), near the figures at tt. With the fit and the two alignment runs the bench at ff would take about 15 + 12 + 47 CPU-minutes at 2 ps, inside its 90 minutes.

## Runs

Every run is a hand run of a deck that the benches wrote, on the schematic. The loop deck is the align1 deck of `signoff sim signoff/pll.toml loop --corner ff` on commit a1f19b0, the same to the letter as that of the `.ci/run` on commit 45b6ff8, and its cells and deck text are those of commit d2636db. The tap decks are the 5.0 GHz sweeps of the `.ci/run` on commit 45b6ff8, with trap at 3 ps and the 1 TOhm shunt of the bench's first attempt. A held gate load is the same device with its drain on a node held at the rail by an always-on device of one sixteenth of its fins in the mux (2 fins for 32) and a quarter in the interpolator (48, 12 and 3 fins), with a wire capacitance on that node. The hold devices of the tap decks carry no threshold draw.

| Deck | Change | Reached | CPU-seconds | Warnings before the stop |
|---|---|---|---|---|
| loop align1 | none | 7.585 ns | 108 | `xmux.npodd7` inner node |
| loop align1 | held gate loads | 9.045 ns | 198 | none |
| loop align1 | `igcmod = 0` | 9.045 ns | 160 | none |
| loop align1 | trap at 2.5 ps | 16 ns, through | 293 | none |
| loop align1 | trap at 2 ps | 16 ns, through | 363 | none |
| loop lock, built from align1 at 2 ps | trap at 2 ps | 138 ns, through | 2803 | none |
| taps, seed 8 | none | 0.096 ns | 1.5 | stage-2 y load |
| taps, seed 8 | held gate loads | 2.92 ns | 34 | none |
| taps, seed 8 | `igcmod = 0` | 8.90 ns | 73 | none |
| taps, seed 8 | held gate loads, `igcmod = 0` | 8.90 ns | 66 | none |
| taps, seed 8 | held gate loads, `igcmod = 0` in the interpolator only | 8.90 ns | 73 | ring phase p4 |
| taps, seed 8 | held gate loads, `igcmod = 0` outside the interpolator | 6.97 ns | 59 | none |
| taps, seed 8 | `igcmod = 0` and `gidlmod = 0` | 8.60 ns | 68 | none |
| taps, seed 8 | gear | 0.914 ns | 8.3 | stage-2 nMOS y load |
| taps, seed 8 | 100 iterations a time point | 0.096 ns | 1.5 | stage-2 y load |
| taps, seed 4 | none | 0.450 ns | 4.6 | stage-1 y load |
| taps, seed 4 | held gate loads | 0.450 ns | 2.6 | stage-2 mid-x lagging device |
| taps, seed 4 | 100 iterations a time point | 0.450 ns | 4.3 | stage-1 y load |
| taps, seed 5 | none | 0.450 ns | 3.8 | stage-1 nMOS y load |
| taps, seed 5 | held gate loads | 0.450 ns | 2.6 | stage-1 end-y lagging device |

The align1 deck costs about 14 CPU-seconds a simulated nanosecond with trap at 3 ps up to its stop, 18 at 2.5 ps and 23 at 2 ps.

## The loop bench at 2 ps below 0 C

The loop bench now integrates its decks with trap at 2 ps when the corner's temperature lies below 0 C, and at 3 ps otherwise, so ff runs at 2 ps and the other corners are unchanged. The model's tap and DTC tables stay at 3 ps, which moved the ff tap delays by at most about 0.07 ps in the interpolator bench (note on the pidtc bench's CPU time). The whole bench at ff then ran through its model fit, both alignment runs and a lock run of 40 cycles (`signoff sim signoff/pll.toml loop --corner ff` on commit 69d541a, schematic): lock error 0.64 ps, reference spur -58.0 dBc, no escapes, power 5.89 mW, drift -0.0070 ps a cycle over a window 20 cycles after the release (-0.0058 from cycle 16), agreement 6.9 %, and 3266 CPU-seconds for the bench, of which 2165 went to the lock run.

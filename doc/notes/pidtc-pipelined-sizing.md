# Pipelined interpolator sized against mismatch

## Design

The phase path is the quadrature select, three pipelined interpolator stages and the switched-load DTC on the reference. It replaced the octant select and its single weighted stage (note on the octant select).

The mux picks the adjacent quadrature pair, a = p(2q) and b = p(2q+2 mod 8), with q = 2 quad1 + quad0. Each even phase drives one clocked inverter into a and one into b, and each odd phase drives the gates of a 32-fin device pair with its drains at the rails, which is the input load of two deselected gates. A deselected gate holds its inner nodes at the rails through 1-fin devices driven by its own enable, so no stack node is left without a DC path, and every ring phase carries the same load whichever quadrant is selected. The decode is built of pass gates and pull-downs and has no stack node. Behind each output, a 16-fin and a 64-fin inverter drive the first stage.

Every output of an interpolator stage comes from the same cell, followed by the same restoring inverter:

| Part | Devices |
|---|---|
| inverter on the leading input | two devices in series a side, fins as the stage |
| stacked branch | leading input at the rail, lagging input at the ramp, fins as the stage's stack |
| integrating load | a fixed capacitor and a copy of the ring's band bank on the ramp |
| restoring inverter | one device a side, fins as the stage |

The branch conducts only once both inputs have switched, so the cell draws no short-circuit current between its inputs. An end cell takes one phase on both inputs. Each stage forms end x, end y and two mid cells, and passes (end x, mid) when its bit is 0 and (mid, end y) when it is 1, through transmission gates. A gate load with its drains at the rails makes up the leading devices that x drives beyond y (note on the lagging input running late). The last stage passes end x or the mid cell into the output buffer (2, 3 and 6 fins, as before).

| Stage | Code bit | Input spacing at 5.0 GHz | Fins (inverter, stack) | Load at band 63 | Bank unit | Gate load on y | Gates to the next stage |
|---|---|---|---|---|---|---|---|
| 1 | pi2 | T/4, 50 ps | 64, 76 | 100 fF | 5 fF | 192 fins | 48 fins |
| 2 | pi1 | T/8, 25 ps | 16, 20 | 8.8 fF | 0.6 fF | 47 fins | 16 fins |
| 3 | pi0 | T/16, 12.5 ps | 6, 6 | 1.6 fF | 0.125 fF | 12 fins | 4 fins |

The bank unit is the capacitor of band bit 0, and the upper bits carry the ring's own weights, so every load follows the ring's capacitance over the 64 bands. Each bank is about four times the stage's fixed load and its cells' own capacitance together, as the ring's bank is against its stage node.

Every open band plate (ring, interpolator and DTC) is held at its switch's rail through a resistor with a time constant of 4 ns against its capacitor, scaled by rscale and cscale. That is twenty periods at 5.0 GHz, so an edge sees the plate as floating, and the plate settles within the first 20 ns of a run. No plate level needs to be carried between runs.

## Sizing from offset over slope

A threshold offset turns into a timing error equal to the offset over the slope of the node where the device switches. The threshold sigma is 20 mV over the square root of the fins. An inverter's trip point takes about 1/sqrt(2) of its devices' sigma, and a spacing between two phases takes the difference of two such errors.

| Contributor | Node and slope at ss | Fins | Sigma of the trip point | Timing sigma |
|---|---|---|---|---|
| ring phase buffer | stage node, 1.3 to 1.7e10 V/s | 24 p, 12 n | 3.6 mV | 0.24 ps a phase, 0.34 ps a quadrature spacing |
| mux gate | ring phase, about 1e10 V/s | 16 | 3.5 mV | 0.35 ps |
| stage 1 restoring inverter | ramp of 100 ps, 7e9 V/s | 64 | 1.8 mV | 0.25 ps |
| stage 2 restoring inverter | ramp of 50 ps, 1.4e10 V/s | 16 | 3.5 mV | 0.25 ps |
| stage 3 restoring inverter | ramp of 25 ps, 2.8e10 V/s | 6 | 5.8 mV | 0.21 ps |

The cell's own devices shift the ramp through its current. An offset dVt moves the current by gm/I times dVt, and the crossing by that share of the time to the crossing, which is about the input spacing. With gm/I near 5 /V and two devices in series, stage 1 at 64 fins gives 5 x 2.5 mV / sqrt(2) x 50 ps, about 0.44 ps, and the later stages scale the same way (stage 2 at 16 fins and 25 ps, 0.44 ps; stage 3 at 6 fins and 12.5 ps, 0.36 ps). Each stage then carries about 0.5 ps in total, and the mux and the quadrature spacing about 0.35 ps each.

## Scans without mismatch

Taps 0 to 8 (quadrant 0 and the first tap of quadrant 1) at 5.0 GHz, schematic, no mismatch, one sweep of 6 ns. The position of stage 1's mid cell is the step from tap 0 to tap 4 over the step from tap 0 to tap 8. Loads are given as factors on a first sizing of 200, 25 and 4.7 fF with bank units of 10, 1.25 and 0.23 fF. The first seven rows ran with gear at a charge tolerance of 1e-16 C, the rest with trap at 3 ps (note on the bench sweeps with trap).

| Design | Corner | Stage 1 mid | Worst step | CPU |
|---|---|---|---|---|
| loads 1, stack as the inverter in every stage | tt | no output edge | | |
| loads 0.5, 0.25, 1, stack 64, 16, 6, two swapped cells on y | tt | 0.40 | 87.1 % | 104 s |
| loads 0.7, 0.35, 1, stack 84, 16, 6, as above | tt | 0.47 | 79.2 % | 109 s |
| loads 0.5, 0.35, 1, stack 84, 20, 6, as above | tt | 0.475 | 52.6 % | 98 s |
| loads 0.5, 0.35, 0.35, stack 84, 20, 6, as above | ss_wire2x | 0.45 | 86.7 % | 75 s |
| as above, gates and y load of the note on the lagging input | tt | | 20.0 % | 70 s |
| as above | ss_wire2x | | 26.6 % | 49 s |
| stage-1 stack 76 fins | tt | 0.51 | 14.3 % | 48 s |
| stage-1 stack 76 fins, stage-3 y load 12 fins | tt | 0.51 | 9.0 % | 40 s |
| as above, stage-2 and stage-3 banks 0.6 and 0.125 fF (kept), 2.5 GHz, band 0 | ff | | 16.2 % | 67 s |
| as above, 5.0 GHz, band 62 | ss_wire2x | | 18.3 % | 54 s |

With the whole first sizing the stage-1 ramps swung only to 0.41 V within half a period and the later stages stopped switching. At tt and 2.5 GHz (band 28), the design of the fifth row gave 21.3 %. A stage-3 load of 1.5 times 1.6 fF with the stage-1 stack at 76 fins gave 14.6 % at tt, against 14.3 %. At ff and 2.5 GHz (band 0) with seed 1, design 1 below gave 44.2 %, with the stage-3 mid cell early in every pair, which the larger stage-2 and stage-3 banks of the last row repair.

## Ring rows

The larger phase buffers and the held band plates were run on the ring bench (`signoff sim signoff/pll.toml ring`, schematic, commit 854b8b1 for the ring, which later commits leave unchanged). The ring bench still loads the even phases with its own model of a 1-fin transmission-gate mux, not with the 16-fin gates.

| Corner | range_low (at most 2.5 GHz) | range_high (at least 5.0 GHz) | band_overlap (at least 20 %) | kprime_ratio (at most 2) | Ring power |
|---|---|---|---|---|---|
| ff, -40 C | 2.388 GHz | 10.316 GHz | 70.31 % | 1.70 | 1.681 mW |
| ff, 125 C | 2.082 GHz | 8.342 GHz | 70.28 % | 1.734 | 1.679 mW |
| ss_wire2x, -40 C | 1.018 GHz | 6.990 GHz | 39.53 % | 1.45 | 0.765 mW |
| ss_wire2x, 125 C | 0.904 GHz | 5.675 GHz | 45.09 % | 1.804 | 0.764 mW |

Before the change the worst figures were 2.418 GHz (ff, -40 C), 5.96 GHz (ss_wire2x, 125 C), 35.1 % and 1.74 (ff, 125 C). range_high lost 0.29 GHz at ss_wire2x and 125 C, and kprime_ratio there rose to 1.804. In the pidtc bench's search, with the real mux as load, band 63 at mid-window ran at 5.30 GHz at ss_wire2x and 125 C.

## Results

The pidtc bench, schematic, one seed a run. Design 1 is commit 854b8b1 (stage-1 stack 84 fins, stage-3 y load 8 fins, stage-2 and stage-3 bank units 0.44 and 0.08 fF), design 3 is commit b8ba2ea, the design described above. Trap ran every sweep unless the row says gear.

| Design | Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct | CPU s | Octant design, same run: inl_ps, inl_2g5_ps, pi_step_pct |
|---|---|---|---|---|---|---|---|---|
| 1 | tt, 25 C | 3 | 1.818 | 3.845 | 30.755 | 22.04 | 366 | 3.229, 4.002, 35.13 |
| 1, gear | ss_wire2x, 125 C | 3 | 2.143 | 4.132 | 48.294 | 28.56 | 548 | 4.530, 6.118, 59.82 |
| 1, gear at 5.0 GHz | ff, -40 C | 1 | 2.116 | 4.504 | 15.428 | 44.19 | 743 | 1.731, 3.466, 31.54 |
| 3 | tt, 25 C | 3 | 1.472 | 3.037 | 30.755 | 19.95 | 480 | 3.229, 4.002, 35.13 |
| 3 | ss_wire2x, 125 C | 3 | 2.408 | 3.317 | 48.411 | 31.18 | 455 | 4.530, 6.118, 59.82 |
| 3 | ss, 125 C | 8 | 2.841 | 3.089 | 47.011 | 35.78 | 435 | |
| 3 | ss_wire2x, 125 C | 8 | 2.694 | 2.902 | 43.928 | 33.18 | 371 | |
| 3 | tt, 25 C | 1 | 1.814 | 3.243 | 27.687 | 29.71 | 424 | 2.172, 3.414, 36.50 |
| 3, gear at 5.0 GHz | ff, -40 C | 1 | 1.844 | 2.880 | 15.428 | 29.28 | 825 | 1.731, 3.466, 31.54 |
| 3 | ss, 125 C | 3 | 2.550 | 3.215 | 51.700 | 33.03 | 365 | 4.687, 5.601, 51.98 |
| 3 | ss_wire2x, 125 C | 1 | 2.712 | 4.071 | 42.824 | 52.14 | 367 | 3.569, 4.659, 52.46 |
| 3 | tt, 25 C | 8 | 1.174 | 2.294 | 28.288 | 21.98 | 387 | |
| 3, gear at 5.0 GHz | ff, -40 C | 8 | 1.339 | 2.216 | 15.711 | 20.51 | 873 | |
| 3 | ss_wire2x, 125 C | 5 | 2.733 | 3.516 | 45.935 | 48.95 | 525 | 3.433, 3.968, 46.03 |
| 3 | ss, 125 C | 1 | 2.859 | 3.812 | 45.801 | 50.54 | 528 | 2.991, 4.261, 46.29 |
| 3 | tt, 25 C | 2 | 1.587 | 1.842 | 28.348 | 14.04 | 570 | 2.173, 4.133, 45.93 |

The dtc_range row holds with the held plates (15.43 ps at ff with seed 1 in designs 1 and 3, against 15.59 ps for the octant design), so the DTC was not resized. The inl row (3 ps) and the inl_2g5 row (6 ps) are met in every run, the worst of design 3 being 2.859 and 4.071 ps. At tt, ss and ss_wire2x every inl and inl_2g5 figure is better than the octant design's at the same corner and seed. At ff with seed 1 inl is 0.11 ps worse and inl_2g5 0.59 ps better (design 3). The pi_step row is met only at tt with seed 2 (14.04 %).

## Output slope

The output buffer is unchanged (2, 3 and 6 fins). Its rising edge at mid-supply, from the points that the nine-tap sweeps saved 3 ps apart, has a slope of 2.2 to 3.9e10 V/s at tt and 1.1 to 1.3e10 V/s at ss_wire2x (5.0 GHz, no mismatch).

## Power

At tt and 5.0 GHz (band 54, the tap sweep's deck with seed 3, design 3, 3 ns from the initial conditions, trap at 3 ps, the supply current averaged over the last 1.5 ns), the interpolator and the mux together draw 2.73 mW. Removing the interpolator from the deck takes away 2.59 mW, which includes the charge that the mux buffers put on its inputs, and removing the mux as well takes away 0.14 mW more. The ring, sampler and phase loads draw 1.12 mW.

## Attempts on pi_step

The pi_step row (15 %) is missed. Without mismatch the worst step at 5.0 GHz is 9.0 % at tt and 18.3 % at ss_wire2x, and with mismatch the row's figure runs from 14.04 to 52.14 % over the runs above.

| Attempt | Run | Worst step |
|---|---|---|
| 1. Design 1 (commit 854b8b1) | pidtc bench, tt seed 3, ss_wire2x seed 3, ff seed 1 | 22.04, 28.56, 44.19 % |
| 2. Design 3 (commit b8ba2ea): stage-1 stack 76 fins, whole y load in stage 3, stage-2 and stage-3 banks scaled with the cells' own capacitance | pidtc bench, the runs of design 3 above | 14.04 % (tt seed 2) to 52.14 % (ss_wire2x seed 1) |
| 3. Design 3 with the mux output buffers at 32 and 128 fins in place of 16 and 64, so that a and b differ less where their loads differ | taps 0 to 8, no mismatch, tt and ss_wire2x at 5.0 GHz | 14.4 % (against 9.0 %) and 22.6 % (against 18.3 %), so dropped |
| 4. Scaled end cells as the load on y, and 32-fin mux gates, run on a patched copy of commit dddbfb3 and not committed (note on the scaled cells as the y load) | pidtc bench, ss_wire2x seed 7, tt seed 1, each change alone and both | 71.05 and 36.07 % with both, against 55.16 and 28.62 % for commit dddbfb3, so dropped |

In the tap sweep at ss_wire2x and 5.0 GHz without mismatch, the ring's phases lie within 0.1 ps of their T/8 places, but b leaves the mux 2.2 ps later after p2 than a after p0 (38.7 against 36.5 ps), and the delay already differs by 2.1 ps at the gate outputs. The gate load on y balances a and b at tt but not at ss_wire2x, where the doubled wire load changes the share of Miller charge. The stronger buffers of attempt 3 turned the skew round, so the load on y would have to be set again with them.

## Open

- pi_step is missed in every run but tt with seed 2 (14.04 %), worst 52.14 % at ss_wire2x with seed 1. The sizing above aims each of the four contributors at about 0.45 ps, which suits the inl row, but a step is the difference of two taps, and 15 % of T/32 is 0.94 ps at 5.0 GHz. Over 64 steps the worst lies near 3 sigma, so the step sigma must stay near 0.3 ps, against up to about 1.3 ps from four contributors of 0.45 ps where two neighbouring taps share no cell (taps 3 and 4, and the quadrant boundaries). The row therefore needs about ten times the area of every timed device, or a trim of each quadrant's a and b. With seed 1 at ss_wire2x and 5.0 GHz, the steps alternate between 0.75 to 0.91 and 1.16 to 1.35 of T/32 in every quadrant, so there the stage-3 mid cell sits about 1.1 ps early against stage 3's end cell, near 2 sigma of the 6-fin cells. Scaled cells as the load on y with 32-fin mux gates (attempt 4) made the row worse. The changes proposed next are in the note on the scaled cells as the y load.
- The CPU budget of 300 s a run is missed (note on the bench sweeps with trap).
- Not run with design 3: tt seeds 4 to 7, ss seeds 2 and 4 to 7, ss_wire2x seeds 2, 4, 6 and 7, ff seeds 2 to 7, so 19 of the 32 sign-off runs. The ring bench was not run at tt or ss.

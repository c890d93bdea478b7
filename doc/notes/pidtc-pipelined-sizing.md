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

The branch conducts only once both inputs have switched, so the cell draws no short-circuit current between its inputs. An end cell takes one phase on both inputs. Each stage forms end x, end y and two mid cells, and passes (end x, mid) when its bit is 0 and (mid, end y) when it is 1, through transmission gates. Two more cells with their inputs swapped give y the gate load that x carries. The last stage passes end x or the mid cell into the output buffer (2, 3 and 6 fins, as before).

| Stage | Code bit | Input spacing at 5.0 GHz | Fins (inverter, stack) | Load at band 63 | Bank unit |
|---|---|---|---|---|---|
| 1 | pi2 | T/4, 50 ps | 64, 84 | 100 fF | 5 fF |
| 2 | pi1 | T/8, 25 ps | 16, 20 | 8.8 fF | 0.44 fF |
| 3 | pi0 | T/16, 12.5 ps | 6, 6 | 1.6 fF | 0.08 fF |

The bank unit is the capacitor of band bit 0, and the upper bits carry the ring's own weights, so every load follows the ring's capacitance over the 64 bands.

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

Taps 0 to 8 (quadrant 0 and the first tap of quadrant 1) at 5.0 GHz, schematic, no mismatch, one sweep of 6 ns. The position of stage 1's mid cell is the step from tap 0 to tap 4 over the step from tap 0 to tap 8. Loads are given as factors on a first sizing of 200, 25 and 4.7 fF with bank units of 10, 1.25 and 0.23 fF. The first five rows ran with gear at a charge tolerance of 1e-16 C, the rest with trap at 3 ps (see below).

| Design | Corner | Stage 1 mid | Worst step | CPU |
|---|---|---|---|---|
| loads 1, stack 64, 64 and 6 fins | tt | no output edge | | |
| loads 0.5, 0.25, 0.25, stack 64, 16, 6 | tt | 0.40 | 87.1 % | 104 s |
| loads 0.7, 0.35, 0.35, stack 84, 16, 5 | tt | 0.47 | 79.2 % | 109 s |
| loads 0.5, 0.35, 0.35, stack 84, 20, 6 | tt | 0.475 | 52.6 % | 98 s |
| as above | ss_wire2x | 0.45 | 86.7 % | 75 s |
| as above, gates and y load of the note on the lagging input | tt | | 20.0 % | 70 s |
| as above | ss_wire2x | | 26.6 % | 49 s |
| stage-1 stack 76 fins, stage-3 y load 12 fins (kept) | tt | 0.51 | 9.0 % | 40 s |

With the whole first sizing the stage-1 ramps swung only to 0.41 V within half a period and the later stages stopped switching. At tt and 2.5 GHz (band 28), the design of the sixth row gave 21.3 %.

## Results

The pidtc bench, schematic, one seed a run. Design 1 is commit 854b8b1 (stage-1 stack 84 fins, stage-3 y load 8 fins), design 2 is commit 2e84b09.

| Design | Corner | Seed | inl_ps | inl_2g5_ps | dtc_range_ps | pi_step_pct | CPU s | Octant design, same run: inl_ps, inl_2g5_ps, pi_step_pct |
|---|---|---|---|---|---|---|---|---|
| 1 | tt, 25 C | 3 | 1.818 | 3.845 | 30.755 | 22.04 | 366 | 3.229, 4.002, 35.13 |
| 1, gear | ss_wire2x, 125 C | 3 | 2.143 | 4.132 | 48.294 | 28.56 | 548 | 4.530, 6.118, 59.82 |
BENCHROWS

# DTC gain calibration settling high on the wraps of the fine residue

## What was seen

The pidtc bench took its INL at the G where sign-LMS balances over every residue, while the logic's own calibration was run only on the typical fit. Run around the model with each mismatch seed's tap and DTC tables (the `inl_cal` row, `signoff sim signoff/pll.toml pidtc --corner tt,ss,ss_wire2x,ff` on commit d603ee1, schematic tables with the model and RTL), the calibration on N = 19.9375 + 2^-12 held G over 4 to 10 codes once settled, 6 or 7 in most runs, and the INL at the worst of them missed 3 ps in 10 of 32 runs.

| Corner | INL at the G codes held, worst seed | Runs over 3 ps |
|---|---|---|
| tt | 2.512 ps (seed 1) | 0 of 8 |
| ss | 3.511 ps (seed 5, G 8 to 13) | 5 of 8 |
| ss_wire2x | 3.908 ps (seed 3, G 8 to 14) | 5 of 8 |
| ff | 2.078 ps (seed 1) | 0 of 8 |

Around the model fitted at each corner on N = 19.1875 + 2^-12 (`cal_offset`, model bench on the same commit), the mean G held lay 1.024 codes above the G at which the model's DTC spans one interpolator step at tt, 1.059 at ss, 0.710 at ss_wire2x and 0.688 at ff. The logic bench's calibration ended on G 16 against 14.80 at tt.

## Cause

On a channel whose fine residue moves 16 a cycle, cycles on opposite sides of one half lie within 4 cycles of each other only across a wrap of the fine residue. Each pair then compares the cycle at fine 0, with DTC code 0, against the cycle at fine 16 on the next tap, with the code of x = 127/128. frac_acc truncated that code to G - 1, so G settled where G - 1 codes span one interpolator step, a code high. The loop also tracks the slow ramp of the error between wraps, so the calibration sees nothing else on such a channel.

At one code a pair G also wandered widely. The wraps visit the taps one after another, and each pair's sign follows the step of the tap at its wrap, so a run of long steps between two quadrant boundaries carries G up several codes before a short step brings it back. At ss and ss_wire2x the INL rises steeply on either side of its least, so the wander alone took some seeds past 3 ps.

## Fix

frac_acc rounds the DTC code to the nearest code, `(G*(2^11 - f) + 2^10) >> 11`, so the cycle after a wrap carries code G and the calibration settles where G codes span one interpolator step. LMS_STEP is 2 at reset, a quarter of a code a pair, which holds G within two to four adjacent codes. A fine step can settle inside one code without ever turning the code back, so cal_done now counts the pairs that leave the G code where it was, in place of those that leave the accumulator unchanged. The model, the nonlinearity code and the logic bench round the code the same way. The logic bench's calibration check now compares G with where the model's DTC spans one interpolator step, which is what the calibration matches on its channel, in place of the sign-LMS balance over every residue.

## Result

The same runs on commit ef742a0, and again on commit c5918bc, which changes only documents: the calibration holds two to four adjacent codes, `inl_cal` is met in all 32 runs, worst 2.837 ps at ss_wire2x with seed 3 (G 9 to 11), and `cal_offset` lies between -0.35 codes at tt and 0.29 at ff. The `inl` row, still taken at the sign-LMS balance over every residue, moves from 2.58 to 2.553 ps at worst, `inl_2g5` from 4.005 to 4.212 ps, and the cold-start, bandwidth, peaking and spur figures of the model bench are unchanged. The logic bench's calibration ends on G 14 against 14.80, and its failures are back to the 3 of the band-one-off case. At step 2 the calibration takes 8192 to 22528 reference cycles to settle on N = 19.9375 + 2^-12, the longest at ff, where G climbs from 14 to about 25, and the pidtc bench spends 15 to 33 CPU-seconds a run on it in Icarus.

## What it changed elsewhere

The first `.ci/run` with the calibration in the model bench (commit 6216510) ended SIGNOFF FAIL after 5578 s, because its faults check missed the loop filter's C1 written a decade low. With the peaking at 7.2 dB the calibration case lost lock at tt, the model bench exited with 1, and its peaking figure was lost with the rest. A failed calibration now leaves only cal_offset_codes (or inl_cal_ps in the pidtc bench) unprinted, which fails that row, and the bench gives its other figures. On the patched copy at tt the model bench then gives 7.14 to 7.26 dB of peaking and no cal_offset_codes (`signoff sim signoff/pll.toml model --corner tt` with the fault's patch applied to the working tree on commit 6216510, model). In the `.ci/run` on commit bb516d3 the faults check caught all three faults, the C1 fault by the peaking row.

# Sampler away from its null at the hand-over

## What was seen

The traces of the model bench's cold start (note on the cold start in the model bench) showed the sampler 0.2 to 0.47 of a VCO period from its null when the sequencer handed the loop over, where the saturated sampler pulls in slowly. With its dead zone bypassed, the helper loop centres the mean divider edge on the reference edge, and the fractional residue spreads the divider edges over one VCO period.

## Fix

frac_acc adds 16 taps, half a period, to every tap that it launches and to its reset value. The DTC code is unchanged. The model's phase codes, its timing offset of the codes and the logic bench's check of the codes follow, and the co-simulated top is built from the same `frac_acc`. The offset rotates the mapping from residue to tap by a constant, so the INL, the DTC range and the trimmed gain are taken over the codes' own phase and do not change.

## How far it goes

`PYTHONPATH=. python3 tools/handover_phase.py` on commit 1344e02 (logic bench's analog side fitted at tt on commit 541f604, model) holds the ring at the channel's frequency, runs the codes and the divider as frac_acc and the MMD do, and gives the sampled error less the lock error at the point where the mean PFD width is zero.

| Channel | Offset 0 | Offset 16 taps |
|---|---|---|
| N = 10.0625 | -174.7 ps (-0.44 of a period) | +24.1 ps (+0.06) |
| N = 19.1875 | -62.8 ps (-0.30) | +41.5 ps (+0.20) |
| N = 19.9375 | +88.8 ps (+0.44) | -11.6 ps (-0.06) |
| N = 10.5 | -86.8 ps (-0.23) | +103.7 ps (+0.27) |

No constant offset places every channel at its null. The divider edge near reference edge n ends a count whose length was loaded from the ratio of cycle n − 2, while the codes at the same sample come from cycle n − 1. The divider's pattern therefore lags the codes by one step of the fraction F, and with 16 taps the sampler starts about (F − 1/32) of a period from its null, plus the sampler's lock error. The offset suits the channels whose fraction lies near a whole number, which includes every channel of the model bench. On a channel within 2^-10 of an integer the residue hardly moves during the FLL, the helper loop centres the edge at the residue of that moment, and the start phase depends on when the hand-over comes.

Codes taken from the accumulator before its addition, with 17 taps of offset, would make the start phase independent of F. That shifts dtc_lms's pairing of residues and signs by one cycle, so it is not built.

# Loop bandwidth above its row at ff

## What was seen

The model bench at ff (`signoff sim signoff/pll.toml model --corner ff`, -40 C, 0.735 V, passives x0.8, schematic) gave 21.1 MHz of bandwidth and 1.35 dB of peaking on N = 19.1875, against the specification's 4 to 16 MHz. At tt the same channel gave 13.4 MHz and 0.97 dB (model).

## Cause

The fitted sampler and pump gain is 62 uC/s at ff against 34 uC/s at tt, and K' is 0.69 /V against 0.65 /V. The filter resistor falls to 8 kOhm at ff, so the loop gain is about 1.56 times that at tt, and the zero, at R1 C1, sits 1.56 times higher. The pump pulse is shorter at ff (0.35 ns against 0.51 ns), but the sampled slope and the pump's gm rise by more. The loop design allows 0.52 to 1.94 times nominal gain, and tt already sits above nominal, so ff leaves the window.

## Fix

None in the model, which reports what the blocks give. The loop gain at tt has to come down towards the design's 8 MHz (pump gm or the filter resistor), or its spread between tt and ff has to shrink, in the pump and sampler that are being re-designed.

## Attempts

The pump's gm is set by its leg resistors, so they were changed and the model bench run again on N = 19.1875 (model, schematic block runs):

| Leg resistors | tt | ss | ff |
|---|---|---|---|
| 170 kOhm | 13.4 MHz | 5.78 MHz | 21.1 MHz |
| 280 kOhm | 9.83 MHz | 3.56 MHz | 16.07 MHz |

The spread from ss to ff is 3.6 to 4.5 times, more than the 4 to 16 MHz window allows. Most of it is the sampled slope at the interpolator's output, 0.86e10 V/s at ss against 3e10 V/s at ff, which the pulse width and the filter's spread do not offset. No single gm holds the row at both corners, so the legs were set to 230 kOhm, which keeps ss above 4 MHz and leaves ff high.

## Result

Open, listed in `signoff/pending`. A slope at the sampler that follows the corner less, or a pump current that tracks it, is needed.

# Loop bandwidth over corners

## What was seen

The model bench at ff (`signoff sim signoff/pll.toml model --corner ff`, -40 C, 0.735 V, passives x0.8, schematic block runs) first gave 21.1 MHz of bandwidth and 1.35 dB of peaking on N = 19.1875, against the specification's 4 to 16 MHz. With the leg resistors at 230 kOhm the sign-off run gave 4.13 MHz at ss and 18.2 MHz at ff on the same channel (model), and no leg value held both corners.

## Cause

The loop gain goes as the sampled slope at the interpolator output times the pump's gm, its pulse width, the filter's R1 and the ring's K'. gm times R1 holds over corners within 4 %, because the bias is constant-gm on a resistor of the filter's spread. The sampled slope does not: it is 0.86e10 V/s at ss and 3e10 V/s at ff, because the interpolator's edges follow the drive of the devices. The pulse was an RC delay, 611 ps at ss and 352 ps at ff, which offset only a factor of 1.74 of the slope's 3.5, so the fitted sampler and pump gain spread 4.7 times from ss to ff.

## Fix

The pulse is now the delay of three inverters, each loaded by 12 fF (scaled by cscale), followed by two bare inverters that restore the edge into the pulse gate. The delay follows the drive of the devices as the slope does, so the product of slope and pulse width spreads much less.

| Corner | Pulse, RC delay | Pulse, inverter delay | Comparator start | Hold | Pulse end |
|---|---|---|---|---|---|
| tt, 25 C | 508 ps | 536 ps | 20 ps | 110 to 399 ps | 1011 ps |
| ss, 125 C | 619 ps | 935 ps | 28 ps | 157 to 561 ps | 1614 ps |
| ss_wire2x, 125 C | not run | 957 ps | 39 ps | 178 to 593 ps | 1685 ps |
| ff, -40 C | 354 ps | 299 ps | 15 ps | 73 to 263 ps | 609 ps |
| ss, -40 C | not run | 809 ps | 24 ps | 153 to 556 ps | 1468 ps |
| ff, 125 C | not run | 346 ps | 17 ps | 77 to 273 ps | 674 ps |

Times are after the sampling edge, from `benches/dev/pump_pulse.py` (removed, kept in commit e99817f) (timing cell alone, driven as in the pump bench, schematic). The comparator start and the hold are unchanged. The pulse ends at most 1.7 ns after the sampling edge, before the falling reference edge at 2.0 ns, where the sampler starts to track and the comparator's reset kick reaches vhold, so that kick still lands after the pulse.

The leg resistors were then set to 250 kOhm for the pump as it now stands (chopped input pair, see the note on the pump null held by chopping).

## Attempts

Each row is the model bench (model, schematic block runs) on N = 10.0625, 19.1875 and 19.9375, lowest to highest over the three channels.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1. RC pulse, 170 kOhm legs | 13.4 MHz on N = 19.1875 | 5.78 MHz on N = 19.1875 | 21.1 MHz on N = 19.1875 |
| 2. RC pulse, 280 kOhm legs | 9.83 MHz on N = 19.1875 | 3.56 MHz on N = 19.1875 | 16.07 MHz on N = 19.1875 |
| 3. RC pulse, 230 kOhm legs (sign-off run) | 10.7 to 11.5 MHz | 4.13 to 5.36 MHz | 16.1 to 18.2 MHz |
| 4. Inverter pulse, first chopped pump, 200 kOhm legs | 11.3 to 12.2 MHz, 0.83 dB | 7.87 to 9.75 MHz, 0.98 dB | 11.2 to 12.9 MHz, 0.92 dB |
| 5. Inverter pulse, 250 kOhm, eight stacked 4-fin mirrors | not run | 2.11 MHz, 1.49 dB on N = 19.1875: the source path had no headroom at vctrl = 0.438 V | not run |
| 6. Inverter pulse, 250 kOhm, four stacked 8-fin mirrors, park divider of 100 kOhm and 0.5 pF | 18.7 MHz, 2.55 dB on N = 19.1875 | 5.53 to 7.09 MHz | 21.2 MHz, 1.47 dB on N = 19.1875 |
| 7. As 6 with 4-fin mirrors | 13.0 MHz on N = 19.1875 | 5.41 MHz on N = 19.1875 | not run |
| 8. As 7 with the park divider at 50 kOhm and 20 fF | 10.26 to 11.09 MHz, 0.75 dB | 5.25 to 6.75 MHz, 0.83 dB | 10.75 to 12.43 MHz, 0.94 dB |

In attempts 6 and 7 the detector decks at tt started from rest, because their operating point failed, and the park divider took 50 ns to charge. The pump's charge curve was shifted by up to 0.25 fC over the whole fine sweep (-0.57 to +0.07 fC at tt), and the fit put lock on its steep part. The divider now settles within 0.5 ns.

## Result

The model bench at each corner (`signoff sim signoff/pll.toml model --corner CORNER`, model, fitted to schematic block runs at the corner) gives the following with 250 kOhm legs.

| Corner | Sampler and pump gain | N = 10.0625 | N = 19.1875 | N = 19.9375 |
|---|---|---|---|---|
| tt, 25 C | 25.9 uC/s | 11.09 MHz, 0.75 dB | 10.28 MHz, 0.74 dB | 10.26 MHz, 0.74 dB |
| ss, 125 C | 13.7 uC/s | 6.75 MHz, 0.73 dB | 5.25 MHz, 0.83 dB | 5.91 MHz, 0.78 dB |
| ss_wire2x, 125 C | 15.3 uC/s | 7.55 MHz, 0.71 dB | 6.65 MHz, 0.74 dB | 6.67 MHz, 0.74 dB |
| ff, -40 C | 35.9 uC/s | 10.75 MHz, 0.94 dB | 12.43 MHz, 0.88 dB | 12.38 MHz, 0.88 dB |

Every corner and channel lies within 5.25 to 12.43 MHz, 31 % above the row's 4 MHz and 22 % below its 16 MHz, with at most 0.94 dB of peaking. The gain now spreads 2.6 times from ss to ff, against 4.7 times with the RC pulse. The ss run took 749 CPU-seconds. The model does not yet carry the hold's leak at each chop toggle (see the note on the pump null held by chopping), so its settled detector gain is a few percent high at every corner.

At ss the pump's largest charge is one-sided (-0.243 to +0.080 fC over the detector sweeps, model fit), because the source path's fold device runs out of headroom when side a carries most of the tail at 0.665 V. The bandwidth, taken at lock, is not affected, but the pump pulls in one direction with about a third of the charge of the other there.

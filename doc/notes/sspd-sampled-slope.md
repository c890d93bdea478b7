# Sampled slope of the detector

## What was seen

The first sampler put a 4+4 fin transmission gate onto a 10 fF sampling capacitor. In benches/dev/sspd_transfer.sp (removed, kept in commit e99817f) at tt (schematic), with a 4.8 GHz square wave from a 6-fin buffer, the sample lagged vin by about 25 ps and the held value moved by only 1.06e10 V per second of phase error. The detector-plus-pump gain was 5.8e3 A/s, 0.55 of the 1.05e4 A/s that the loop design takes (gm 4.2 uS, slope 2e10 V/s, 0.5 ns pulse in 4 ns), which would put the crossover at the edge of the loop's gain window.

## Cause

At mid-supply each device of the gate has only about 50 mV of overdrive, so a 1+1 fin gate is about 8 kOhm there. The gate and Cs form a low pass of about 25 ps, which is as long as the edge it samples. A 20 fF capacitor would have been twice as slow.

## Fix

The gate was widened to 6+6 fins and Cs cut to 7 fF, with Ch cut to 1.3 fF so that the hold still moves vhold 0.85 of the way to each sample (a pole near 75 MHz). The kT/C noise of 7 fF is 0.77 mV rms, under 0.1 ps at the sampled slope. The clk_s inverter got a 4-fin pull-down to sharpen the sampling edge. The sampled slope within 7 ps of lock is now 1.75e10 V/s at tt, and the gain 1.03e4 A/s with the pump at 4.55 uS. At ss (125 C) the slope is 0.96e10 V/s because the 6-fin input buffer itself slows to a 40 ps edge, and a wider gate did not help there.

## Run

`python3 benches/dev/sspd_corners.py transfer` (removed, kept in commit e99817f) runs the transfer at tt, ss (125 C) and ff (-40 C) and prints the slope and gain.

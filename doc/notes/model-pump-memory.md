# Pump charge fitted from the coarse detector sweep

## What was seen

The first model bench run at tt (`signoff sim signoff/pll.toml model --corner tt`, schematic, 25 C) fitted a sampler and pump gain of 215 uC/s at lock and gave 54 MHz of bandwidth and 25 dB of peaking on N = 19.1875. A hand estimate from the same run's waveforms (sampled slope 2.1e10 V/s, pump 1.6 fC/V over its 0.5 ns pulse) gives about 35 uC/s.

## Cause

The pump's charge was fitted against vhold over both detector sweeps. In the coarse sweep the error moves by 20 ps a cycle, and the pump's internal nodes still carry the previous cycle's vhold when the pulse comes. At vhold = 0.286 V the coarse sweep gave -0.18 fC, while the fine sweep, in steps of 2.5 ps, gave +0.004 fC at 0.282 V. The curve through both sets of points was steep where they met, which was next to the lock point.

## Fix

The sampled voltage and the hold share are still fitted from every cycle of both sweeps, because the sampler tracks its input afresh each cycle. The pump's charge is fitted from the fine sweep alone, less its first two cycles, and from the coarse sweep only where vhold lies more than 50 mV beyond the fine sweep's range, which keeps the saturation. The fine sweep is centred where the sample crosses vmid, which the coarse sweep gives without the pump.

## Result

The same runs refitted give 35.9 uC/s at -7.1 ps of error, and the next bench run at tt gave 11.9 MHz and 0.72 dB on N = 19.1875 (model).

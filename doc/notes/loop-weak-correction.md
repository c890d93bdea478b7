# Loop correcting its phase step more slowly than the model

## What was seen

With the band plates started where their holds settle them, the loop bench ran through its two alignment runs and its lock run of 32 cycles at tt, ss and ss_wire2x (`signoff sim signoff/pll.toml loop --corner X` on commit a1f19b0, schematic, with two alignment runs at tt and three at ss and ss_wire2x). At ff the second alignment run stopped on its time step at 7.59 ns, after singular-matrix warnings on the inner drain node of the mux's odd-phase dummy `npodd7`.

| Figure | tt | ss | ss_wire2x |
|---|---|---|---|
| phase_error_ps (lock window) | 4.70 | 9.65 | 10.07 |
| drift_ps_per_cycle | 0.256 | 0.844 | 0.964 |
| agree_pct | 77.1 | 52.2 | 40.3 |
| Step at the first sample (ps) | +4.40 | -14.17 | -18.29 |
| Held frequency against the channel | -12 ppm | -1 ppm | +5 ppm |
| power_mw | 4.20 | 3.05 | 3.10 |
| ref_spur_dbc | -68.0 | -44.4 | -44.1 |
| CPU of the lock run (s) | 2605 | 2384 | 2363 |

The transistor response and the model's on the same step, every fourth cycle (ps from the settled error):

| Cycle | 0 | 4 | 8 | 12 | 16 | 20 | 24 | 28 |
|---|---|---|---|---|---|---|---|---|
| tt, transistors | 4.40 | 4.23 | 3.46 | 2.64 | 1.84 | 1.08 | -0.45 | -1.65 |
| tt, model | 4.61 | 2.40 | 0.75 | 0.67 | 0.55 | -0.28 | -0.24 | 0.59 |
| ss, transistors | -14.17 | -12.07 | -11.11 | -9.52 | -7.34 | -4.06 | -0.40 | 3.24 |
| ss, model | -15.00 | -14.37 | -10.80 | -2.72 | -2.63 | -2.20 | -1.48 | 3.17 |

At tt the sampled error fell from -0.27 ps at the first sample to -6.33 ps after 28 cycles while vctrl rose by only 0.26 mV and fell back. At ss it rose from -4.78 to +12.63 ps, faster towards the end, with vctrl moving by about 0.2 mV. The model's null lies at -8.46 ps at tt and -15.90 ps at ss, so at tt the transistor loop creeps towards a null near the model's, and at ss it passes the first sample's error and keeps going.

The interpolator's output at the falling edge of clk_s, read from the same tt run's waveforms, shows where it goes wrong:

| Time (ns) | 12.9 | 24.9 | 36.9 | 48.9 | 60.9 | 84.9 | 108.9 | 132.9 |
|---|---|---|---|---|---|---|---|---|
| Sampled phase_out (V) | 0.122 | 0.279 | 0.324 | 0.408 | 0.444 | 0.474 | 0.509 | 0.514 |
| Slope there (V/s) | 4.8e10 | 4.9e10 | 4.9e10 | 4.8e10 | 4.6e10 | 4.1e10 | 3.0e10 | 2.8e10 |
| Net vctrl change over the next cycle (mV) | +0.107 | +0.056 | +0.053 | +0.049 | +0.041 | +0.037 | +0.016 | +0.037 |

The sample read at the 50 % crossing of clk_s crosses vmid near 40 ns, but the pump keeps adding charge of the same sign in every cycle. The output edge is steep there, so the value at that crossing says little about what the sampling gate holds.

A hand run of the same lock deck to 34 ns with vhold and the sampler's clocks saved (commit a1f19b0, tt, schematic) shows what the pump sees:

| clk_s falls at (ns) | 4.93 | 8.93 | 12.93 | 16.93 | 20.93 | 24.93 | 28.93 |
|---|---|---|---|---|---|---|---|
| vhold before the hold (V) | 0.145 | 0.120 | 0.108 | 0.117 | 0.106 | 0.112 | 0.103 |
| vhold during the pump pulse (V) | 0.064 | 0.066 | 0.060 | 0.063 | 0.052 | 0.060 | 0.062 |

vmid is 0.337 V, so vhold lies at its floor in every cycle. Six copies of that deck to 26 ns with the reference moved (same commit, tt, schematic) give vhold against the sampled error of the bench's measure:

| Sampled error (ps) | +27 | +12 | +3 | -3 | -9 to -12 | -16 to -23 |
|---|---|---|---|---|---|---|
| vhold after the pulse (V) | 0.07 to 0.09 | 0.07 to 0.09 | 0.07 to 0.09 | 0.19 | 0.29 to 0.34 | 0.46 to 0.48 |

The sampler works, with a slope of about 1.7e10 V/s of error around a null near -11 ps, close to the model's -8.46 ps. On the positive side, though, vhold stops at a floor of about 0.08 V from an error of about 0 ps on, only 11 ps from the null. The bench places the first sample 10 ps from the model's null, +1.5 ps, so the loop starts on that floor. There the pump gives its saturated charge, which moved vctrl by only about 0.04 mV a cycle, and the loop slews towards its null instead of correcting in proportion. At tt the preset was trimmed to 12 ppm, so the slew stayed within the lock row's 5 ps over the window. At ss and ss_wire2x, where the model's null lies at -15.9 and -14.4 ps, it did not.

Two full copies of the lock deck with the reference moved by +10 and +15 ps, so that the first sample lies at -5.6 and -9.6 ps, inside the range (same commit, tt, schematic, 138 ns each), kept the sampled error within about 2 ps (-3 to -6 ps) over their last 20 cycles, with vhold between 0.24 and 0.28 V and a drift of -0.07 ps a cycle. Both runs settle onto the same path, so the loop corrects once it starts inside the range, though it still drifts more than the row's 0.02 ps a cycle, and it settles with vhold about 70 mV below vmid.

## Cause

The detector's linear range ends about 11 ps from its null on the positive side in the whole deck, against the +-17 ps the loop was sized for, and the saturated charge of the pump is far smaller than the model's. The pump bench drives the sampler from its own ramp, and the pidtc bench only loads the interpolator with the sampler, so neither bench shows the floor. The lock deck does not save vhold, so the loop bench cannot see it either.

## Fix

The lock deck now saves vhold, vmid and the sampler's capacitor node. In every alignment run the bench reads the sampled voltage 20 ps after each sampling instant that lies within 40 ps of a rising crossing and 0.1 V clear of the rails, finds the error at which the model's sampler gives the same voltage, and takes the median difference as the offset of the whole deck's sampler from the model's. The first sample of the lock run is placed 5 ps to the negative side of the model's lock point plus that offset, where the sampler's range is widest.

The offsets came out at +0.56 ps at tt, +0.06 ps at ss and +0.01 ps at ss_wire2x (second alignment runs of `signoff sim signoff/pll.toml loop --corner X` on commit d2636db with this change, schematic). The whole deck's sampler therefore agrees with the model's, and the floor seen above belongs to vhold behind the hold's charge sharing, not to the sample. The loop settles where the pump's charge is zero, which in the whole deck lies at vhold near 0.24 V, about 0.1 V below vmid, and 4 ps to the positive side of the model's lock point at tt.

With the step placed inside the range the loop corrects in proportion:

| Figure | tt | ss | ss_wire2x |
|---|---|---|---|
| First sample after release (ps) | -12.89 | -19.85 | -18.56 |
| phase_error_ps | 1.35 | 12.03 | 11.27 |
| drift_ps_per_cycle | 0.055 | 0.786 | 0.702 |
| agree_pct | 47.1 | 36.7 | 35.4 |
| ref_spur_dbc | -58.3 | -43.1 | -43.8 |
| power_mw | 4.20 | 3.05 | 3.09 |

At tt the error fell from -12.9 ps to about -4 ps in 12 cycles and held within 1.8 ps over the window. At ss it followed the model for 20 cycles and then ran to +12 ps with vhold on its floor, because the ring ran about 280 ppm slow over the whole lock run while the alignment had read it 40 ppm slow. The hold window of 2 to 10 ns lay inside the ring's start-up, whose frequency fell from +1270 ppm to -410 ppm over 2 to 8 ns (lock run at ss on commit a1f19b0), so the trim left a frequency step that the pump, on its floor, could not take out. The hold now runs 18 ns and is read from 10 to 18 ns.

The same tt lock run with the 18 ns hold (`signoff sim signoff/pll.toml loop --corner tt` on commit d2636db with the change of commit 5904230, schematic, and the `.ci/run` on commit 5904230, which gave the same figures) met lock_typical at 1.24 ps and power at 4.20 mW, with a reference spur of -54.7 dBc and no escapes. The alignment put the release 3 ppm from the channel. The first sample lay at -13.07 ps with vhold at 0.373 V, and the error crept only to about -11 ps over 32 cycles (drift +0.089 ps a cycle), with an agreement of 95.7 %.

The pump does correct with its design gain there. From 34 ns on, vctrl sat 0.15 to 0.21 mV below the filter's zero node, and the zero node fell by about 3 µV a cycle, close to gm·Δv·T_p/C1 = 3.6 µV for 50 mV of vhold above vmid. Over 16 ns windows the ring ran 19 to 47 ppm slow, so at the zero node's voltage it would have run about 100 ppm fast (0.15 to 0.2 mV at 0.666 /V). The loop therefore holds a frequency step of about 100 ppm that the alignment did not see, on its proportional path, and takes it out on its integral path with the zero's time constant R·C1 of 290 ns, about 72 reference cycles. The ss and ss_wire2x runs show the same picture. The hold window of two reference cycles covers half of the four-cycle pattern in which the codes pull the ring by up to 200 ppm from cycle to cycle (lock run at tt on commit a1f19b0), which is the likely source of that step.

The same run shows that pattern directly. Referred to the zero node through K', the ring's frequency over the last 16 cycles repeats every four cycles as about +240, +130, +10 and -90 ppm, with a mean of +83 ppm at tt and +98 ppm at ss. The last two cycles of the hold, which the alignment reads, gave +50 and -86 ppm at tt, a mean of -18 ppm, so the alignment read the ring about 100 ppm slow. The first two cycles of the hold (+807 and +265 ppm) still carry the ring's start-up, so a window of four clean cycles needs the hold to run to about 26 ns.

The change proposed is to read the held frequency over a whole pattern of the codes' pull (four reference cycles, 8 ns more in every run, about 6 CPU-minutes a corner) or to take the pattern out of a shorter window, and to start the model with the frequency step that the lock run then meets. The items stay open in `signoff/pending` (`bench:held_frequency`).

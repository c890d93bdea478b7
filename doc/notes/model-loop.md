# Edge-by-edge loop model

The loop model in `wachi/model.py` advances the sampling loop one reference cycle at a time. Every parameter comes from block runs that `wachi/characterise.py` makes at the corner it is given, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so a figure from the model belongs to that corner's schematic. Nothing is kept between runs of the bench.

## State and update

The state at reference edge k is vctrl and the filter's zero node (V), vhold (V) and theta, the ring's phase at the edge less N·k (cycles). Each cycle does the following:

1. The codes in force come from the accumulator's residue exactly as `rtl/frac_acc.sv` computes them: the tap is r[15:11], plus one when r[10:0] is not zero, modulo 32, and the DTC code is G·(2^11 − r[10:0])/2^11 rounded to the nearest code.
2. The sampled error is the interpolator's nearest rising crossing less the sampling instant. It is taken from the ring's phase at the sampling instant, moved by the DTC delay of the code and by the tap's delay, both from the interpolator and DTC tables.
3. The sampler gives its voltage from the fitted curve against error, and the hold gate moves vhold by the fitted share of the difference.
4. The pump's charge comes from the fitted curve against vhold. It arrives as a current pulse of the fitted width and start.
5. The filter (R1 in series with C1, C2 in parallel) is advanced exactly over the quiet part, the pulse and the rest of the cycle, by matrix exponentials. The ring's phase gain over the cycle is the integral of the fitted tuning curve along the filter's trajectory, by Gauss-Legendre quadrature in each of the three parts.
6. The residue steps, the carry selects N_int + 1 for the divider, and the divider's edge is placed against the reference from the ring's and the divider's cycle counts. The helper pump's charge is applied only while it is enabled, and an escape is flagged when the edge lies beyond the fitted window.

## Fits

| Block runs | Deck | What is fitted |
|---|---|---|
| ring | the ring with every element that the top level hangs on its phases, and the elements on their internal nets (mux, interpolator, divider input, output buffer into 100 fF, balance inverters), vctrl held | band at mid-window, then f(vctrl) through two or three points in that band, and K' at the lock point |
| sampler and pump | reference buffer, DTC at code 0, sample_timing, sspd, gm_pump and bias, the sampler fed by a copy of the interpolator's output stage with bursts of edges around each sample | sampled voltage against error, hold share, pump charge against vhold, pulse start and width |
| helper | reference buffer into the PFD, divider edges through kit-sized inverters, fll_pump enabled into a held vctrl | charge against the divider offset, dead zone, escape thresholds |
| interpolator and DTC | `wachi.pidtc.tap_delays` and `dtc_delays` | 32 tap delays at the channel and 64 DTC delays |

In the model bench the tap table is measured with the ring at the band and lock vctrl of the model's own ring fit for the channel, passed to `tap_delays` as its setting, so that the table belongs to the band that the loop uses and the interpolator bench's own band search is not run again. The frequency that the tap sweep measures is printed, and it must lie within 2 % of the channel. The model bench fits no helper pump, because none of its figures depends on it (the helper acts only while it is enabled, and an escape flag is no figure there). The cold start will need it back.

Runs of one kind in one bench run share what they learn. A ring deck that stops on a time step too small runs again at the next step of its list, and every later ring deck of the run starts at that step, so the points of one band share their step. The sampler and pump decks have one operating point, and once it has failed the fine sweep starts from rest at once.

The ring's loads are taken from the top level's netlist, not from a list, so a change in `cells/pll.sp` reaches the fit. A cell port that the top level does not wire yet (the interpolator's load code) is tied to the load code of the channel, and the bench says so.

The sampler tracks its input afresh every cycle, but the pump's internal nodes remember the previous cycle's vhold after a large step. The coarse sweep (20 ps steps) therefore only places the fine sweep, and the pump's charge is fitted from the fine sweep's 2.5 ps steps. Points closer than 15 mV in vctrl are averaged before the tuning curve is drawn, because the secant search ends close to the target and a slope between two such points would be mostly measurement error. When no other point lies 15 to 37 mV from the lock point, one more run is made about 25 mV from it, towards mid-window, so that K' is local.

The detector runs use a maximum step of 3 ps. Against a 1 ps run at tt, a 3 ps step moved the measured error by 0.4 ps and the gain by 5 %, while a 2 ps step, oddly, moved the error by 1.5 ps.

## Bandwidth and peaking

Bandwidth and peaking are taken from the model linearised about lock: the Jacobian of one cycle's map, by central differences, gives a linear map from the reference edge's delay to the ring's edge delay, and its response on the unit circle is the closed-loop transfer. The linearisation holds the codes, so the interpolator and DTC tables do not enter it. The -3 dB point is found by root finding, and the peaking is the largest gain over 10 kHz to 122.5 MHz.

## Use from another bench

| Call | Returns |
|---|---|
| `model.fit(settings, folder, channel_n)` | a fitted `LoopModel` for the channel; pass the same dict as `shared` to reuse the runs for more channels |
| `model.ring_preset(settings, folder, frequency_hz)` | (band, vctrl, K') from the ring with its top-level loads |
| `LoopModel.phase_step(band, vctrl, step_s, cycles)` | the sampled error (crossing minus sample, s) of each reference cycle, from the filter at vctrl and a first sampled error of step_s |
| `LoopModel.bandwidth_and_peaking()` | -3 dB bandwidth (Hz) and peaking (dB) |
| `LoopModel.closed_loop(frequency_hz)` | the closed-loop transfer at those frequencies |
| `LoopModel.run(cycles, state, steps, residue)` | the state and one record per cycle (error, charge, vctrl, theta, tap, DTC code, divider offset, escape) |

`settings` is either the dict of `wachi.spice.environment()` or `wachi.characterise.Settings`. The phase step and every run with the accumulator need the interpolator and DTC tables, which are measured when first needed and fail with an error when `wachi.pidtc` cannot provide them.

## Jitter

The jitter figure is an estimate from simulated sensitivities and device noise with BSIM-CMG's default noise parameters, which the ASAP7 cards leave unset. The ring's free-running phase noise (`wachi.phase_noise.ring_noise`) is shaped by 1 − H, the filter resistor's 4kTR reaches the ring through the filter and K' and is shaped by 1 − H, and the in-loop white sources referred to timing at the sampler are shaped by H. The fractional pattern's own contribution is the rms of the tones of the model's time-domain run on the channel between 10 kHz and 100 MHz. The bench writes the phase noise by source to `phase_noise_by_source.txt` in its run folder.

The bench also prints `jitter_5db_ps`, the same jitter with the noise of every transistor source raised by 5 dB (the ring, the sampler and pump, the interpolator and DTC, the reference buffer and sampling clock), and `ring_fom_dbc`, the free-running ring's figure of merit at 10 MHz. The filter resistor, the assumed crystal and the fractional pattern are kept as they are. The note on the phase noise estimate gives the reasons.

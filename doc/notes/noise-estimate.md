# Phase noise and random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random jitter of wachi-sampler is an estimate. It combines sensitivities measured in transients with device noise from `.noise` at bias points taken from those transients. The ASAP7 model cards set no noise parameters, so every figure below rests on the BSIM-CMG defaults: TNOIMOD = 0 (charge-based thermal noise), NTNOI = 1, EF = 1, EM = 4.1e7 V/m, NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7 and LINTNOI = 0. A figure from this code must be quoted as an estimate, and a noiseless transient must never be read as random jitter.

The code is `wachi/phase_noise.py`. The model bench calls it at tt and shapes the sources with the closed loop.

| Function | Returns |
|---|---|
| `ring_noise(settings, folder, band, vctrl)` | the free-running ring's S_phi coefficients, S_phi on 10 kHz to 100 MHz, L(1 MHz), the flicker corner, the sensitivity samples and each device role's share |
| `loop_noise(settings, folder, band, vctrl, slope=None)` | the in-loop sources as white timing densities at the sampler, in s^2/Hz |
| `integrate_jitter(offsets_hz, s_phi, carrier_hz, f_lo=1e4, f_hi=1e8)` | rms jitter in seconds |
| `reference_s_phi(offsets_hz)` | S_phi of the assumed reference, from `REFERENCE_PROFILE` |
| `ring_figure_of_merit(ring, offset_hz=FOM_OFFSET)` | the ring's figure of merit in dBc/Hz from a result of `ring_noise` |
| `figure_of_merit_dbc(l_dbc, offset_hz, carrier_hz, power_w)` | L(df) - 20 log10(f0/df) + 10 log10(P/1 mW) |
| `raised_sources(sources, device_sources, raise_db=5)` | a copy of a set of S_phi curves with the named ones raised by raise_db in power |

`settings` is the dict of `wachi.spice.environment()`. Both simulating functions raise `SimulationError` when a run fails, a measure is missing or a result is unusable.

## Conventions

S_phi is the one-sided power density of the output phase in rad^2/Hz. The single-sideband level is L(f) = S_phi(f)/2, so -100 dBc/Hz is 2e-10 rad^2/Hz. `integrate_jitter` takes S_phi, interpolates it as a power law between its points, integrates it on a log grid and divides the rms phase by 2 pi times the carrier. The ring's spectrum is S_phi(f) = white/f^2 + flicker/f^3, and the flicker corner is flicker/white.

A timing source of `loop_noise` is a sequence of one value a reference cycle. Its density is given one-sided from 0 to f_ref/2, which is 2 sigma^2/f_ref for a sequence of variance sigma^2. In the loop bandwidth the output phase follows it as S_phi = (2 pi f_out)^2 S_t.

## The ring

The ring is loaded as in the top level: the phase mux on all phases (quadrant 0), the divider's 1-fin input inverter with its 2-fin load on p0, the output buffer with its 100 fF load on p4, and 1-fin balance inverters on p2 and p6. The interpolator behind the mux is left out, because it reaches the ring only through the mux gates and the phase buffers. The ring has its own supply source, so its power is read apart from the loads.

The impulse sensitivity comes from charge kicks. A pilot run of 2.4 ns gives the period, each node's phase and the bias points. Two runs then repeat it with 40 triangular kicks of 2 ps: four on each of the eight stage nodes, spread so that the union covers the cycle in 32 even steps, and eight on the starved rail vsn. Each kick is 2 % of the charge that the supply moves into one node a cycle (0.12 fC on the committed ring, 0.81 fC on the resized one), and 5 times that on vsn. The kicks follow each other by 1.3 to 2.3 periods, and the phase step is read from every stage node's edges between 0.9 periods after a kick and the next kick. The two runs carry opposite kicks, so half their edge difference is the response to one kick with the drift and the second-order term cancelled. Successive kicks also alternate in sign, so the mean sensitivity cannot walk the two runs apart. Stage-node samples are placed against each node's own rising crossing and treated as one curve, which assumes that the eight nodes differ only in phase.

The device noise is taken at 32 bias points over the pilot's last cycle. Devices joined through nets that no gate drives (a series stack) form one group, which injects between two state nets or rails. Each group is held at the sampled voltages of its outer nets and gates, its inner nets are solved, and `.noise` at 1 MHz with the sparse solver gives its short-circuit current noise, split into white and 1/f parts. A band switch reaches its node only through its capacitor. Its thermal noise is taken from `.noise` at zero drain voltage, where it also gives the switch's resistance (R = 4kT/S), weighted by (w R C)^2/(1 + (w R C)^2) and folded down by the first twelve harmonics of the node's sensitivity. The phase buffers are left out of the ring, and their noise is counted with the interpolator in `loop_noise`.

The sum follows Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, IEEE Journal of Solid-State Circuits, 1998). With h the sensitivity of the group's second net less that of its first (rad/C), S_w the white density and K/f the flicker density, white = sum of mean(h^2 S_w)/(2 pi)^2 and flicker = sum of mean(h sqrt(K))^2/(2 pi)^2, the means taken over the bias points. The flicker noise is taken as one slow process whose size follows the bias.

## The loop sources

| Source | Estimate |
|---|---|
| sampler | kT/Cs on the sample, and kT Cs/(Ch (Cs + Ch)) left on Ch by the hold switch, referred back through the hold's share Cs/(Cs + Ch), over the sampled slope. Cs and Ch are the capacitors of the sspd cell with their wire loads. |
| pump | input-referred white noise of the pump with its own bias at the null, pulse on and vctrl held, divided by the pulse's share of the reference period and by the slope squared |
| interpolator, phase_buffers | the mux, interpolator and ring phase buffers on one rising edge of the interpolator output (quadrant 0, code 4), with the sampler tracking as load |
| dtc, sampling_clock, reference_buffer | the reference buffer, DTC (code 63) and the sampling clock's first inverter on one rising reference edge, with the sampler and the pump's pulse gates as load |

For an edge path, every net on the output edge's fan-in (through gates and conducting channels) is taken at its own last edge. The current noise of its drivers is found by `.noise` with every terminal held at the transient's voltages, at four points between the net leaving its rail and its crossing. That noise is integrated over the transition, added to the node's kT/C, and turned into time by the slope at the crossing, with the node capacitance taken as the crossing current over the slope. The variances of all nets on the path add. The transition is taken to start where the net has moved a fifth of the way from its extreme to the crossing (10 % of the supply for a net that reaches its rail). Starting at a tenth of the way raises the edge sources of the committed cells by 16 to 28 %, which is a fair measure of this estimate's own uncertainty.

The sampled slope should come from the detector's characterisation. Without it the interpolator output's slope at its crossing is used, which leaves out the sampling gate's filtering and reads the sampler and the pump low.

The reference is taken as a clean crystal oscillator at 250 MHz with L(f) of -125 dBc/Hz at 1 kHz, -140 at 10 kHz, -150 at 100 kHz, -155 at 1 MHz and -160 dBc/Hz from 250 MHz on, interpolated on log f (`REFERENCE_PROFILE`).

## Figure of merit and raised device noise

With BSIM-CMG's default noise parameters the ring's estimate lies close to the physical bound of a ring oscillator (about -165 dBc/Hz at 1 mW for long-channel devices), while a pseudo-differential ring with keepers usually lands a few dB above it. The estimate is therefore likely to be optimistic, and the model bench gives two more figures at tt beside `jitter_ps`.

`ring_fom_dbc` is the free-running ring's figure of merit, FOM = L(df) - 20 log10(f0/df) + 10 log10(P/1 mW), with f0 and P the frequency and ring supply power of the pilot run of `ring_noise`. It is read at df = 10 MHz (`FOM_OFFSET`), where the flicker term of the estimate is about 3 % of the white term at tt, so that the figure belongs to the 1/f^2 region. `ring_figure_of_merit` fails when the flicker term at the offset exceeds a tenth of the white term. At 1 MHz the same ring reads about 1 dB higher, the flicker term's share.

`jitter_5db_ps` is the jitter with the noise of every transistor raised by 5 dB (3.16 times in power), so that the jitter row can be checked against device noise that is worse than the cards give. The table below names what is raised.

| Source | Raised by 5 dB | Reason |
|---|---|---|
| ring (every device group and band switch) | yes | transistor noise |
| sampler and pump | yes | the sampler's kT/C is the switch's channel noise, and is raised although an equilibrium kT/C does not depend on the cards |
| interpolator, phase buffers and DTC | yes | transistor noise, with each node's kT/C |
| reference buffer and sampling clock | yes | transistor noise, with each node's kT/C |
| filter resistor | no | an ideal resistor, whose 4kTR does not depend on the device cards |
| reference oscillator | no | the assumed crystal, outside the IP |
| fractional pattern | no | deterministic, taken from the model's own run |

Both figures are estimates from simulated sensitivities and device noise with BSIM-CMG's default noise parameters. The jitter row (5 ps at tt) must hold at both, and `jitter_5db_ps` has its own row at 5 ps.

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt` on commit 9118c30, schematic, N = 19.1875 + 2^-12) gives the following.

| Figure | Value |
|---|---|
| ring, band 51 at 0.4172 V | 4.7917 GHz, 1.124 mW, L(1 MHz) -89.86 dBc/Hz, flicker corner 308 kHz |
| `ring_fom_dbc` at 10 MHz | -164.00 dBc/Hz (-162.96 dBc/Hz at 1 MHz, where flicker adds about 1 dB) |
| random jitter | 1.214 ps (ring 0.845, filter resistor 0.682, interpolator and DTC 0.529, sampler and pump 0.104, reference oscillator 0.051, reference buffer and clock 0.029) |
| random jitter, device noise +5 dB | 1.910 ps |
| fractional pattern | 0.140 ps |
| `jitter_ps` | 1.22 ps |
| `jitter_5db_ps` | 1.91 ps |

The filter resistor, which is not raised, then carries about an eighth of the variance. Both figures meet the 5 ps row with room, and `jitter_5db_ps` also meets the 4 ps stretch.

## Results

Schematic, tt, 25 C, 0.70 V, no mismatch, unless a row names another corner (ss is 0.665 V with passives at 1.2, ff 0.735 V with passives at 0.8). Every figure is an estimate on BSIM-CMG's default noise parameters.

The ring's figures come from `benches/dev/noise_ring.py` (removed, kept in commit e99817f) and the loop sources from `benches/dev/noise_loop.py` (removed, kept in commit e99817f), run by hand on the tt header that signoff writes and on the cells as they stood. The committed ring is the first cut. The resized ring was taken from the working tree twice, the second time with its band capacitors and control devices retuned, and each point was found at 4.797 GHz by the script's own band search.

| Ring | Band, vctrl | Frequency | Ring power | White (rad^2 Hz) | Flicker (rad^2 Hz^2) | Flicker corner | L(1 MHz) | CPU |
|---|---|---|---|---|---|---|---|---|
| committed | 55, 0.382 V | 4.800 GHz | 0.157 mW | 1.06e4 | 2.13e9 | 200 kHz | -82.0 dBc/Hz | 151 to 219 s |
| resized, first | 52, 0.3923 V | 4.7955 GHz | 1.086 mW | 1.60e3 | 5.42e8 | 340 kHz | -89.7 dBc/Hz | 159 s |
| resized, first, ss at 125 C | 60, 0.3369 V | 4.787 GHz | 0.700 mW | 3.70e3 | 4.57e8 | 123 kHz | -86.8 dBc/Hz | 235 s |
| resized, first, ff at -40 C | 39, 0.3727 V | 4.7985 GHz | 1.619 mW | 8.79e2 | 5.38e8 | 611 kHz | -91.5 dBc/Hz | 213 s |
| resized, second | 51, 0.4188 V | 4.7965 GHz | 1.122 mW | 1.61e3 | 4.88e8 | 303 kHz | -89.8 dBc/Hz | 226 s |

The rows of the first resized ring were run before the band switches were counted. The switches add 3.3 % to the white coefficient of the committed ring and 3.6 % to that of the second resized ring (0.1 dB at 1 MHz), nearly all from the bits that are on.

The sensitivity of a stage node has a mean of -1.71e13 rad/C and an rms of 6.62e13 rad/C on the committed ring (-3.01e12 and 8.84e12 on the second resized ring). The ring's flicker corner is therefore far below the 3 MHz that was expected from the devices' own corner (about 6 MHz for a 4-fin nMOS at 0.5 V), because only the mean of the sensitivity moves flicker noise up to the carrier. On the committed ring the noise at 1 MHz splits evenly between the stage stacks, the keepers and the fixed footer (each 7 to 13 %). On the resized ring the fixed footer (2 x 84 fins) carries 27 to 30 % of it, nearly all flicker.

The loop sources below are from the committed cells at band 55, vctrl 0.382 V, with the interpolator output's slope of 2.19e10 V/s, a pump pulse of 0.550 ns and a pump gm of 2.66 uS at its null (29 to 39 CPU-s). The working-tree column takes every cell as it stood with the second resized ring, at band 51, vctrl 0.4188 V, with the interpolator's load code at 0, its own slope of 2.25e10 V/s, a pulse of 0.550 ns and a pump gm of 3.38 uS (36 CPU-s). The in-band level is L = (2 pi f_out)^2 S_t / 2 at 4.797 GHz.

| Source | Committed S_t (s^2/Hz) | Sigma of one sample | In-band L | Working-tree S_t (s^2/Hz) | In-band L |
|---|---|---|---|---|---|
| sampler | 6.63e-35 (Ch 1.45 fF) | 91 fs | -135.2 dBc/Hz | 4.27e-35 (Ch 2.65 fF) | -137.1 dBc/Hz |
| pump | 3.13e-33 | 626 fs | -118.5 dBc/Hz | 3.75e-34 | -127.7 dBc/Hz |
| interpolator (mux and interpolator) | 4.11e-33 | 717 fs | -117.3 dBc/Hz | 7.93e-33 | -114.4 dBc/Hz |
| phase_buffers | 5.10e-34 | 252 fs | -126.4 dBc/Hz | 6.36e-34 | -125.4 dBc/Hz |
| dtc (code 63) | 1.11e-34 | 118 fs | -133.0 dBc/Hz | 3.44e-34 | -128.1 dBc/Hz |
| sampling_clock | 1.15e-35 | 38 fs | -142.8 dBc/Hz | 1.51e-35 | -141.6 dBc/Hz |
| reference_buffer | 5.51e-35 | 83 fs | -136.0 dBc/Hz | 5.55e-35 | -136.0 dBc/Hz |

The interpolator is the largest in-loop source. Its slowest nodes are the first stage's selected output and its mid cell, whose 1-fin cells charge several femtofarads with about 20 uA. The committed pump's input noise (2.07e-13 V^2/Hz) is large because its gm is small, and its flicker corner referred to its input is 29 kHz. The working-tree pump brings it to 2.62e-14 V^2/Hz with a corner of 3.5 kHz.

An earlier working-tree interpolator gave no output edge at band 52 and 4.8 GHz with its load code at 0 or 3 (its first stage's output swung only between 0.2 and 0.6 V). The loop sources fail loudly on such a cell, as they should.

## Checks

Setting the noise parameters named above explicitly on the nmos_lvt card gives the same noise to ten digits (a 4-fin device at 0.5 V gate and 0.35 V drain, 1 MHz and 10 MHz), while a NOIA ten times larger changes it. The compiled model's defaults are therefore the ones named.

`benches/dev/noise_check.py` (removed, kept in commit e99817f) injects seeded white current noise (trrandom, a new Gaussian value every 2 ps) on the eight stage nodes in one 33 ns transient and measures the period jitter of every node, with the second crossing of a twice-crossed edge dropped. The impulse sensitivity predicts the jitter from the injected density.

| Ring | Injected rms | Predicted | Measured | Variance ratio | CPU |
|---|---|---|---|---|---|
| committed, band 55, vctrl 0.382 V | 17 uA | 2.15 ps | 2.30 ps | 1.15 | 355 s |
| resized, second, band 51, vctrl 0.4188 V | 120 uA | 2.03 ps | 2.23 ps | 1.20 | 459 s |

With 150 periods a run the ratio is known to about 12 %. The sensitivity therefore reads white noise 15 to 20 % low (0.6 to 0.8 dB), possibly because linear interpolation between 32 samples clips the peaks of the sensitivity. A factor of 2 in the conventions would have shown as a ratio of 2 or 0.5. A separate run with one kick on a0 and one on vsn, 3 ns apart, shows that a stage kick settles within a period and a vsn kick of the resized ring within about 0.5 ns, so reading the step from 0.9 periods after the kick takes about 95 % of a vsn step.

## Kicked runs walking apart

### What was seen

With 0.3 fC on the stage nodes and 1.5 fC on vsn, all of one sign in each run, the two kicked runs of the current ring drifted apart by more than a quarter period, and their edges could no longer be paired (tt, band 55, vctrl 0.40 V, `benches/dev/noise_ring.py` (removed, kept in commit e99817f)).

### Cause

The mean sensitivity of the ring is not zero, and vsn's sensitivity is one-signed (-0.037 rad/fC), so every kick of one sign moved the phase the same way. Forty kicks of opposite sign in the two runs added up to about 0.9 rad between them.

### Fix

Successive kicks alternate in sign, so the two runs never differ by more than a few kicks' worth of phase, and the kick is scaled to 2 % of the node's charge a cycle.

### Result

A run with kicks of 0.3 fC (three times the usual) moved L(1 MHz) by 0.2 dB against a run with 0.1 fC, the white coefficient by 6 % and the flicker coefficient by 1.4 % (tt, band 55, vctrl 0.40 V). That is the scatter of sampling the sensitivity at 32 points rather than a loss of linearity.

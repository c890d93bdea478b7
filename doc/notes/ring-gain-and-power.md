# Ring gain collapse and ring power

## What was seen

The first ring drew 0.141 mW at 4.50 GHz in band 55 at tt, too little for its share of the integrated jitter (design review, finding R15). Its gain inside one band also fell apart at the bottom of the vctrl window (finding R16). Run again with the top-level loads of the ring bench (`benches/dev/ring_design.py` (removed, kept in commit e99817f) on the first-cut sizes, tt, 25 °C, band 55, schematic), the five-point K' over the window was:

| vctrl (V) | 0.200 | 0.275 | 0.350 | 0.425 | 0.500 |
|---|---|---|---|---|---|
| K' (/V) | 0.00 | 0.41 | 0.63 | 0.52 | 0.28 |

## Cause

The starved rail vsn was pulled down by a fixed footer (gate at vdd) and an nMOS control pair (gate at vctrl). The low-threshold nMOS needs about 0.28 V of gate voltage before it conducts (0.14 µA a fin at 0.2 V and 2.3 µA at 0.3 V, tt, 25 °C, 0.12 V drain), and the pMOS is much the same. The window of 0.2 V to vdd − 0.2 V is centred on vdd/2, so it straddles the threshold of both device types at every corner. No single device with its gate on vctrl and its source on a rail stays above threshold over the whole window. Below 0.3 V the control pair was off and the fixed footer carried the ring, so K' fell to zero. At the top the rail was already low, and each added siemens of footer moved vsn less, so K' fell again.

## Fix

The rail is now set by three parts that share the work across the window:

- The fixed footer (2 × 84 fins in series, gate at vdd) carries most of the ring current and degenerates the rail. Because vsn then moves almost linearly with the control current, the gain no longer collapses when the control devices saturate.
- The nMOS control stack (4 × 84 fins in series, gate at vctrl) adds gain in the upper half of the window. The long stack keeps its transconductance rising toward the top of the window, where a short device would flatten.
- A pMOS bleed (2 × 30 fins in series, gate at vctrl, from vdd into vsn) adds gain in the lower half. It is strongly on at 0.2 V and lifts vsn less as vctrl rises, which is the same sense as the nMOS stack. It is off at the top of the window.

The sizes were found by tabulating the ring's frequency and rail current against a forced vsn at each corner and temperature (`benches/dev/ring_table.py` (removed, kept in commit e99817f)), solving the footer's DC balance against those tables (`benches/dev/ring_footer.py` (removed, kept in commit e99817f)), and then confirming each candidate with the ring bench.

For power, every stage device, keeper, band capacitor and switch was scaled by about 12 from the first cut (stage inverters of 2 × 144 fins). The phase buffers keep their 4-fin strength, because their loads are fixed by the mux, the divider, the output buffer and the balance inverters.

Vsn now sits near 0.2 V at tt rather than 0.12 V. The ring is a little faster than the first cut in spite of that, because the fixed loads of buffers and wires are now a small part of each node. That made the top band step too large, and the bank had to be reweighted. Bit 0 sets the top step at ss (at most 5.7 %, finding R5). The upper bits weigh about 2.1 to 2.6 times the bit below instead of 2, which widens the bank enough to reach 2.5 GHz at ff with the capacitors at 0.8 of nominal. The price is steps of up to 11 % at the carries of the lower bands, where the window tunes 15 % or more.

## Result

The ring bench (`benches/ring.py`, schematic, five vctrl points from 0.2 V to vdd − 0.2 V) gives the figures below. K' is taken in the band that holds 4.797 GHz nearest its middle, and the ring power is the supply power of the ring cell there, which includes the footer, the bleed and the phase buffers charging their top-level loads.

| Corner | Temperature | f_low (GHz) | f_high (GHz) | Overlap (%) | Top step (%) | K' ratio | Band, vctrl for 4.797 GHz | K' bottom, middle, top (/V) | Ring power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25 °C | 1.476 | 8.363 | 55.3 | 3.81 | 1.37 | 52, 0.337 V | 0.47, 0.64, 0.47 | 1.063 |
| tt | -40 °C | 1.579 | 9.242 | 54.4 | 3.98 | 1.38 | 50, 0.332 V | 0.48, 0.65, 0.53 | 1.116 |
| tt | 125 °C | 1.391 | 7.444 | 56.4 | 3.50 | 1.44 | 55, 0.334 V | 0.47, 0.60, 0.42 | 1.057 |
| ss | -40 °C | 1.026 | 7.575 | 35.7 | 5.48 | 1.45 | 57, 0.332 V | 0.46, 0.60, 0.66 | 0.746 |
| ss | 125 °C | 0.911 | 6.117 | 42.0 | 4.86 | 1.36 | 60, 0.304 V | 0.44, 0.59, 0.50 | 0.697 |
| ss_wire2x | -40 °C | 1.025 | 7.364 | 35.1 | 4.93 | 1.45 | 57, 0.353 V | 0.46, 0.60, 0.65 | 0.758 |
| ss_wire2x | 125 °C | 0.910 | 5.960 | 41.3 | 4.36 | 1.34 | 60, 0.332 V | 0.44, 0.59, 0.49 | 0.707 |
| ff | -40 °C | 2.418 | 10.829 | 67.7 | 2.66 | 1.71 | 37, 0.371 V | 0.49, 0.67, 0.40 | 1.636 |
| ff | 125 °C | 2.109 | 8.734 | 68.1 | 2.40 | 1.74 | 45, 0.359 V | 0.49, 0.59, 0.35 | 1.528 |

The rows for tt at -40 and 125 °C come from runs made before the phase mux gained its output buffers, with 40 fins of interpolator gate behind each selected mux gate instead of a 2-fin inverter. At tt and 25 °C the two loads differ by 0.9 % in ring power and by 0.01 in the K' ratio.

The rows that the bench holds are met at every corner and temperature: f_low at most 2.5 GHz, f_high at least 5.0 GHz, overlap at least 20 % and a K' ratio of at most 2. The tightest margins are f_low at ff and -40 °C (2.42 GHz) and the top step at ss and -40 °C (5.48 % against 5.7 %).

The phase noise of the new ring was estimated with the impulse-sensitivity and `.noise` method of the jitter model (tt, 25 °C, band 52, vctrl 0.3365 V, 4.804 GHz, schematic, BSIM-CMG default noise parameters). It gives S_phi = 1759/f² + 6.16·10⁸/f³ rad²/Hz, L(1 MHz) = −89.3 dBc/Hz and a flicker corner of 350 kHz, a figure of merit of −162.6 dBc/Hz. The fixed footer is the largest source (30 % at 1 MHz), ahead of the keepers and the stage devices. Shaped by a second-order type-II loop of 8 MHz bandwidth and 1.3 to 1.8 dB of peaking, the ring contributes about 0.7 ps rms from 10 kHz to 100 MHz, inside its budget of 1.5 ps. That is an estimate, and the loop model must confirm it with the re-sized pump.

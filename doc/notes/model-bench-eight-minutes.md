# The model bench against 8 CPU-minutes a corner

## What was seen

The faults check reruns the model bench at every corner with the filter fault, so the bench must fit within 8 CPU-minutes (480 CPU-seconds) at every corner. On commit 197fc0c it took 1089 CPU-seconds at tt with the jitter estimate and 1177 at ff (`signoff sim signoff/pll.toml model --corner CORNER -j 1`, schematic, two corners at a time on the shared machine). It spent them as follows.

| Part | tt | ff |
|---|---|---|
| Ring points with the top-level loads | 364 s (16 decks) | 720 s (22 decks, every one after the first at 1.5 ps) |
| Sampler and pump, coarse and fine | 148 s | 152 s |
| Helper pump sweep and band currents | 61 s | 77 s |
| Tap tables | 107 s (spur and jitter channels) | 163 s (gear after both trap runs stopped) |
| DTC table | 53 s | 48 s |
| Ring noise (pilot, two kicked runs, `.noise`) | 288 s | |
| In-loop noise sources | 44 s | |
| Cold starts in Icarus | 14 s | 12 s |

## Cause

- At ff the first anchor (band 16) stopped on a time step too small at 2 ps. The ring decks shared one step memory, so every later ring deck of the run ran at 1.5 ps, a third more time points, although no other band had stalled.
- At ff the tap deck stopped at 3 ps as the loop integrates, and again with the shunt, and gear at a charge tolerance of 1e-16 C then took 161 CPU-seconds. The loop deck itself runs trap at 2 ps below 0 C.
- The jitter channel (4.79694 GHz) measured its own tap table, although the spur channel's table had just been measured in the same band 0.9 % lower.
- The ring's noise runs used a 1 ps step. The pilot and kicked runs are nearly all at their largest step, so their cost follows the step.

## Fix

- Ring decks share their step by band. A stall moves only the later points of its own band to 1.5 ps, so the points of one band still share a step.
- A tap deck that stops at 3 ps runs again at 2 ps, as the loop deck does at -40 C, before the shunt and gear. At ff this took 58 to 77 CPU-seconds.
- A channel whose band already has a tap table within 1.5 % of its frequency takes that table with its delays scaled by the ratio of the periods.
- The ring's pilot and kicked noise runs use 2 ps. At tt, 1, 1.5 and 2 ps gave white coefficients of 1647, 1643 and 1643 rad^2 Hz and figures of merit of -163.60, -163.61 and -163.61 dBc/Hz, because both kicked runs share one grid and the estimate takes their difference. The in-loop sources keep 1 ps, because they read edge slopes from adjacent points.

## Tried and dropped

| Trial | Result |
|---|---|
| Ring points over three periods (edges 2 to 5) instead of six | K' within 0.3 % and bandwidth within 0.5 % at tt, but at ss the open plates still settle, so every point read 0.8 % faster, the lock vctrl of N = 19.1875 fell by 13 mV, and the sampler and pump measured there lowered the bandwidth by 2.9 % (7.15 to 6.95 MHz) |
| Sampler and pump at 4 ps instead of 3 ps | gain 22.26 against 24.30 uC/s at tt, bandwidth 8.76 against 9.95 MHz |
| The low anchor (band 16) run for a quarter of band 63's frequency instead of 1.3 GHz (commit 9fdeb6b) | 14 CPU-seconds less at tt, but band 16 read 49 ppm faster at ss, and the cold start on N = 10.0625 at ss went from 3.316 us to never within 5 ps in 4 us |

The sampler and pump, the helper pump and the DTC table run at their largest step throughout and change their figures with that step, so they were left alone.

## Result

Schematic block runs with the model, `signoff sim signoff/pll.toml model --corner CORNER -j 1`, three corners at a time, with other benches on the machine. Before is commit 197fc0c (ss and ss_wire2x from a clean export of it), after is commit 69a5c8a.

| Figure | tt before | tt after | ss before | ss after | ss_wire2x before | ss_wire2x after | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| bandwidth N = 19.1875 (MHz) | 9.9512 | 9.9512 | 7.1537 | 7.1537 | 6.7333 | 6.7333 | 12.6947 | 12.6171 |
| bandwidth N = 10.0625 (MHz) | 10.5866 | 10.5866 | 7.9075 | 7.9075 | 7.5606 | 7.5606 | 11.6857 | 11.6389 |
| bandwidth N = 19.9375 (MHz) | 9.9014 | 9.9014 | 6.9989 | 6.9989 | 6.6946 | 6.6946 | 12.6406 | 12.4839 |
| peaking N = 19.1875 (dB) | 0.7491 | 0.7491 | 0.7131 | 0.7131 | 0.7345 | 0.7345 | 0.8689 | 0.8715 |
| peaking N = 10.0625 (dB) | 0.7420 | 0.7420 | 0.7085 | 0.7085 | 0.7117 | 0.7117 | 0.9042 | 0.9061 |
| peaking N = 19.9375 (dB) | 0.7502 | 0.7502 | 0.7184 | 0.7184 | 0.7362 | 0.7362 | 0.8706 | 0.8757 |
| fractional spur (dBc) | -62.108 | -62.108 | -36.167 | -36.167 | -34.293 | -34.293 | -51.231 | -51.346 |
| jitter (ps, estimate) | 1.1764 | 1.1639 | | | | | | |
| jitter, noise +5 dB (ps, estimate) | 1.7767 | 1.7672 | | | | | | |
| ring figure of merit (dBc/Hz, estimate) | -163.60 | -163.61 | | | | | | |
| cold start N = 10.0625 (us) | 2.132 | 2.132 | 3.316 | 3.316 | 2.336 | 2.336 | 2.676 | 2.676 |
| cold start N = 19.1875 (us) | 2.160 | 2.160 | 2.700 | 2.700 | never (4.000) | never (4.000) | 2.172 | 2.172 |
| cold start N = 19.9375 (us) | 2.448 | 2.448 | 2.692 | 2.692 | 3.456 | 3.456 | 2.188 | 2.188 |
| cold start N = 19.1875 + 2^-12 (us) | 2.236 | 2.236 | 3.296 | 3.296 | 3.496 | 3.496 | 2.172 | 2.172 |
| CPU | 1089 s | 923 s | 703 s | 706 s | 708 s | 581 s | 1177 s | 952 s |

At tt, ss and ss_wire2x the ring points, the sampler and pump and the first tap table are the same decks as before, so their figures did not move. The jitter fell by 1.1 %. Its fractional pattern now uses the spur channel's table, which the tap deck measured at 4.74435 GHz, and gives 0.162 ps against 0.231 ps from the channel's own table. Note that both lie within the tables' own scatter at the loop's charge tolerance. At ff the ring points now run at 2 ps, which reads them about 1.5e-4 slower than 1.5 ps, and the bandwidth moved by 1.2 % at most and the spur by 0.1 dB. The tap table there comes from trap at 2 ps, as the loop deck integrates, in place of gear.

The cold start follows the ring table to a few ppm. With the parameters of the ss run and band 16 rounded by 5 ppm, the Icarus cold start of N = 19.1875 + 2^-12 moved from 3.296 to 3.316 us, and at ff, the whole table read 150 ppm faster took N = 19.1875 from 2.172 to 2.060 us. So every change that saved little on the ring points was dropped.

The bench is still over 480 CPU-seconds at every corner. After the change at tt it spent 397 s on 16 ring points, 156 on the sampler and pump, 59 on the helper pump, 51 on one tap table, 46 on the DTC table, 154 on the ring noise, 38 on the in-loop sources and 10 in Icarus. At ff it spent 611 s on 24 ring decks (bands 16, 0 and 40 stalled at 2 ps and ran again at 1.5 ps), 152 on the sampler and pump, 77 on the helper pump, 54 on the tap table, 42 on the DTC table and 11 in Icarus. At ss it spent 382 s on 17 ring points and 163 on the sampler and pump. Note that the same ring deck took 16 to 23 CPU-seconds within one run as the machine's load changed.

The ring points and the sampler and pump are what is left. A shorter ring point needs band plates that start where they settle at every corner (at ss the fit reads the held whole deck about 1.3 % fast), which would also make the fit truer.

# Helper pump current by band

## What was seen

The helper pump gave a fixed 4.3 to 4.7 µA, which the model bench's cold start found too weak. The FLL took 230 to 430 cycles against the 150 of the cold-start budget, and the case of the logic bench whose search ends one band off rang for more than 1000 cycles after its band step (notes on the cold start in the model bench and on the band step and the helper loop's damping).

## Design

The helper loop is a charge-pump loop on the sampling loop's filter. Its PFD reads the divider edge in time, and a frequency error ε moves that edge by ε·T_ref a cycle whatever the channel, so the loop's gain is the pump current I times K', the ring's relative gain per volt. With C1 the filter's large capacitor, the natural frequency is ωn = √(I·K'·f_ref/C1) and the damping ζ = R1·C1·ωn/2.

The ring bench (`signoff sim signoff/pll.toml ring --corner C` for ss, ff and tt on commit 541f604, schematic) gives K' at mid-window of 0.57 to 0.71 /V over the bands that serve 2.5 to 5.0 GHz at every corner and temperature. K' falls by 7 to 16 % from the lowest to the highest of those bands (0.71 to 0.67 /V over bands 0 to 44 at ff and -40 C, 0.66 to 0.57 /V over bands 44 to 62 at ss and 125 C). About 1 MHz with R1 = 10 kOhm and C1 = 29 pF asks for I·K' near 4.7 µA/V, so about 1.5 times the bias current at the low bands, rising by about a sixth towards band 63.

## Fix

The pump's reference diode is an 8-fin series pair, so one fin of a mirror carries an eighth of ibias. The up source and the down sink are 12-fin pairs (1.5 times ibias), and band5 and band4 switch in 2-fin and 1-fin branches (a quarter and an eighth). The lower band bits would weigh less than one fin and carry no branch, which leaves the current at most 6 % from a straight line in the band code. The new acquire input bypasses the dead zone through a NAND on the dead zone's delay node beside the inverter that makes d1, so the escape path and the dead zone keep their timing. The model measures the current in the four weighted band steps from one operating point and carries its charge curve from the band of its sweep to the band in use.

## Result

At tt the pump gives 7.43, 7.94, 8.41 and 8.85 µA in bands 0, 16, 32 and 48 (logic bench refit on commit 541f604, schematic), which with K' of 0.67 to 0.70 /V in the fitted bands 29 and 52 gives 1.07 to 1.14 MHz and a damping of about 1.0 by the formulas above. With acquire high it passes 7.8 to 8.8 µA from a 0.3 ns pulse on, with no dead zone, and its escape window stays at 0.85 ns (hand runs of `characterise_fll` at tt on commit 541f604, schematic). The divider bench gives count_errors = 0 at tt on the same commit.

The model bench's cold start (`signoff sim signoff/pll.toml model --corner C` on commit c005a06, model with the RTL in Icarus) improved at ff and got worse at ss:

| Channel | ss | ff |
|---|---|---|
| N = 10.0625 | never within 5 ps in 4 µs | 2.676 µs |
| N = 19.1875 | 2.852 µs | 1.996 µs |
| N = 19.9375 | 2.404 µs | 2.192 µs |
| N = 19.1875 + 2^-12 | 3.204 µs | 2.060 µs |
| N = 10 + 2^-12 | 3.468 µs | 3.612 µs |
| N = 19 + 65535/2^16 | 2.776 µs | 2.768 µs |

At ss on N = 10.0625 the FLL settles within 0.05 % 254 cycles after its start, but the hand-over at cycle 527 leaves the sampler 89 ps from its null, and Vctrl then rises by about 3 mV within 20 cycles. While the FLL runs, Vctrl differs from the filter's zero node by the pump current times R1 times the mean pulse share, it steps to the zero node once the pump stops, and the stronger pump makes that step larger. The ring then runs about 0.1 % fast, beyond what the saturated sampler can pull in, and the escapes send the sequencer back to FLL at cycle 780. The near-integer channel is slow because the helper loop, now overdamped at ss, creeps towards the channel on the filter's zero (R1·C1 of about 0.42 µs at ss), so the hand-over waits for the 320-cycle count.

## What is left

The hand-over must also wait until the mean FLL pulse is small, or the FLL pump must be brought down before it is switched off, so that Vctrl and the zero node agree when the sampling loop takes over. Neither is built, and cold_start stays open at ss and on the near-integer channel.

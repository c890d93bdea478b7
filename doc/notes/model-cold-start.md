# Cold start in the model bench

The model bench runs the cold start at every corner. After its own fits it writes the analog side's parameters (the ring points of every band it measured, the sampler and pump, the helper pump, the filter and the DTC) into `logic_parameters.json` in its run folder with the writer of `benches/logic/fit_parameters.py`, and runs `pll_logic` in Icarus around them with the logic bench's harness (`benches/logic/test_cold_start.py`). Each channel starts from reset with G at its reset code and LMS off, is enabled, and runs for 1000 reference cycles (4 µs). coldstart_us is the time from enable to the first cycle from which lock stays declared and every 20-cycle window of the output edges stays within 5 ps of the ideal grid, held for at least one window before the end of the run. A channel that never gets there prints the run's length, 4 µs, which fails the row.

The bench does not measure the ring at the ends of the Vctrl window, as the logic bench's own fit does, to keep its CPU time down. Beyond the points that its fits measured, each band is continued along its end slopes.

## Results

`signoff sim signoff/pll.toml model --corner CORNER` on commit 3c68193 (model fitted to schematic block runs, RTL in Icarus):

| Channel | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|
| N = 10.0625 | 2.732 µs | 3.064 µs | 2.744 µs | never within 5 ps in 4 µs (4.000 printed) |
| N = 19.1875 | 2.492 µs | 2.432 µs | 2.832 µs | 2.616 µs |
| N = 19.9375 | 2.576 µs | 2.572 µs | 2.932 µs | 3.012 µs |
| N = 19.1875 + 2^-12 | 2.428 µs | 2.432 µs | 2.832 µs | 2.332 µs |
| Bench CPU | 594 s | 399 s | 382 s | 604 s |

The cold start adds the helper pump's sweep (36.2, 38.6, 27.9 and 42.1 CPU-s at tt, ss, ss_wire2x and ff) and the Icarus runs of the four channels (7 to 8 CPU-s), about 45 CPU-s a corner. Note that the tt run holds the jitter estimate, which the other corners leave out.

## N = 10.0625 at ss

The trace of this case was taken by running `benches/logic/test_cold_start.py` with `LOGIC_TRACE` set on the parameters that the ss run wrote (same RTL and harness, model). At ss the search ends in band 47 with the ring 2.0 % fast at the preset (the count is uncertain by 3.1 % at N = 10, R5). The FLL starts at cycle 262 after enable, undershoots to 0.62 % slow at cycle 357 and has settled near cycle 575, so the helper loop alone takes more than 300 cycles against the 150 of its budget. The hand-over at cycle 598 leaves the sampler 182 ps from its null, 0.46 of a VCO period, where the detector gives almost no charge, and the sampling loop pulls in on the frequency error that the FLL pump's last pulses leave. The output stays within 5 ps from cycle 766.

The half period is not chance. With its dead zone bypassed the FLL centres the mean of the divider edges on the reference edge, and the fractional residue moves those edges over one VCO period, so the ring's phase at the sampler lags its null by the mean residue, 15/32 of a period on a channel whose fraction is a multiple of 2^-4. Centring by whole VCO periods (R11) cannot remove it. Where the FLL has not yet settled the offset differs, and the traces of these runs show the sampler 0.2 to 0.47 of a period from its null at the hand-over, which the budget's 0.4 µs for the sampling lock does not allow for. A constant half-period offset of the tap (16 taps) would start the sampler near its null and centre the divider edges on the reference edge, but it changes the code table of the plan, the model and the co-simulated top together, so it is proposed and not built.

## N = 10.0625 and 19.9375 at ff

The traces were taken in the same way from the parameters of the ff run. On N = 10.0625 the channel lies below the middle of band 0, so the search ends there with the ring 5.8 % fast at the preset. The edge then slips by 232 ps a cycle, more than one lengthened count every third cycle can follow, so ALIGN runs to its limit of 32 cycles and the FLL starts at cycle 283. The FLL undershoots to 1.6 % slow near cycle 420 and hands over at cycle 715. Without the FLL pump's pulses the ring then runs 0.05 to 0.07 % fast. The sampler's detector is saturated beyond about 40 ps of error, where its pump gives at most 0.14 fC a cycle, which moves the ring's frequency by about 0.0003 % a cycle through C1. The sampled error therefore swings from +151 ps to -117 ps and back over some 300 cycles, and the output is not within 5 ps by the end of the 1000-cycle run. Lock is declared at cycle 797.

On N = 19.9375 the ring starts 2.9 % slow, the FLL overshoots to 1.3 % fast at cycle 345, and the hand-over at cycle 625 leaves the ring 0.04 % slow and the sampler 75 ps from its null. The output is within 5 ps from cycle 753, 12 ns past the row.

In these runs the FLL takes 230 to 430 cycles from a start error of up to 6 %, which comes from the count's uncertainty of one in 32 (3.1 % at N = 10), or at ff from the distance to the middle of band 0. The budget's 0.6 µs (150 cycles) for the FLL does not hold for the helper pump as fitted (4.3 to 4.7 µA), and the saturated sampler pulls in more slowly than its linear bandwidth suggests.

## What is left

The FLL's share is set by the helper pump's current and the filter (note on the band step and the helper loop's damping), and the sampling loop's by the hand-over phase above. Neither has a rule in the logic that could shorten it, so the row stays open at ss and ff.

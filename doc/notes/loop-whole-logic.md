# The whole logic in the loop deck, first attempt

## What was built

Commits 1789efd to 6f94078 ran `pll_logic` in the transistor loop deck through `d_cosim` with Verilator, in a co-simulation top of one 30-bit input and one 43-bit output vector. The host bus was a `d_source` stimulus that the bench wrote for each run. After the logic's reset the deck wrote BAND, then CTRL with enable, lms_en, band_override and manual, then DIV_SHIFT with the skew that the first alignment run measured, and it cleared CTRL.manual so that loop_en rose on the ninth edge. Until then the sequencer held HOLD with both pumps off and the divider running, so vctrl stayed at its initial condition on the filter.

The analog top gained what this needs. The sampling pump's pulse passed an inverter and a NOR of the sample timing's own cells with loop_en. The PFD sign div_late was a static flip-flop that sampled up on the divider's rising edge. The preset came from a middle tap of the bias's window ladder, which was scaled to 2 kOhm with a 16-fin preset switch on the zero node, so that the tap settled the zero node to within 3.5 % at tt and 9 % at ss in 100 ns. The duty detector and its complement inverter sat on clk_out.

## Failures met

- `d_source` refused the first stimulus, because two rows had the same time where one write followed another, and then held its first row for the whole run. A write that follows at once must not release the bus in between.
- Verilator starts every flip-flop at 0 and runs no asynchronous reset without a falling edge of rst_n, so div_rst and the ratio read 0 until the first reference edge. The deck's rst_n had to start high and fall after 20 ps.
- The stock `d_cosim` shim tests each bit with a 32-bit mask, so outputs from bit 31 up read wrong. The build used a copy of the shim with 64-bit masks.
- The band reaches the ring only with the start write, about 13 ns into the run, and the ring runs in band 0 until then. The alignment predicts the phase at the release as if the frequency trim acted from time zero, so a large trim misplaces the reference of the next run. At tt the first trim of 2943 ppm misplaced the second run by 35 ps, and the lock run started 40.3 ps from its crossing against the 13.5 ps aimed at.
- The lock run at tt (`signoff sim signoff/pll.toml loop --corner tt` on commit 6f94078, schematic) slewed from that start at about 1.3 ps a cycle and settled only in its last cycles. Read from its waveform, the lock error over the last 20 cycles was 10.2 ps against 5 ps, the power 4.70 mW with the detector, the reference spur -66.4 dBc and escapes 0. The bench itself stopped on its own end-time check, because the stop time no longer fell on a round value and its six-digit print in the deck lay below it.
- The whole deck cost about 16 CPU-seconds a simulated nanosecond against 9 to 11 before (47 CPU-minutes for the 180 ns lock run at tt, on a loaded machine). With the hold lengthened from 26 to 37 ns for the logic's reset and writes, the loop bench would take about 77 CPU-minutes at tt and more than its 90-minute time-out at ff, and CI would pass its 120 minutes.

## Status

The deck, the top's new pins and the co-simulation top were taken out again, and the loop deck runs the accumulator top as before. The manual start and DIV_SHIFT stay in the logic. The next attempt must find where the deck's time goes (the bridges and drivers of 43 outputs, the detector's comparator, or the event load of the logic), write the band before the ring starts (for example by holding the ring's start until the band write) or predict the release phase from the band switch on, and print the stop time exactly.

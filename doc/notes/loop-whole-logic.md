# The whole logic in the loop deck

## What was built

The transistor loop deck runs `pll_logic` through `d_cosim` with Verilator, in the co-simulation top's 30-bit input and 43-bit output vectors. The host bus is a `d_source` stimulus that the bench writes for each run. On the rising edges after the logic's reset the deck writes BAND, then CTRL with enable, lms_en, band_override and manual, then DIV_SHIFT with the skew that the first alignment run measured, and it clears CTRL.manual so that loop_en rises on the ninth edge. The sequencer holds HOLD until then, with both pumps off and the divider running, so vctrl stays at its initial condition on the filter. From the release on, the sequencer is in RUN with the lock detector, the LMS and G at its reset code acting.

The analog top gained what this needs. The sampling pump's pulse passes an inverter and a NOR of the sample timing's own cells with loop_en. The PFD sign div_late is a static flip-flop that samples up on the divider's rising edge. The preset comes from a middle tap of the bias's window ladder, and the duty detector with its complement inverter sits on clk_out, clocked by the buffered reference.

## Failures met

- The first deck stopped at once: `d_source` refused its stimulus, because two rows had the same time where one write followed another, and it then held its first row for the whole run. A write that follows at once no longer releases the bus in between.
- Verilator starts every flip-flop at 0 and runs no asynchronous reset without a falling edge of rst_n, so div_rst and the ratio read 0 until the first reference edge. The deck's rst_n now starts high and falls after 20 ps.
- The bias's window ladder of 350 kOhm would have left the preset tap 87.5 kOhm behind, about 2.6 us for the filter's 29 pF. The ladder is now 2 kOhm (about 0.25 mW) and the zero node's preset switch 16 fins. A bias and filter deck with vctrl starting at 0.2 V settled the zero node to within 3.5 % of the tap at tt and 9 % at ss in 100 ns.
- The band reaches the ring only with the start write, about 13 ns into the run, and the ring runs in band 0 until then. The alignment's prediction of the phase at the release takes the frequency trim as acting from time zero, so a large trim in the first alignment run misplaces the reference of the second run (35 ps at tt after a trim of 2943 ppm). The second run's smaller trim leaves the lock run placed within about a ps at tt.
- The bias's enable is tied high in the deck, because its disabled state still leaves stack nodes without a DC path (`cell:bias_enable`).

## Cost

The hold before the release grew from 26 ns to about 37 ns, because the logic's two-flop reset and three writes take five reference cycles before the divider runs. The three runs of a corner therefore carry about 33 ns more, near 6 CPU-minutes at 11 CPU-seconds a nanosecond.

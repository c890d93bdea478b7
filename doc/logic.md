# Logic

The logic of wachi-sampler is synthesisable SystemVerilog in `rtl/`, one unit a file, with `pll_logic` as its top. Every register is clocked by the 250 MHz reference except a small counter in the band search, which the divider output clocks. The analog flags (sign, escape, div_late, vctrl_low, vctrl_high) are sampled on the falling reference edge, when the comparator, the escape window, the PFD and the Vctrl monitor have settled. The ratio and the phase codes are launched on the falling edge, half a cycle away from the sample and from the divider's reload. The enables, the band and div_rst change on the rising edge. rst_n resets every register asynchronously and is released through two flops on a rising edge.

| Unit | File | Function |
|---|---|---|
| frac_acc | `rtl/frac_acc.sv` | first-order accumulator, ratio and phase codes |
| regs | `rtl/regs.sv` | host registers, channel word check |
| sequencer | `rtl/sequencer.sv` | start-up, band steps, hand-over, centring and relock |
| band_search | `rtl/band_search.sv` | six-step binary search of the band by counting the divider |
| lock_detect | `rtl/lock_detect.sv` | lock, loss of lock and the loss counter |
| dtc_lms | `rtl/dtc_lms.sv` | sign-LMS calibration of the DTC gain G |
| spread | `rtl/spread.sv` | down-spread triangle on the channel word |
| pll_logic | `rtl/pll_logic.sv` | the top, which wires the units together |

`rtl/pll_logic_cosim.sv` is a separate top for the transistor loop deck and is described in the note on the co-simulated logic.

## Start-up

Nothing runs until you set CTRL.enable. The sequencer then steps through the states below, and STATUS[11:8] and the `state` port show the state in use. Clearing enable returns it to IDLE at the next rising edge, with every control off and the divider held in reset.

| Code | State | Controls on | Length (reference cycles) |
|---|---|---|---|
| 0 | IDLE | none | until enable is set |
| 1 | BIAS | bias_en | 25 (0.1 µs) |
| 2 | PRESET | bias_en, preset_en | 7 before the search, 25 after a band step |
| 3 | SEARCH | bias_en, preset_en | 218 (six steps of 36, one cycle to start and one to finish) |
| 4 | FLL | bias_en, fll_en, fll_bypass, divider | until the drift test passes, at least 64 |
| 5 | CENTRE | bias_en, loop_en, chop, divider | 18 a window, plus up to 16 for each shift |
| 6 | RUN | bias_en, loop_en, chop, divider | until loss of lock or enable is cleared |
| 7 | ALIGN | bias_en, preset_en, divider | 3 without an escape, at most 32 |
| 8 | HOLD | bias_en, divider | until CTRL.manual is cleared (manual start only) |

The sequence runs IDLE, BIAS, PRESET, SEARCH, ALIGN, FLL, CENTRE and RUN. After a band step it returns from FLL to PRESET and then to ALIGN. BIAS, PRESET and SEARCH take 250 cycles, which is the 1.0 µs that the cold-start budget gives to the bias and the band search. The preset before the search is short because Vctrl follows its 2-fin switch within a few ns, and the filter's zero node finishes settling while the search holds the preset. After a band step the preset lasts 25 cycles, the 100 ns that the 4-fin switch takes to settle the zero node.

### Band search

The search sets one band bit at a time from the top. In each step of 36 cycles the divider runs at ratio 10 for exactly 32 reference cycles, and the ring is too slow when 10 times the count is less than 32·N. The compare is exact (10·count·2^11 against N_int·2^16 + F), so equality counts as fast enough. A higher band code gives a higher frequency, so a bit is kept only when the ring is too slow. A count of zero reads as too fast, because a divider above its speed stops rather than counts low, and the search then moves down. The six steps end on the highest band found too slow, and the last rejected step always tried the band above it, so both counts are in hand: the search then takes the band above when the mean of the two counts, times 10, is below 32·N (compared as 10·(c_low + c_high)·2^11 against 2·(N_int·2^16 + F)), that is, it ends on whichever of the two bracketing bands the counts place nearer the channel. A rejected step whose count is zero gives no count for that band, and the search then keeps the band below. The nearer band halves the largest frequency error at the preset from one band step to half a step, plus the count's resolution of one part in about 32·N/10, and the helper loop starts closer to the channel (note on the band search ending on the nearer band).

The counter is clocked by div_clk and counts in Gray code. It is cleared only while no search runs and never between steps, and each step's count is the difference of two totals read while the divider is held in reset. The total crosses into the reference domain through two flops, and it is read two cycles after the count window closes, so the sampled value no longer moves. For a timing tool, the path from the Gray register to the first synchroniser flop is an asynchronous crossing (a false path, or a maximum delay of one reference period). The counter's asynchronous clear is released only while the divider is held in reset, so it has no recovery or removal check against div_clk. The search needs the divider held for the two cycles before its start, which the preset state gives.

### Divider alignment

The PFD is not cleared while the divider is held in reset, so it waits in its UP state, and the first divider edge after the release closes that stale pulse. From then on the PFD pairs every divider edge with the reference edge before it. The first count ends about one reference period after the release, just before the next reference edge, so a ring that runs fast reads almost a whole period late, and the FLL with its dead zone bypassed would drive it faster still until the edge slips back past the reference edge.

In ALIGN the divider runs with Vctrl held at the preset and the FLL pump off. While the escape flag shows the edge outside the escape window, the sequencer moves it by one VCO period. Below N = 19 it lengthens one count (ratio + 1), which carries a late edge over the next reference edge within a few shifts, and it waits 2 cycles after each shift because the shift takes 3 cycles to reach the escape flag. From N = 19, where counts of 19 and 20 leave no room to lengthen, it shortens one count (ratio − 1) in every cycle with an escape. ALIGN ends once 2 cycles in a row have passed without an escape and the last shift has been seen, or after 32 cycles. The FLL then starts with the edge inside the escape window, where the PFD reads the ring's frequency error with the right sign.

### FLL and band steps

In FLL the FLL pump runs with its dead zone bypassed, so the PFD loop settles the frequency and holds the divider edge on the reference edge. If vctrl_high or vctrl_low is seen, the sequencer steps the band one code up or down and returns to PRESET for 25 cycles and then to ALIGN. Band steps stop at codes 0 and 63, and with CTRL.band_override set the Vctrl monitor is ignored.

### Hand-over

The sequencer hands the loop to the sampler only when the divider's drift lies inside the sampling loop's lock-in range of about 0.05% (R10). It counts late PFD signs in half windows of 16 cycles and, at the end of each half, compares the late count of the last 32 cycles with that of the 32 cycles before. A window of 32 cycles holds two whole fractional patterns of every channel whose fraction is a multiple of 2^-4, so every residue counts equally. The fractional wander spreads the divider edge over one VCO period, so while the edge straddles the reference edge a drift ε moves the late count by N·32·32·ε between the two windows (10.2 counts at 0.1% on N = 10).

Where the fraction lies within 2^-10 of an integer (F below 64 or above 65471, and F = 0), the edge moves by less than 1/32 of a period in a window. It then straddles the reference edge only through the ring's jitter, and a late count tells where the edge is, not how fast it moves. For these channels the sequencer trusts a still edge once the FLL has run for 320 cycles (1.28 µs). The count comes from the slowest corner. With the band-weighted helper pump, the model fitted at ss (`signoff sim signoff/pll.toml model --corner ss` on commit c005a06, its cold start rerun with `LOGIC_TRACE`, model with the RTL in Icarus) brings the drift inside 0.05% for good 294 cycles after the FLL's start on N = 10 + 2^-12, against 254 on N = 10.0625 and 152 on N = 19.1875 + 2^-12.

The hand-over takes place at the end of a half window when neither window saw an escape and either of these holds:

| Test | Channels | Condition | Bound |
|---|---|---|---|
| Drift | every channel | both windows hold late and early edges, their late counts differ by at most 4, and the last window's late count lies within 2 of 16 (within 4 from N = 19) | ε below 0.049% at N = 10 and 0.024% at N = 20, with one count of quantisation, and a step of Vctrl to the zero node below about 0.03% |
| Still edge | F within 2^-10 of an integer | at least 320 FLL cycles, and both windows straddle or both lie wholly on the same side | the FLL's settling at ss |

The late count's balance matters because the helper loop's slow mode decays with about R1·C1. While it decays, the pump's mean current through R1 holds the ring near the channel with the charge on C1 still behind, and once the pump is switched off Vctrl falls to the zero node within a few R1·C2. The late fraction is one half plus the mean edge offset over one VCO period, and the mean current is the pump current times that offset over T_ref, so the step is K'·R1·I·(count − 16)/(32·N), about 0.03% at N = 10 with 2 counts and at N = 19 with 4 (K' = 0.6 /V, I = 8 µA). A drift test alone handed over at ss with the ring 0.04 to 0.08% off after the step, which the saturated sampler took 250 cycles or more to pull in (note on Vctrl stepping to the zero node at the hand-over).

The FLL therefore lasts at least 64 cycles. An edge that crosses the reference edge is refused until two windows lie on one side of it. At the hand-over the FLL pump is switched off, the sampling pump is enabled and chop starts toggling.

frac_acc adds 16 taps (half a VCO period) to every tap it launches, and to its reset value, so residue 0 selects tap 16. The FLL centres the mean divider edge on the reference edge, and the residue spreads the edges over one period, so without the offset the sampler would start about half a period from its null. The divider's pattern lags the codes by one step of the fraction, so the start lies about (F − 1/32) of a period from the null, which is close on channels whose fraction lies near a whole number (note on the sampler's phase at the hand-over).

### Centring

In CENTRE the sequencer centres the divider edge by whole VCO periods (R11). It counts late edges over 16 cycles, after 2 cycles that let a shift reach the PFD sign. If every edge is late it shortens one count by one VCO period (ratio − 1), and if every edge is early it lengthens one (ratio + 1). A shift is applied only where the ratio stays within 10 to 20. One that cannot be applied within 16 cycles is dropped and ends centring, because the next window would ask for the same shift (N = 10 + 2^-12 carries once in 4096 cycles). Centring also ends when a window holds both late and early edges, when the edges change sides (it never shifts back), or after 8 shifts, the divider's short first count at ss. Unless a shift was dropped, the edge then lies within one VCO period of the reference edge.

### Lock and relock

In RUN, lock_detect declares lock after 64 consecutive cycles without an escape. Four escapes within any 16 cycles drop the lock, add one to LOSS_COUNT (saturating at 255) and send the sequencer back to FLL. Four escapes in RUN before lock was declared also return the sequencer to FLL, without counting a loss.

### Manual start

The manual start hands a loop whose band and Vctrl are already set straight to the sampler, for bring-up and for test, where the 300 or more cycles of the normal start-up are not wanted. Write the band to BAND, then write CTRL with enable, band_override and manual set (0x15). Without band_override the band is that of the last search, 0 after reset.

With CTRL.manual set, the sequencer leaves IDLE for HOLD instead of BIAS. In HOLD the bias is on, preset_en, the FLL pump and the sampling pump are off, and the divider runs. Vctrl therefore stays where it was, and the divider is released on the rising edge after HOLD is entered, once a falling edge has launched its ratio. When you clear CTRL.manual with enable still set (0x05), HOLD moves to RUN at the next rising edge. The sampling pump is enabled, chop toggles, dtc_lms runs if CTRL.lms_en is set, and the lock detector runs as described under Lock and relock, so a loss of lock sends the sequencer to FLL. CTRL.manual is ignored in every state except IDLE and HOLD, and clearing enable returns the sequencer to IDLE from HOLD as from any other state.

### Divider shifts from the host

A write to DIV_SHIFT sets a number of one-VCO-period shifts of the divider edge, 0 to 15, and their direction. A later shift lengthens one count (ratio + 1), and an earlier shift shortens one (ratio − 1). While the sequencer is in HOLD or RUN and is not shifting the divider itself, the logic applies the shifts one a reference cycle through the launch path of the alignment and centring shifts. The first one is launched on the falling edge after the write. A shift is applied only on a count whose ratio stays within 10 to 20, and otherwise it waits for the next count that fits. A later shift on N = 19.1875 skips the counts of 20, and on N = 10 no count can be shortened, so earlier shifts wait there for good. Shifts written in any other state wait until HOLD or RUN.

DIV_SHIFT reads the shifts still waiting and the direction. A new write replaces the waiting shifts, and a write of 0 cancels them. A shift taken in the cycle of a write is not counted against the new value, so write again only once DIV_SHIFT reads 0, unless you mean to cancel. In pll_logic_tb (`bash tests/rtl/run.sh` on commit 6073660, RTL in Icarus) 15 later shifts on N = 19.1875 take 19 cycles, 4 counts of 20 having waited, and 15 earlier shifts take 15.

## DTC gain calibration

dtc_lms trims G by sign-LMS while CTRL.lms_en is set, CTRL.gain_override is clear and the sampling loop runs. It keeps a copy of frac_acc's accumulator, reset and clocked like it, so at each falling edge it knows the residue whose codes the incoming sign judged, and it reads the chop state of that decision.

A cycle is used only when its fine residue f = r[10:0] is not zero and lies away from one half, with the regressor x = 1 − f/2^11 above 5/8 (the high side, f below 768) or below 3/8 (the low side, f above 1280). G is then updated only from a pair of such cycles on opposite sides, at most 4 cycles apart and in the same chop state (R2, R12). The comparator's offset changes sign with chop, so it is the same in both cycles of a pair and cancels in their difference (R18). A pair that is late on the high side and early on the low side means that the DTC adds too much, and G falls. The opposite pair raises G, and a pair with equal signs leaves G alone. sign is high when the new sample lies above vhold, in either chop state, which on the loop's rising crossing is a late sample.

G is the top 6 bits of a 13-bit accumulator that starts in the middle of code 14. Each update moves it by 2^(7 − LMS_STEP) LSBs of the accumulator, so step 0 moves G one code a pair and step 7 moves it 1/128 of a code. LMS_STEP is 2 at reset, a quarter of a code a pair. At one code a pair the interpolator's uneven steps, which the pairs at the wraps visit one tap after another, walk G over several codes about its balance. A G that reaches 0 or 63 sets cal_fail, and the lock is kept. cal_done is set once the G code has turned back twice, or once 16 pairs in a row have left the G code where it was, which also covers a fine step that settles inside one code. A new channel word clears cal_done and any waiting cycles.

Pairs occur only where the residue crosses from the low side to the high side within 4 cycles. On N = 19.1875 + 2^-12 that happens at each wrap of the fine residue, twice in 128 cycles. Such a pair compares a cycle with DTC code 0 against the next tap with DTC code G, so on these channels G settles where the DTC's delay over G codes equals one interpolator step. frac_acc rounds the DTC code to the nearest code for this reason. With a truncated code the cycle after the wrap would be a whole code short, and G would settle about a code high. On N = 19.1875 the fine residue is always zero, and on a channel whose fine residue is frozen by a channel change (for example at 0x200) no pair exists, so G holds. With F = 1 one pair occurs every 2048 cycles.

## Spread spectrum

With SPREAD_CTRL.enable set, spread lowers the channel word W = N_int·2^16 + F by a triangle before it reaches frac_acc and dtc_lms. The triangle starts at the channel, falls to its depth and comes back, so the output frequency peaks at the channel and its mean lies half the depth below it. The band search and the sequencer keep the channel itself, so the search aims at the peak of the spread.

| Quantity | Rule | At reset |
|---|---|---|
| peak offset P (LSBs of W) | floor(floor(W/2^12)·SPREAD_DEPTH/4), at most W − 10·2^16 | 6293 on N = 19.1875 (0.50%) |
| depth | SPREAD_DEPTH·2^-14 of the channel | 82, 0.50% |
| phase | a 20-bit accumulator that starts each period at 0 and adds SPREAD_RATE each rising edge, 0 counting as 1 | |
| period | the edges until the phase would reach 2^20, ceil(2^20/SPREAD_RATE) | 7944 cycles |
| offset | floor(P·fold/2^19), fold being the phase in the first half of the period and 2^20 less the phase in the second | |
| modulation frequency | 250 MHz divided by the period, within 0.1% of SPREAD_RATE·250 MHz/2^20 | 132, 31.47 kHz |

The spread unit holds no multiplier. A setup of 32 cycles forms P and the slope P·SPREAD_RATE by shift and add from W, SPREAD_DEPTH and SPREAD_RATE as they stand at the start of each period, and an adder then builds the triangle from the slope. The first period waits for its setup, so it starts 32 cycles after the edge that sees the enable, with the word held at the channel and SPREAD_CTRL.active already set. Every later period runs its first 32 cycles on the slope of the period before and then switches to its own, so a new depth or rate changes the offset by at most 32 cycles of the difference in slope (0.8% of the change at the reset rate).

The lowered word is registered on the rising edge, and W passes straight through while the spread is off, so frac_acc's half-cycle path from the registers gains only a multiplexer. A channel change while the spread runs therefore reaches frac_acc one cycle later than without spread. When you clear the enable the triangle finishes its period, ending within SPREAD_RATE/2^19 of the depth from the channel (0.03% at reset), and SPREAD_CTRL.active falls. A step of the whole depth would otherwise move the ring by 0.5% in one cycle, far beyond the sampling loop's lock-in range.

The word never falls below N = 10. P is limited to the room above 10·2^16 of the word in use during the setup, and each cycle the offset is limited again to the room of the word in use, which holds the floor when the channel changes within a period. On N = 10 the spread therefore does nothing, and just above 10 it is shallower than its setting. A new channel within a period keeps the P of the old one until the next period. Dropping the low 12 bits of W in P makes the depth at most 1/160 of itself shallow. The FCW range check is unchanged and refuses words outside N = 10 to 20 while the spread runs.

dtc_lms shadows the lowered word, so its copy of the accumulator stays in step with frac_acc's while the spread runs. The fine residue then sweeps every value, so pairs for the calibration occur on any channel, though no run has calibrated G under spread yet.

## Duty correction

dcc_loop sets the 7-bit code of the output buffer's edge loads while DCC.enable is set. A higher code gives a higher output duty. The duty detector compares the averages of the output and its complement on the rising edge of the reference and holds its sign, and the loop reads it on the falling edge, where it also launches the code and the detector's chop. sign is high when the detector's plus input lies above its minus input, and chop swaps the two averages, so the output duty reads high when sign and duty_chop differ.

Each decision waits two reference cycles, so the averages settle for 6 ns after a code change. The first two trials of each search follow steps of up to 64 and 32 codes and wait four cycles. The loop first runs a binary search from code 64 with chop low, in seven decisions, keeping each trial bit while the duty reads low. The last code that reads low is the flipping code of that chop state. The search then runs again with chop high. The comparator's offset moves the two flipping codes apart by the same amount either way, so their mean is free of it (R14). The balance lies on average half a code above a flipping code, so the loop applies the mean plus one half, rounded up, and raises done. Both searches take 14 decisions, 144 ns.

After that the loop tracks. It toggles chop at every decision and takes the decisions in pairs. It steps the code by one when both decisions of a pair agree and holds it when they differ. Inside the comparator's offset the two chop states disagree, so tracking follows only a drift larger than the offset and otherwise keeps the mean of the search. Clearing DCC.enable stops the loop with chop low and done clear and keeps the code. Setting it again starts a new search.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously inside |
| div_clk | in | 1 | MMD output, clocks the band-search counter |
| sign | in | 1 | chopped comparator decision of the cycle (new sample against vhold) |
| escape | in | 1 | the divider edge fell outside the escape window this cycle |
| div_late | in | 1 | PFD sign: the divider edge lags the reference edge |
| vctrl_low | in | 1 | Vctrl below 0.2 V (vctrl_mon) |
| vctrl_high | in | 1 | Vctrl above vdd - 0.2 V (vctrl_mon) |
| duty_sign | in | 1 | duty detector decision, held from the last rising edge |
| bus_addr | in | 4 | host register address |
| bus_wdata | in | 16 | host write data |
| bus_we | in | 1 | host write strobe, taken on the rising edge of ref_clk |
| bus_rdata | out | 16 | host read data of bus_addr (combinational) |
| ratio | out | 5 | divider ratio of the next count |
| quad | out | 2 | phase_mux quadrant code |
| pi_code | out | 3 | interpolator code |
| dtc_code | out | 6 | DTC code |
| div_rst | out | 1 | holds the divider in reset |
| chop | out | 1 | comparator chop, toggled every reference cycle while the sampling loop runs |
| band | out | 6 | ring band code |
| bias_en | out | 1 | bias block enabled |
| preset_en | out | 1 | Vctrl held at the preset tap of the bias block's window ladder |
| fll_en | out | 1 | FLL pump enabled |
| fll_bypass | out | 1 | FLL dead zone bypassed (acquisition) |
| loop_en | out | 1 | sampling pump enabled |
| locked | out | 1 | lock detected |
| cal_fail | out | 1 | DTC gain calibration saturated |
| dcc_code | out | 7 | edge-load code of the output buffer, 64 at reset |
| duty_chop | out | 1 | duty detector chop |
| state | out | 4 | sequencer state, as in STATUS[11:8] |

ratio is 10 throughout the band search. div_rst is released on the rising edge after the ratio of the next count has been launched, and chop is launched on the falling edge.

## Registers

The registers are 16 bits wide. Unused bits read 0, and unlisted addresses read 0 and ignore writes.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x0 | FCW_FRAC | rw | [15:0] fraction F, staged until FCW_INT is written; reads the staged value |
| 0x1 | FCW_INT | rw | [4:0] integer N. A write commits N with the staged F. N below 10, above 20, or 20 with F not zero is refused: the FCW in use and the lock are kept and fcw_error is set |
| 0x2 | CTRL | rw | [0] enable (start-up sequence runs while set), [1] lms_en, [2] band_override, [3] gain_override, [4] manual (from IDLE, HOLD instead of the start-up sequence, and RUN once cleared) |
| 0x3 | BAND | rw | [5:0] band used when band_override is set; reads the band in use |
| 0x4 | DTC_GAIN | rw | [5:0] G used when gain_override is set; reads the G in use |
| 0x5 | LMS_STEP | rw | [2:0] LMS step as a right shift of the G accumulator's increment |
| 0x6 | STATUS | ro, write 1 to clear bits 3 and 4 | [0] locked, [1] band_done, [2] cal_done, [3] cal_fail, [4] fcw_error, [11:8] sequencer state |
| 0x7 | LOSS_COUNT | ro, any write clears | [7:0] losses of lock, saturating |
| 0x8 | DCC | rw in bit 8 | [6:0] duty code in use (ro), [8] enable of the duty loop, [9] done (ro) |
| 0x9 | DIV_SHIFT | rw | [3:0] one-VCO-period shifts of the divider edge, applied one a cycle in HOLD and RUN; reads the shifts still waiting. [4] direction, 0 later (ratio + 1), 1 earlier (ratio − 1) |
| 0xC | SPREAD_CTRL | rw bit 0, ro bit 1 | [0] enable, [1] active (the setup or the triangle runs, and stays set until the period in which the enable was cleared ends) |
| 0xD | SPREAD_DEPTH | rw | [7:0] depth in units of 2^-14 of the channel, taken at the start of each period |
| 0xE | SPREAD_RATE | rw | [9:0] modulation frequency in units of 250 MHz/2^20 (238.4 Hz), 0 counting as 1, taken at the start of each period |

At reset N = 19 and F = 0x3000 (N = 19.1875), CTRL = 0, DIV_SHIFT = 0, G = 14, the DTC_GAIN override value is 14, LMS_STEP = 2 and the duty loop is disabled with code 64. The spread is off at reset, with SPREAD_DEPTH = 82 (0.50%) and SPREAD_RATE = 132 (31.47 kHz). cal_fail stays set while G sits at a rail, even after a clearing write. With band_override set the search is skipped and band_done is set when the sequencer leaves PRESET.

## Limits

- On a channel within 2^-10 of an integer the hand-over relies on the FLL having settled within 320 cycles, 26 more than it took at ss. An edge that still drifts on one side of the reference edge after that time is handed over. The balance of the late count does not apply there, so the pump's mean current can still leave a step of Vctrl to the zero node at the hand-over.
- On other channels whose fraction moves the edge by much less than a period in 32 cycles (F between 64 and about 1024 from an integer) the drift test applies, and the hand-over waits until the ring's jitter or the wander makes the edge straddle in two windows running.
- Centring can leave the edge up to one VCO period from the reference edge, because the PFD sign does not tell 0.3 T late from 0.7 T late.
- The tap offset places the sampler near its null at the hand-over only where the fraction lies near a whole number. On N = 10.5 it starts about 0.27 of a period away, and on a channel within 2^-10 of an integer the start depends on the residue at the hand-over. Where the detector is saturated the sampling loop pulls in slowly.
- ALIGN relies on the escape flag to place the first divider edges. A channel whose edge stays outside the escape window for 32 cycles starts the FLL with the edge where it is.
- cal_done also sets when a comparator offset larger than the gain's signature makes every pair agree, with G still at its start.
- The band search aims at the channel, the peak of the spread, and no band step is taken in RUN. A band whose reach ends less than the depth below the channel lets Vctrl leave its window at the bottom of each period.
- A loss of lock while the spread runs sends the sequencer back to FLL with the triangle still running. The ratio then moves by about 0.004% between the hand-over's two windows at the reset settings, inside its bound, but no run has relocked under spread.

## Verification

Every unit has a self-checking Icarus testbench in `tests/rtl/`, run by `make test-rtl` (`bash tests/rtl/run.sh`). Each prints its cases and ends with a summary line, and a missing summary fails the run. The expected results are worked out from the rules above. These figures come from `bash tests/rtl/run.sh` on commit 6073660 (Icarus Verilog 13.0, RTL simulation), the pll_logic_cosim_tb row from the same command on commit 3c68193, the sequencer_tb row on commit 1dd8ee9, and the frac_acc_tb, regs_tb and dtc_lms_tb rows on commit ef742a0.

| Testbench | Cases | Passed | Failed |
|---|---|---|---|
| frac_acc_tb | every tap boundary, channels across the range, reset | 2407 | 0 |
| pll_logic_cosim_tb | divider release and skew of the co-simulation top | 124 | 0 |
| regs_tb | reset values, read-back, channel words at and beyond the range, clearing writes, CTRL.manual, DIV_SHIFT counting down, stopping at 0 and replaced by a write, unlisted addresses | 79 | 0 |
| lock_detect_tb | lock at 64 clean cycles, loss at 4 escapes in 16, not at 4 in 17, saturating count | 14 | 0 |
| band_search_tb | four channels on a ring model, exact compare at N = 20, a divider that stops, rails and steps, step length | 29 | 0 |
| dtc_lms_tb | convergence from both sides, offsets of ±100 codes for 10,000 cycles, N = 19.1875, a frozen fine residue, F = 1, LMS step, a step of 1/8 code that settles inside one code, both rails | 18 | 0 |
| spread_tb | pass-through with the spread off, whole periods at four settings after the setup (depth, position of the deepest word, mean, the channel held through the setup and reached at the end), the shape, a stop at the end of a period, a stop during the first setup, a depth written mid-period, rate 0, N = 10 and just above it, a channel change to N = 10 at the deepest point | 33 | 0 |
| sequencer_tb | state lengths, divider alignment with lengthened and shortened counts and its limit, band steps, hand-over at 0, 0.01, 0.1 and 0.5% drift on N = 19.1875, at 0.02 and 0.06% on N = 10.0625, a still edge 0.3 of a period early refused until it is centred, one 0.15 of a period early taken from N = 19 only, still and crossing edges near an integer, escapes, centring, a refused shift, relock, band override, HOLD entered from IDLE and kept through escapes, Vctrl flags and losses, RUN at the edge after manual is cleared, enable cleared in HOLD, manual ignored in every other state | 68 | 0 |
| pll_logic_tb | reset, cold start on a ring model with the divider alignment, lock, refused channel word, gain override, loss and relock, manual start on an override band, host shifts later and earlier in HOLD and RUN checked against the ratios launched, shifts that wait on N = 10 and outside HOLD and RUN, lock after a manual start | 47 | 0 |
| dcc_loop_tb | searches with and without comparator offsets, both ends of the code range, tracking a drift, holding inside the offset, disable | 16 | 0 |

The down-spread run (`PYTHONPATH=. python3 benches/logic_bench.py --module spread`) locks on N = 19.1875 around the model, enables the spread at its reset settings and measures it from the ring's phase at each reference edge (`wachi/spread.py`), and the note on the spread-spectrum mode gives its figures.

The reset test (`PYTHONPATH=. python3 benches/logic_reset.py`) compiles `pll_logic` in Icarus, holds rst_n low for four reference cycles with every input driven, runs four cycles and prints every output bit and bus_rdata at all 16 addresses, 299 bits in all with the `state` port. It prints `unknown_outputs = 0` on commits 7a821fe, 3c68193, 6073660 and 1dd8ee9. It fails when iverilog or vvp is missing, when the compile or the run fails, or when its log cannot be read.

`verilator --lint-only -Wall --top-module pll_logic` on the units of the logic bench (Verilator 5.046) reports nothing on commits 3c68193, 2798b7a and 6073660, and on the band search that ends on the nearer band once its compare was widened to 25 bits on both sides. `yosys -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic; stat"` (Yosys 0.69) maps the top to 2201 generic cells on commit 3c68193, of which 315 are flip-flops, and to 3519 on commit 2798b7a with the spread unit. Yosys 0.69 maps it to 3893 cells on commit dddbfb3, of which 539 are flip-flops, and to 3950 cells with 548 flip-flops on commit 6073660 with the manual start and DIV_SHIFT. `signoff sim signoff/pll.toml flow` routes the logic with the kit's OpenROAD flow, and the note on the spread-spectrum mode gives its area, slack and power before and after the spread unit lost its multipliers. On commit b54703a, with the manual start and DIV_SHIFT, `signoff sim signoff/pll.toml flow -j 1 --out build/signoff/flow` (routed logic, slow and fast Liberty corners) gives no violations, a setup slack of +0.119 ns on the path from duty_sign into the duty code register, which was the worst path before too, and a hold slack of +0.019 ns. It reports a die of 1581.4 µm², 627.4 µm² of cells and 1.81 mW, against 1552.4 µm² and 617.7 µm² on commit 64144a1. On commit 1dd8ee9, with the balanced hand-over, the same command gives no violations, a setup slack of +0.137 ns, a hold slack of +0.020 ns, a die of 1578.1 µm², 626.1 µm² of cells and 2.00 mW.

The logic bench (`python3 benches/logic_bench.py`) closes the loops around the model's typical fit, and the model bench runs the cold start around the model fitted at each corner (notes on the cold start in the model bench and on the FLL start reading a fast ring as late). On commit 1dd8ee9 (`PYTHONPATH=. python3 benches/logic_bench.py`, RTL in Icarus around the model at tt) it runs 14 cases and prints `failures = 2`, both in the case whose search ends one band off (lock declared at 1164 cycles, 4.66 µs, with 10.76 ps of lock error), and its four cold starts declare lock at 2.24 to 2.45 µs. In the `.ci/run` on commit 5fe8dcf, with the band search ending on the nearer band, it prints `failures = 3`, all in that case: its search now ends on band 41, the nearer, so its check that the search ends on band 40 fails, and it declares lock at 3.93 µs with 12.82 ps of lock error (note on the band search ending on the nearer band). Its register case checks CTRL.manual and DIV_SHIFT with enable clear.

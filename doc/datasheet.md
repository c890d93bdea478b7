# wachi-sampler datasheet

wachi-sampler is a fractional-N sub-sampling PLL macro that clocks the PHY of a wide stacked-memory interface. It makes 2.5 to 5.0 GHz from a 250 MHz reference on ASAP7 low-threshold FinFETs at 0.7 V ±5%, from -40 to 125 °C, and it is designed at transistor level. The output frequency is N times the reference, with N from 10 to 20 in steps of 2^-16 (3.8 kHz).

A four-stage pseudo-differential current-starved ring with a 6-bit capacitor band bank is phase-locked by sampling one of its interpolated phases at the reference edge. The fractional residue of each reference cycle is taken out in three steps, so that the sampler always lands on a zero crossing. A quadrant is picked among the ring's quadrature phases, a three-stage pipelined interpolator moves the phase in eighths of a quadrant, and a switched-load DTC delays the reference by what is left, which is at most one interpolator step (T/32, 12.5 ps at 2.5 GHz). The sampled voltage drives a transconductance pump into an RC filter. A frequency-locked loop (FLL) of a tri-state PFD, a dead-zone pump and a TSPC multi-modulus divider of 10 to 20, together with a count-based band search, bring the ring close enough for the sampling loop to take over. The output buffer carries switched edge loads under a 7-bit code, which a chopped duty detector and a search in the logic set for a 50% output duty. A logic block clocked by the reference starts the loop, calibrates the DTC gain, watches for loss of lock, spreads the output frequency on request and runs the duty correction.

Every figure in this datasheet says whether it comes from the schematic (transistor-level simulation of the hand-written cells with estimated wire loads, no layout) or from the model (the edge-by-edge loop model in `wachi/`, fitted to schematic block runs at the same corner), and names the run that made it. The four corners of the runs are given under Results. The crossings that the supply, temperature and passive ranges also allow are run for each block's shortest bench only, and the document Crossing corners gives those results.

## Block diagram

```
 ref ─► refbuf ─┬──────────────► dtc ─► sample_timing ─┐ clk_s, clk_h, clk_c, pulse
                │                 ▲ dtc0..5            ▼
                │          ┌──────┴──────┐       sspd (sample, hold, sign) ─► sign
                │          │  pll_logic  │             │ vhold
                │          │code_drivers │             ▼
                ▼          └─┬────┬──────┘        gm_pump ─► loop_filter ─► vctrl
      pfd ◄── mmd ◄─ ratio ──┘    │ quad, pi                     ▲          │
       │       ▲ p0               ▼                   preset, vpreset       ▼
       ▼       └──────── phase_mux ─► pi ─► (sspd input)        ring (band0..5)
   fll_pump (dead zone, bypass, band-weighted current) ─► vctrl, escape     │ p0..p7
   vctrl_mon (window) ─► low, high     dcc0..6 ─► outbuf ◄── p4 ────────────┘
   bias (en)                                        ├─► clk_out (100 fF PHY load)
                                                    └─► duty_det (outside the top) ─► duty_sign
```

The logic takes sign, escape, low, high and the divider output div from the analog top, the duty detector's sign, and the host bus from you. The macro has four parts that you instantiate side by side:

| Part | Source | Contents |
|---|---|---|
| analog top | `cells/pll.sp`, subcircuit `pll` | every analog block of the diagram, wired together |
| code drivers | `cells/code_drivers.sp`, subcircuit `code_drivers` | one inverter for each of the 18 timed logic outputs (ratio, quad, pi_code, dtc_code, div_rst and chop), so that they reach the blocks with full-swing edges |
| logic | `rtl/pll_logic.sv` and the units it instantiates | registers, start-up sequencer, band search, lock detection, DTC gain calibration, the fractional accumulator, the spread-spectrum unit and the duty-correction loop |
| duty detector | `cells/duty_det.sp`, subcircuit `duty_det`, and an inverter that forms the complement of clk_out | the chopped comparator of the duty corrector, which is not placed in the analog top yet |

The logic is synthesisable SystemVerilog for the kit's LVT standard cells, and `make flow` runs it through the kit's stock OpenROAD flow. The logic guide (Logic) gives every state, cycle count and limit.

## Ports of the analog top

Every digital port is a full-swing level between vss and vdd. The reference domain means that the logic changes the port on a reference edge (the codes on the falling edge, the enables and the band on the rising edge, as the logic guide gives).

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| vdd | supply | | 0.7 V ±5% |
| vss | supply | | ground |
| ref | in | reference | 250 MHz reference clock. The benches drive it through 200 Ω with 25 ps edges. |
| clk_out | out | output clock | 2.5 to 5.0 GHz clock from ring phase p4 through the nine-stage output buffer, which inverts, loaded with 100 fF (the PHY clock load) in every bench |
| en | in | static | bias enable (logic bias_en). Low holds the bias off. |
| fll_en | in | static | FLL pump enable (logic fll_en) |
| fll_bypass | in | static | dead-zone bypass of the FLL pump (logic fll_bypass). Hold it high whenever fll_en is high, as the logic does. The pump's dead-zone mode is not used. |
| preset | in | reference | high connects vctrl and the filter's zero node to vpreset (logic preset_en) |
| vpreset | in | analog | preset voltage for vctrl, inside the vctrl window of 0.2 V to vdd - 0.2 V. Drive it at vdd/2, the middle of the window, where the cold-start figures are taken. A preset near the edge of the window fails the cold-start row at ss_wire2x (Reset and cold start). The benches drive it through 1 kΩ. |
| band0..band5 | in | reference | band code of the ring and of the interpolator's loads, band5 the most significant. A higher code gives a higher frequency. |
| ratio0..ratio4 | in | reference, falling edge | divider ratio of the next count, 10 to 20, through code_drivers |
| quad0, quad1 | in | reference, falling edge | phase_mux quadrant q = 2 quad1 + quad0, through code_drivers |
| pi0..pi2 | in | reference, falling edge | interpolator code, pi2 steering the first stage, through code_drivers |
| dtc0..dtc5 | in | reference, falling edge | DTC code, through code_drivers |
| div_rst | in | reference | high holds the divider in reset, through code_drivers |
| chop | in | reference, falling edge | comparator and pump chop, through code_drivers. It must change only between decisions. |
| sign | out | reference, sampled on the falling edge | comparator decision, high when the new sample lies above vhold (a late sample on the loop's rising crossing) |
| escape | out | reference, sampled on the falling edge | the divider edge fell outside the escape window of the reference edge |
| low, high | out | reference, sampled on the falling edge | vctrl below 0.2 V or above vdd - 0.2 V, clocked by the reference (logic vctrl_low, vctrl_high) |
| div | out | divider | divider output, which clocks the logic's band-search counter (logic div_clk) |
| vctrl | analog | | the ring's control voltage, brought out for observation. Any load you add here adds to the filter's 1 pF C2. |
| dcc0..dcc6 | in | reference, falling edge | edge-load code of the output buffer (logic dcc_code), dcc6 the most significant, driven directly and not through code_drivers. A higher code gives a higher duty on clk_out. |

code_drivers takes the complement of each code (for example ratio0_n) and drives the true level into the top, so you connect the logic's outputs inverted, as the transistor loop deck does. The duty code has no driver there and goes to dcc0..dcc6 at its true level.

### Connecting the logic

| Logic port | Analog top | Note |
|---|---|---|
| ref_clk | ref | the same reference clock |
| div_clk | div | |
| sign | sign | |
| escape | escape | |
| vctrl_low, vctrl_high | low, high | |
| ratio, quad, pi_code, dtc_code, div_rst, chop | through code_drivers | |
| band | band0..band5 | |
| bias_en | en | |
| preset_en | preset | |
| fll_en | fll_en | |
| dcc_code | dcc0..dcc6 | bit i to dcci, at the true level |
| duty_sign | duty_det sign | the detector sits outside the top for now |
| duty_chop | duty_det chop | |
| div_late | no pin yet | the PFD's up and dn stay inside the top, so the PFD sign that the hand-over and centring read is not brought out |
| fll_bypass | fll_bypass | the FLL pump's acquire input, which bypasses its dead zone |
| loop_en | no pin yet | the sampling pump runs whenever the bias runs |
| locked, cal_fail | your status logic | also in STATUS |
| bus_addr, bus_wdata, bus_we, bus_rdata | your host | synchronous to the reference, a write is taken on the rising edge |
| rst_n | your reset | asynchronous, active low, released through two flops inside |

Note that the whole transistor loop has so far been run only with the accumulator top `rtl/pll_logic_cosim.sv`, which holds G at its reset code and takes the channel from the deck. The logic top with its sequencer, registers and calibration has been run around the model in Icarus (the logic bench) but not in the transistor loop, and two of its pins have no counterpart in the analog top yet (div_late and loop_en). Until they are added, you cannot close the whole macro from the logic top alone. The transistor loop deck holds the duty code at 64 and carries no detector. The duty loop has been run on transistors only in the duty bench, with the buffer, the complement's inverter and the detector around dcc_loop.

## Registers

The registers are 16 bits wide, and the host bus is synchronous to the reference. Unused bits read 0, and unlisted addresses read 0 and ignore writes.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x0 | FCW_FRAC | rw | [15:0] fraction F, staged until FCW_INT is written; reads the staged value |
| 0x1 | FCW_INT | rw | [4:0] integer N. A write commits N with the staged F. N below 10, above 20, or 20 with F not zero is refused: the channel in use and the lock are kept and fcw_error is set. |
| 0x2 | CTRL | rw | [0] enable, [1] lms_en, [2] band_override, [3] gain_override, [4] manual (with enable, the sequencer goes from IDLE to HOLD with the bias on, both pumps off and the divider running, and to RUN when manual is cleared) |
| 0x3 | BAND | rw | [5:0] band used when band_override is set; reads the band in use |
| 0x4 | DTC_GAIN | rw | [5:0] G used when gain_override is set; reads the G in use |
| 0x5 | LMS_STEP | rw | [2:0] LMS step as a right shift of the G accumulator's increment |
| 0x6 | STATUS | ro, write 1 to clear bits 3 and 4 | [0] locked, [1] band_done, [2] cal_done, [3] cal_fail, [4] fcw_error, [11:8] sequencer state |
| 0x7 | LOSS_COUNT | ro, any write clears | [7:0] losses of lock, saturating at 255 |
| 0x8 | DCC | rw bit 8 | [6:0] duty code in use (ro), [8] enable of the duty loop, [9] done (ro) |
| 0x9 | DIV_SHIFT | rw | [3:0] shifts of the divider edge by one VCO period, applied one a reference cycle in HOLD and RUN on counts whose ratio stays within 10 to 20; reads the shifts still waiting. [4] direction, 0 later (ratio + 1), 1 earlier (ratio − 1). 0 at reset |
| 0xC | SPREAD_CTRL | rw bit 0, ro bit 1 | [0] enable, [1] active (the setup or the triangle runs, and stays set until the period in which the enable was cleared ends) |
| 0xD | SPREAD_DEPTH | rw | [7:0] depth in units of 2^-14 of the channel, taken at the start of each period |
| 0xE | SPREAD_RATE | rw | [9:0] modulation frequency in units of 250 MHz/2^20 (238.4 Hz), 0 counting as 1, taken at the start of each period |

At reset N = 19 and F = 0x3000 (N = 19.1875, 4.797 GHz), CTRL = 0, G = 14, the DTC_GAIN override value is 14 and LMS_STEP = 2. The duty loop is disabled with code 64, and the spread is off with SPREAD_DEPTH = 82 (0.50%) and SPREAD_RATE = 132 (31.47 kHz). The output frequency is (N + F/2^16) × 250 MHz. Pump gain registers are not in the map yet.

## Operation

### Reset and cold start

After rst_n is released the logic sits in IDLE with every control off and the divider held in reset. To start the PLL, you write the channel (FCW_FRAC, then FCW_INT) and set CTRL.enable, usually together with CTRL.lms_en. The sequencer then runs these states in this order, and STATUS[11:8] shows the one in use:

| Code | State | What runs | Length (reference cycles) |
|---|---|---|---|
| 0 | IDLE | nothing | until enable is set |
| 1 | BIAS | bias | 25 (0.1 µs) |
| 2 | PRESET | bias, vctrl held at vpreset | 7 before the search, 25 after a band step |
| 3 | SEARCH | bias, preset, divider at ratio 10 | 218 (six steps of 36) |
| 7 | ALIGN | bias, preset, divider | until 3 cycles pass without an escape, at most 32 |
| 4 | FLL | bias, FLL pump with its dead zone bypassed, divider | until the divider's drift is inside the sampling loop's lock-in range (about 0.05%), at least 64 |
| 5 | CENTRE | bias, sampling loop, chop, divider | 18 a window, plus up to 16 for each shift of one VCO period |
| 6 | RUN | bias, sampling loop, chop, divider | until loss of lock or enable is cleared |

The band search sets one band bit at a time from the top, counting the divider at ratio 10 over 32 reference cycles, and ends on whichever of the two bands that bracket the channel its counts place nearer. With one count worth 10/(32·N) of the frequency, 1.6 to 3.1 %, it may still end one band off. In ALIGN the divider runs with vctrl still held at vpreset and the FLL pump off, and the sequencer moves the divider edge by one VCO period at a time until it lies inside the escape window. Below N = 19 it lengthens counts, and from N = 19 it shortens them. The FLL then starts with the edge inside the escape window, where the PFD reads the ring's frequency error with the right sign. Without the alignment the PFD would read a fast ring almost a whole period late and the FLL would drive it faster still. If vctrl leaves its window during the FLL, the sequencer steps one band, presets vctrl again and aligns the divider again. STATUS.locked is set after 64 reference cycles in RUN without an escape. Clearing CTRL.enable returns the sequencer to IDLE at the next rising edge.

The specification's cold-start row asks for lock to within 5 ps in 3 µs at every corner. The model bench runs the logic top in Icarus around the model fitted at each corner, from reset with LMS off, and prints coldstart_us. That is the time from enable to the first cycle from which lock stays declared and the output edges stay within 5 ps of their ideal grid in every 20-cycle window. A channel that never gets there prints the run's length of 4 µs. The bench runs the first four channels of the table below. The two last channels, near an integer and at the top of the ratio range, were run on the same parameters outside the bench to hold its CPU time.

The figures of the bench's four channels come from the model bench of the `.ci/run` on commit 5fe8dcf (`signoff sim` of the model bench at each corner within `signoff run signoff/pll.toml`, model with the RTL in Icarus), with the band-weighted helper pump, the half-period tap offset, the hand-over that waits for a balanced late count and the band search that ends on the nearer band. The two last channels were run with `benches/logic_bench.py` and a case file of the same form, outside the project, on the parameters that the model bench wrote at each corner in that run.

| Channel | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|
| N = 10.0625 | 2.260 µs | 2.848 µs | 2.720 µs | 2.676 µs |
| N = 19.1875 | 2.172 µs | 2.492 µs | 2.800 µs | 2.172 µs |
| N = 19.9375 | 2.300 µs | 2.508 µs | 2.960 µs, the worst | 2.180 µs |
| N = 19.1875 + 2^-12 | 2.236 µs | 2.560 µs | 2.864 µs | 2.172 µs |
| N = 10 + 2^-12, outside the bench | 3.592 µs, missed | 3.452 µs, missed | 2.732 µs | 3.612 µs, missed |
| N = 19 + 65535/2^16, outside the bench | 2.880 µs | 2.712 µs | never within 5 ps in 4 µs, missed | 2.696 µs |
| Bench CPU, with the fit | 356 s | 265 s | 265 s | 327 s |

The bench's four channels meet the row at every corner. These figures assume the sampling pump held off until CENTRE by loop_en, which the analog top does not have yet (`cell:pll_logic_pins`), and vpreset at vdd/2. As built the pump also runs during the search and the FLL, and the cold start then fails 3 µs at ss_wire2x, with 3.056 µs on N = 19.1875 and 3.120 µs on N = 19.1875 + 2^-12 (2.464 and 2.960 µs on the other two channels). It takes 2.196 to 2.428 µs at tt, 2.444 to 2.792 µs at ss and 2.108 to 2.676 µs at ff. With the pump gated but vpreset at 0.25 V, inside the window, the cold start at ss_wire2x takes 3.496 µs on N = 19.1875 and 3.536 µs on N = 19.1875 + 2^-12 and fails the row too, and it takes 1.992 to 2.992 µs at tt, ss and ff. Both cases were run outside the bench with `benches/logic/test_cold_start.py` on the parameters that the model bench wrote at each corner on commit ef742a0, in a copy of `benches/logic/analog.py` with the pump's loop_en gate taken out or the preset moved to 0.25 V (model with the RTL in Icarus).

The search ends on the highest band that its counts find too slow or on the band above, whichever they place nearer the channel, so the helper loop starts at most half a band step from the channel, plus the count's resolution of 10/(32·N). Before, it could start a whole band step slow, 2.3 % in band 60 at ss_wire2x on N = 19.1875, and that channel took 3.200 µs (note on the band search ending on the nearer band). While the helper loop settles, its mean pulse holds Vctrl away from the filter's zero node by the pump's mean current times R1, and once the pump stops Vctrl falls to the zero node. The sequencer therefore hands over only when the late count of the last 32 cycles is balanced, within 2 of 16 (4 from N = 19), which bounds that step to about 0.03 %. On the channels near an integer the hand-over follows the still-edge test after 320 cycles, where the balance does not apply, and these channels still take 3.45 to 3.61 µs at tt, ss and ff. At the top of the ratio range at ss_wire2x the hand-over comes at cycle 578, and the output never stays within 5 ps. The notes on Vctrl stepping to the zero node at the hand-over, on the band-weighted helper pump and on the sampler's phase at the hand-over give the causes.

The logic bench runs the logic top in Icarus around a reference-cycle model built from the typical fit, and it ends with failures = 3 (the logic bench of the `.ci/run` on commit 5fe8dcf, RTL in Icarus around the model). All three come from the case whose search should end one band off. That case narrows every band to 1.25 band steps over the vctrl window, the least overlap that the range allows, and places the channel 0.8 of a band step above the middle of band 40, beyond its reach. The search now ends on band 41, the nearer, so the check that it ends on band 40 fails, and in band 41 the case declares lock at 3.93 µs with 12.82 ps of lock error, because K' of about 0.12 /V slows the helper loop and the sampling loop alike.

### Calibration

The DTC gain G sets the DTC's delay for each fine residue, `G*(2^11 - r[10:0])/2^11` codes rounded to the nearest code. While CTRL.lms_en is set, CTRL.gain_override is clear and the sampling loop runs, the logic trims G by sign-LMS on the comparator's sign. It uses only pairs of cycles whose fine residues lie on opposite sides of one half, at most 4 cycles apart and in the same chop state, so the comparator's offset cancels. LMS_STEP sets the step, from one G code a pair (0) to 1/128 of a code (7), and is 2 at reset. Keep it at 2 or above, because at one code a pair the interpolator's uneven steps walk G over several codes about its balance. On a channel whose fine residue moves slowly, such as N = 19.1875 + 2^-12, the pairs fall only at the wraps of the fine residue, and G settles where the DTC's delay over G codes equals one interpolator step.

STATUS.cal_done is set once G has turned back twice, or after 16 pairs in a row that leave the G code where it was. A G that reaches 0 or 63 sets STATUS.cal_fail, and the lock is kept. Pairs exist only on channels whose fine residue crosses one half within a few cycles. On a channel whose fine residue is always zero (N = 19.1875, for example) G holds its value, which is the intended behaviour. A new channel word clears cal_done.

### Locked operation

In RUN the sampling loop alone holds the ring, and the FLL pump is off. The loop is type II. The filter is R = 10 kΩ, C1 = 29 pF and C2 = 1 pF, which puts the zero's time constant near 290 ns. The closed-loop bandwidth and peaking by corner are in Results.

A channel word written while the loop runs is taken by the accumulator at once, and the sequencer does not restart. To move to a channel that the sampling loop cannot pull in, clear and set CTRL.enable, which runs the whole start-up again.

### Loss of lock and relock

Four escapes within any 16 reference cycles drop STATUS.locked, add one to LOSS_COUNT and return the sequencer to FLL, from where it hands over and centres again. Four escapes in RUN before lock was declared also return it to FLL, without counting a loss. A write to LOSS_COUNT clears it.

### Band override

With CTRL.band_override set, the sequencer skips the search and uses BAND, band_done is set when it leaves PRESET, and the vctrl monitor is ignored, so no band steps are taken. You can use it to hold a band found earlier, or to step bands by hand during bring-up. Because the sequencer cannot step the band under the override, you must choose a band whose vctrl window reaches the channel at your corner.

### G override

With CTRL.gain_override set, G is taken from DTC_GAIN and the LMS is stopped. Reading DTC_GAIN always returns the G in use, so you can read a calibrated G, store it, and later write it back under the override.

### Spread spectrum

The spread mode lowers the channel word by a triangle, so the output frequency peaks at the channel and falls to the depth below it. Its mean lies half the depth below the channel. You set the depth in SPREAD_DEPTH and the modulation frequency in SPREAD_RATE, then set SPREAD_CTRL.enable, usually once STATUS.locked is set. At the reset values the depth is 82 × 2^-14 of the channel (0.50%) and the modulation frequency is 132 × 250 MHz/2^20 (31.47 kHz).

| Quantity | Rule |
|---|---|
| depth | SPREAD_DEPTH × 2^-14 of the channel, up to 1/160 of itself shallower because the unit drops the low 12 bits of the channel word |
| modulation frequency | 250 MHz over the period, within 0.1% of SPREAD_RATE × 250 MHz/2^20 |
| period | ceil(2^20/SPREAD_RATE) reference cycles, 7944 at reset |
| start | 32 reference cycles after the edge that sees the enable, with the output held at the channel and SPREAD_CTRL.active already set |
| stop | at the end of the period in which you clear the enable, within SPREAD_RATE/2^19 of the depth from the channel (0.03% at reset), after which SPREAD_CTRL.active falls |

The unit takes SPREAD_DEPTH, SPREAD_RATE and the channel at the start of each period, so a change that you write takes effect in the next period. It does not stop at once when you clear the enable, because a step of the whole depth in one cycle (about 24 MHz at 4.8 GHz) is more than the sampling loop can follow without escapes. A channel word written while the spread runs reaches the accumulator one cycle later than without it, and the range check of FCW_INT is unchanged. The word never falls below N = 10, so on N = 10 the spread does nothing, and just above it the spread is shallower than its setting.

The band search aims at the channel, the peak of the spread, and no band step is taken in RUN. At your corner the band in use must therefore reach the depth below the channel, or vctrl will leave its window at the bottom of each period. The DTC gain calibration sees the lowered word, and its pairs then occur on any channel, but no run has yet calibrated G or relocked under spread.

The spread run locks from cold on N = 19.1875 around the model's typical fit, enables the spread at its reset values and measures it from the ring's phase at every reference edge over 24,000 reference cycles, three modulation periods. The figures below come from `signoff sim signoff/pll.toml spread` on commit 2798b7a (RTL in Icarus around the model). Lock held in every cycle of the spread with no escape, and the run ended with failures = 0.

| Figure | Measured | Expected |
|---|---|---|
| depth (spread_depth_pct) | 0.50268% | 0.5005% |
| depth error (spread_error_pct) | +0.44% | within ±10% |
| modulation frequency (spread_rate_khz) | 31.470 kHz | 31.471 kHz |
| peak from the channel (spread_peak_ppm) | +18.3 ppm | within ±500 ppm |
| mean below the channel (spread_mean_below_pct) | 0.2502% | 0.2502% |
| losses of lock (spread_losses) | 0 | 0 |

The sampled error follows the frequency ramp with a constant offset, as a type II loop does. It averaged -8.66 ps over the spread (-15.34 to -2.51 ps), against -7.29 ps before it. After the enable was cleared the triangle stopped 7796 cycles later, and the ring then sat 2.2 ppm from the channel.

### Duty-cycle corrector

The output buffer is a nine-stage inverter chain from ring phase p4 into clk_out. Its 7-bit code dcc0..dcc6 moves switched edge loads between four nodes of the chain, and a higher code gives a higher output duty. The total load does not change with the code, and the middle code, 64, loads both sides alike. The duty detector averages clk_out and its complement in two RC stages each and compares the averages at the rising reference edge, and the logic's duty loop sets the code from its decisions. The corrector is specified for 50 ±1.5% on clk_out at 5.0 GHz with an input duty of 40 to 60% at every corner, with mismatch.

To correct the duty, you set DCC.enable, usually once STATUS.locked is set, because the loop has only been run on a steady 5.0 GHz output. The loop first searches the code in seven binary decisions from code 64 with the detector's chop low, and then again with chop high. The last code that read a low duty in each search is that chop state's flipping code. The comparator's offset moves the two flipping codes apart by the same amount either way, so the loop applies their mean plus one half, rounded up, and sets DCC.done. Each decision waits two reference cycles for the averages to settle, and the first two trials of each search wait four, so the two searches take 14 decisions, 144 ns. The loop then tracks, with chop toggled at every decision. It steps the code by one when both decisions of a pair agree and holds it when they differ, so it follows only a drift larger than the comparator's offset. DCC[6:0] always reads the code in use. Clearing DCC.enable stops the loop with chop low and done clear and keeps the code, and setting it again starts a new search. The loop starts at code 64 after reset. If you leave dcc0..dcc6 low, the buffer still switches, but a 50% input gives 35.2% at tt.

The detector is not placed in the analog top yet, because the transistor loop deck ties every top port that it does not list as an output to vss through 1 kΩ, which would load the sign. Until it is, you place it beside the top with the inverter that forms the complement of clk_out. Half of that inverter's skew goes into the corrected duty, so it has 10 fins on its pMOS and 8 on its nMOS, which puts its threshold within 10 mV of vdd/2 at every corner.

| duty_det port | Connect to |
|---|---|
| vdd, vss | the supplies |
| out | clk_out |
| outb | the complement of clk_out, from the inverter of 10 and 8 fins |
| clk | ref, the reference clock |
| chop | logic duty_chop |
| sign | logic duty_sign, held from the rising reference edge until the next |

The detector reads areas, not crossings. The output's own edges make its time average 0.4 to 0.7% lower than its duty at vdd/2, which sets most of the error that is left after correction.

The code steps below come from `tools/duty_code_sweep.py`, which steps the buffer alone through every code in one transient, 1.2 ns a code, with a 50% input and no mismatch, on the header and netlist of the duty bench's seed-1 runs at each corner on commit 0639e3f (schematic).

| Corner | Code 0 | Code 64 | Code 127 | Mean step | Largest step | Largest step away from codes 31, 63 and 95, output between 35 and 65% |
|---|---|---|---|---|---|---|
| tt | 35.21% | 53.96% | 69.52% | 0.270% | 2.05% (63 to 64) | 0.59% |
| ss | 32.64% | 53.65% | 73.81% | 0.324% | 0.98% (31 to 32) | 0.49% |
| ff | 37.05% | 54.28% | 67.45% | 0.239% | 2.51% (63 to 64) | 0.64% |

The code spans 37.1 to 67.5% at ff, its narrowest corner, which is ±12% about 50%. The mean step at ss is within the 0.4% a step that the specification asks there, but the carries into bits 5 and 6 step by up to 0.98% at ss and 2.51% at ff, so the step is not met. Hand runs of the buffer held at code 64 for 3 ns (schematic) read 2 to 3% lower than the sweep, so part of the large steps may come from the sweep's short hold rather than from the buffer. The large steps do not spoil the correction, because the mean of the two flipping codes lands within one step of the balance. In the runs of the duty row made by hand, at every corner with input duties of 40 and 60% and seeds 1 to 4 (`signoff sim` of the duty bench on commits 0639e3f and cebb578, schematic), the corrected duty lay between 49.53 and 51.07%, against 50 ±1.5%.

## Results

Unless a table names another run, every figure below comes from the `.ci/run` on commit 0b1a628 (`signoff run signoff/pll.toml` on a clean clone with an empty HOME, 5365 s of wall time on this session's 8-core machine). Its verdict was SIGNOFF OPEN: 34 of 36 spec items met, the two misses (logic_bench and pi_step) listed in `signoff/pending`, and all three planted faults caught. A row marked open is not met, and its figure is the one the run gave. The pidtc and pump benches take mismatch seeds 1 to 8, the duty bench takes seeds 1 to 4, and the ring's rows run at -40 and 125 °C at every corner.

| Corner | Process | vdd | Temperature | R and C | Wire load on every net |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | ×1.0 | 0.15 fF |
| ss | ss | 0.665 V | 125 °C | ×1.2 | 0.15 fF |
| ss_wire2x | ss | 0.665 V | 125 °C | ×1.2 | 0.30 fF |
| ff | ff | 0.735 V | -40 °C | ×0.8 | 0.15 fF |

Mismatch is a threshold offset of 20 mV sigma for one fin, scaled by one over the root of the fin count. No block is drawn, so ss_wire2x, with every wire load doubled, stands in for the layout's extra wiring.

The run's record keeps every value of every row. In the tables below, a corner's column gives the worst value over its seeds or temperatures, and the Status column says whether the row is met over all of them.

### Range (ring bench, schematic)

| Row | Limit | tt | ss | ss_wire2x | ff | Status |
|---|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.565 GHz | 1.019 GHz | 1.018 GHz | 2.389 GHz (-40 °C), the worst | met |
| range_high | at least 5.0 GHz | 7.156 GHz | 5.910 GHz | 5.763 GHz (125 °C), the worst | 8.385 GHz | met |
| band_overlap | at least 20% | 56.5% | 38.7% | 38.0% (-40 °C), the worst | 69.5% | met |
| kprime_ratio (own row) | at most 2 | 1.477 | 1.455 | 1.454 | 1.773 (125 °C), the worst | met |

The table below gives the ring bench at every corner and temperature. Schematic, from the commands that `make ring-corners` runs (`signoff sim -j 1 --out build/signoff/ring.CORNER signoff/pll.toml ring --corner CORNER` for tt, ss, ss_wire2x and ff, one at a time) on commit b065896. Its range, overlap and K' figures are the same as those of the `.ci/run` on commit 5fe8dcf to the digits shown. The K' ratio is the largest over the smallest relative gain inside one band over the vctrl window, in the worst band that serves 2.5 to 5.0 GHz. Ring power is the ring's own supply power in the band and at the vctrl that give 4.797 GHz. CPU is ngspice's CPU time for the run, one thread.

| Corner | Temperature | Lowest (band 0, 0.2 V) | Highest (band 63, vdd - 0.2 V) | Overlap | Top band step | K' ratio | Band at 4.797 GHz (vctrl) | Ring power | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 °C | 1.565 GHz | 8.842 GHz | 56.5% | 3.52% | 1.395 | 51 (0.341 V) | 1.138 mW | 270 s |
| tt | 125 °C | 1.378 GHz | 7.156 GHz | 57.5% | 2.45% | 1.477 | 55 (0.374 V) | 1.154 mW | 235 s |
| ss | -40 °C | 1.019 GHz | 7.244 GHz | 38.7% | 5.09% | 1.455 | 57 (0.379 V) | 0.785 mW | 242 s |
| ss | 125 °C | 0.904 GHz | 5.910 GHz | 43.3% | 3.75% | 1.353 | 60 (0.343 V) | 0.754 mW | 227 s |
| ss_wire2x | -40 °C | 1.018 GHz | 7.049 GHz | 38.0% | 4.55% | 1.454 | 58 (0.299 V) | 0.755 mW | 213 s |
| ss_wire2x | 125 °C | 0.904 GHz | 5.763 GHz | 42.5% | 3.74% | 1.353 | 61 (0.310 V) | 0.747 mW | 181 s |
| ff | -40 °C | 2.389 GHz | 10.364 GHz | 69.5% | 2.50% | 1.724 | 38 (0.371 V) | 1.687 mW | 278 s |
| ff | 125 °C | 2.083 GHz | 8.385 GHz | 69.5% | 1.54% | 1.773 | 46 (0.357 V) | 1.681 mW | 304 s |

### Phase path (pidtc bench, schematic, 8 seeds)

| Row | Limit | tt | ss | ss_wire2x | ff | Status |
|---|---|---|---|---|---|---|
| inl | at most 3 ps | 1.93 ps | 2.49 ps | 2.596 ps (seed 3), the worst | 1.86 ps | met |
| dtc_range | at least 12.5 ps | 26.93 ps | 45.14 ps | 42.13 ps | 15.27 ps (seed 6), the least | met |
| inl_2g5 (own row) | at most 6 ps | 3.17 ps | 3.85 ps | 3.976 ps (seed 1), the worst | 3.11 ps | met |
| inl_cal (own row) | at most 3 ps | 1.83 ps | 2.81 ps | 2.880 ps (seed 3), the worst | 1.78 ps | met |
| pi_step (own row) | at most 15% | 30.75%, 8 of 8 seeds miss | 52.55%, 8 of 8 miss | 61.07% (seed 7), 8 of 8 miss | 34.52%, 7 of 8 miss | open |

The bench drives the quadrant, interpolator and DTC codes through the logic's output drivers, as the top level does. The inl row takes G where sign-LMS balances over every residue. The inl_cal row runs the logic's own calibration in Icarus on N = 19.9375 + 2^-12 around the typical model with each run's tap and DTC tables, and takes the INL at 5.0 GHz at every G code that the calibration holds once settled, two to four adjacent codes.

The pi_step row is met only at ff with seed 2 (12.75%). The worst interpolator step mostly crosses a quadrant boundary, where it carries the ring's quadrature spacing and the skew between the mux's two paths. Driven through 1 kOhm from ideal sources, as the bench drove the codes before, the steps read smaller, because that drive hid the kicks on the select nets (note on the interpolator's taps moved by the drive of its select nets).

### Detector and pump (pump bench, schematic, 8 seeds), divider (divider bench, schematic)

| Row | Limit | tt | ss | ss_wire2x | ff | Status |
|---|---|---|---|---|---|---|
| pump_null (own row) | at most 30 mV | 12.2 mV | 14.5 mV | 16.7 mV (seed 4), the worst | 11.5 mV | met |
| pump_gm (own row) | 0.7 to 1.3 | 0.946 to 1.033 | 0.943 (seed 4) to 1.038 (seed 2), the extremes | 0.946 to 1.036 | 0.944 to 1.025 | met |
| sign_offset (own row) | at least 0 mV | 9.87 mV | 4.70 mV (seed 2), the least | 4.77 mV | 16.05 mV | met |
| divider_counts (own row) | 0 | 0 | 0 | 0 | 0 | met |

### Closed loop on transistors (loop bench, schematic)

| Row | Limit | tt | ss | ss_wire2x | ff | Status |
|---|---|---|---|---|---|---|
| lock_typical | at most 5 ps | 0.922 ps | | | | met |
| lock_every_corner | at most 5 ps | 0.922 ps | 1.126 ps, the worst | 1.089 ps | 0.580 ps | met |
| power | at most 32 mW at tt | 4.435 mW | 3.240 mW | 3.293 mW | 6.199 mW | met |
| ref_spur | at most -35 dBc | -56.6 dBc | -55.2 dBc, the worst | -55.9 dBc | -57.9 dBc | met |
| escapes (own row) | 0 | 0 | 0 | 0 | 0 | met |
| drift (own row) | at most 0.02 ps a cycle | 0.0093 | 0.0049 | 0.0155, the worst | 0.0047 | met |
| model_agreement | at most 20% | 13.84%, the worst | 9.84% | 7.80% | 10.14% | met |
| Lock window start (no limit) | | 16 cycles | 18 cycles | 19 cycles | 16 cycles | |
| CPU time (no limit) | | 3004 s | 2792 s | 2782 s | 3906 s | |

The lock error is the largest deviation of the output edges from an ideal grid at 19.1875 × 250 MHz over the last 20 reference cycles. Each lock run is released with its first sample 3.3 to 6.0 ps to the negative side of where the sampled error settles (step_ps), and with the held preset running the ring within 0.5 to 13.5 ppm of the channel. The lock window starts where the model's step has settled, at most 16 cycles after the release, or later where the model's own step response still drifts by 0.75 of the drift limit, as at ss and ss_wire2x, where the step's tail is slowest (note on the lock window's start).

Power is the supply power of the lock run at 4.797 GHz and includes the output buffer with its 100 fF load, with the duty code held at 64. It leaves out the duty detector, which is not in the top, and the logic, whose estimate from the flow in the same run is 2.56 mW at typical.

### Loop model (model bench, model fitted to schematic block runs)

| Row | Limit | tt | ss | ss_wire2x | ff | Status |
|---|---|---|---|---|---|---|
| bandwidth | 4 to 16 MHz | 9.90 to 10.59 MHz | 7.00 to 7.91 MHz | 6.69 to 7.56 MHz, the lowest | 11.59 to 12.62 MHz, the highest | met |
| peaking | at most 2 dB | 0.750 dB | 0.718 dB | 0.737 dB | 0.908 dB, the worst | met |
| jitter, 10 kHz to 100 MHz | at most 5 ps | 1.160 ps | | | | met, random parts estimated |
| jitter_5db (own row) | at most 5 ps | 1.765 ps | | | | met, random parts estimated |
| jitter_stretch | at most 4 ps | 1.160 ps | | | | met, estimate |
| frac_spur (stretch) | at most -40 dBc | -56.5 dBc | -36.0 dBc | -34.6 dBc | -49.9 dBc | missed at ss and ss_wire2x, gates nothing |
| cold_start | 3 µs to within 5 ps | 2.300 µs | 2.848 µs | 2.960 µs, the worst | 2.676 µs | met |
| cal_offset (own row) | -1 to 1 code | -0.34, the farthest | -0.06 | 0.01 | 0.30 | met |

Bandwidth and peaking are taken on N = 19.1875, 10.0625 and 19.9375, the fractional spur on N = 19 + 2^-6 and the jitter on N = 19.1875 + 2^-12, at tt only as the specification's row asks. The cold start runs the logic top in Icarus around the model fitted at each corner, from reset with LMS off and G at its reset code, and a channel that never locks within 5 ps prints the run's length of 4 µs. The cold start of every channel is given under Reset and cold start. cal_offset runs the logic's calibration in Icarus on N = 19.1875 + 2^-12 around the same model, from lock with G at its reset code, and gives the mean G held once settled less the G at which the model's DTC spans one interpolator step.

| Channel | Figure | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|---|
| N = 19.1875 | bandwidth | 9.95 MHz | 7.15 MHz | 6.73 MHz | 12.62 MHz |
| N = 19.1875 | peaking | 0.749 dB | 0.713 dB | 0.735 dB | 0.871 dB |
| N = 10.0625 | bandwidth | 10.59 MHz | 7.91 MHz | 7.56 MHz | 11.59 MHz |
| N = 10.0625 | peaking | 0.742 dB | 0.709 dB | 0.713 dB | 0.908 dB |
| N = 19.9375 | bandwidth | 9.90 MHz | 7.00 MHz | 6.69 MHz | 12.48 MHz |
| N = 19.9375 | peaking | 0.750 dB | 0.718 dB | 0.737 dB | 0.876 dB |

### Logic (logic, reset and flow benches)

| Row | Limit | Value | Source | Status |
|---|---|---|---|---|
| logic_bench | 0 failures | 3 failures, all in the case whose search should end one band off: the search ends on the nearer band 41, and the case locks at 3.93 µs with 12.82 ps of lock error | RTL in Icarus around the model | open |
| logic_reset | 0 unknown | 0 of 299 output bits unknown after reset | RTL in Icarus | met |
| flow_violations | 0 | 0 after detailed routing and repair | routed logic | met |
| flow_setup | at least 0 ns | 0.119 ns at the slow Liberty corner (0.295 ns at the fast) | routed logic, slow and fast Liberty corners | met |
| flow_hold | at least 0 ns | 0.019 ns at the fast Liberty corner (0.038 ns at the slow) | routed logic, slow and fast Liberty corners | met |

The flow bench in the same run also gave 1649.4 µm² of die, 654.8 µm² of cells and 2.56 mW at typical. The duty loop's sign only selects between two sums formed from registered values, so the half-cycle path into the falling-edge register of the duty code holds (note on duty sign on the falling edge's half-cycle budget).

### Duty cycle (duty bench, schematic, 4 seeds)

| Row | Limit | tt | ss | ss_wire2x | ff | Status |
|---|---|---|---|---|---|---|
| duty | 48.5 to 51.5% | 49.72 to 50.35% | 49.77 to 50.83% | 49.67 to 51.07% (duty_in 40%, seed 3), the highest | 49.53 to 50.14% (duty_in 40%, seed 1), the lowest | met |
| duty_offset (own row) | 48.5 to 51.5% | 49.84 to 50.41% | | | | met |

In the duty bench the buffer, its edge loads and the detector are transistors, the duty loop is the RTL run through ngspice's d_cosim, and the input is an ideal 5.0 GHz clock of 40 or 60% duty (duty_in) with 15 ps edges. The output duty is read over the last 4 ns of each run, after the two searches have applied their code, and every corner runs both input duties with seeds 1 to 4. The duty_offset runs force the detector's input offset to three sigma either way (offset_sigma) with no other mismatch, at tt, because chopping takes the offset out the same way at every corner.

### Spread (spread run, RTL in Icarus around the model)

| Row | Limit | Value | Status |
|---|---|---|---|
| spread_depth | within ±10% of the setting | +0.41% (0.5025% against 0.5005%) | met |
| spread_lock | 0 losses of lock | 0 | met |
| spread_bench | 0 failures | 0 (rate 31.470 kHz, peak +16.5 ppm from the channel, mean 0.2502% below it) | met |

### Doubled wire loads

Every row met at ss is also met at ss_wire2x. The largest losses of margin are on cold_start (2.848 to 2.960 µs, which leaves 0.04 µs), inl (2.485 to 2.596 ps, which leaves 0.40 ps), inl_cal (2.806 to 2.880 ps, which leaves 0.12 ps), drift (0.0049 to 0.0155 ps a cycle), range_high (0.147 GHz), dtc_range (3.0 ps), pump_null (2.2 mV) and duty (0.25%), and pi_step, already open, moves from 52.6% to 61.1%. The README's table of the doubled wire loads gives every row.

## Random jitter and phase noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter is an estimate. The ring's phase noise comes from its impulse sensitivity, measured with 40 charge kicks in one transient, and from `.noise` at 32 bias points over its cycle. The in-loop sources (sampler, pump, interpolator, DTC, reference buffer and sampling clock) come from `.noise` and kT/C over the measured slopes, and the model shapes every source with the closed loop (`wachi/phase_noise.py`). The ASAP7 model cards set no noise parameters, so BSIM-CMG's defaults apply (TNOIMOD = 0, NTNOI = 1, EF = 1, EM = 4.1e7 V/m, NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, LINTNOI = 0). With them the ring's figure of merit at tt is -163.6 dBc/Hz (read at 10 MHz, model bench in the `.ci/run` on commit 0b1a628, model), near the physical bound of a ring, so the estimate is likely optimistic. For that reason the jitter is also given with the noise of every transistor raised by 5 dB, and the jitter row must hold at both: 1.160 ps as estimated and 1.765 ps raised, at tt on N = 19.1875 + 2^-12 (model, from the same run). Of the random part of 1.153 ps, the ring gives 0.873 ps, the filter resistor 0.713 ps, the interpolator and DTC 0.208 ps, the sampler and pump 0.111 ps, the reference oscillator 0.050 ps and the reference buffer and clock 0.029 ps, and the fractional pattern adds 0.132 ps of deterministic jitter.

| Figure at tt (model, estimate) | Value |
|---|---|
| ring L(f) at 1 MHz | -89.60 dBc/Hz |
| ring flicker corner | 334 kHz |
| ring figure of merit at 10 MHz | -163.61 dBc/Hz |
| integrated jitter, 10 kHz to 100 MHz | 1.160 ps |
| integrated jitter, every transistor's noise raised by 5 dB | 1.765 ps |

The reference is assumed to be a clean crystal oscillator at 250 MHz with this single-sideband phase noise, interpolated on log f and flat beyond the last point. It is not raised with the device noise.

| Offset | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 250 MHz and above |
|---|---|---|---|---|---|
| L(f) | -125 dBc/Hz | -140 dBc/Hz | -150 dBc/Hz | -155 dBc/Hz | -160 dBc/Hz |

If your reference is noisier than this within the loop's bandwidth (6.7 to 12.6 MHz over the corners), the jitter will rise above these figures.

## Area

The area below is an estimate from the schematic netlists, since no block is drawn. It is given without gating, so no row judges it. `make area` (`python3 tools/area.py cells/*.sp`) sums it by these rules:

| Element | Rule |
|---|---|
| FinFET | fins × fin pitch × gate pitch, 27 nm × 54 nm (FIN.S.1 and GATE.S.1 of the kit's design rules), 0.00146 µm² a fin |
| capacitor | 2 fF/µm², an assumed density for a metal finger capacitor, because the kit has no capacitor device |
| resistor | value over 1 kΩ/sq in squares 0.1 µm wide at a 0.2 µm pitch, 0.02 µm² a kΩ, an assumed strip because the kit has no resistor device |
| wire load (`{wire}`) | left out, because it stands for wiring, not a drawn capacitor |

Every corner scale is taken at 1. Each row is one instance of the top subcircuit `pll`, flattened, and code_drivers and the duty detector, which sit outside that subcircuit, are added as rows of their own. The table was computed by `make area` on the cells of the `.ci/run` named at the head of Results.

| Block | FinFETs | Fins | FinFET area (um^2) | Capacitor area (um^2) | Resistor area (um^2) | Total (um^2) |
|---|---|---|---|---|---|---|
| refbuf | 4 | 16 | 0.02 | 0.00 | 0.00 | 0.02 |
| dtc | 10 | 27 | 0.04 | 3.21 | 1078.19 | 1081.44 |
| sample_timing | 40 | 50 | 0.07 | 30.50 | 0.64 | 31.21 |
| ring | 120 | 8052 | 11.74 | 1217.76 | 669.10 | 1898.60 |
| phase_mux | 88 | 1128 | 1.64 | 0.00 | 0.00 | 1.64 |
| pi | 224 | 7941 | 11.58 | 1312.40 | 4235.44 | 5559.42 |
| sspd | 47 | 68 | 0.10 | 4.75 | 0.00 | 4.85 |
| gm_pump | 72 | 206 | 0.30 | 10.00 | 56.40 | 66.70 |
| loop_filter | 6 | 14 | 0.02 | 15000.00 | 0.20 | 15000.22 |
| bias | 13 | 310 | 0.45 | 1500.00 | 65.26 | 1565.71 |
| mmd | 135 | 153 | 0.22 | 0.00 | 0.00 | 0.22 |
| pfd | 63 | 79 | 0.12 | 2.00 | 0.40 | 2.52 |
| fll_pump | 69 | 144 | 0.21 | 16.00 | 5.80 | 22.01 |
| vctrl_mon | 42 | 48 | 0.07 | 0.00 | 0.00 | 0.07 |
| outbuf | 88 | 3846 | 5.61 | 0.00 | 15591.28 | 15596.89 |
| pll (top-level devices) | 12 | 12 | 0.02 | 0.00 | 0.00 | 0.02 |
| code_drivers (outside the top subcircuit) | 36 | 108 | 0.16 | 0.00 | 0.00 | 0.16 |
| duty_det (outside the top subcircuit) | 31 | 70 | 0.10 | 22.50 | 5.60 | 28.20 |
| total | 1100 | 22272 | 32.47 | 19119.12 | 21708.31 | 40859.90 |

The total is about 0.041 mm². The FinFET column counts the fin array alone and leaves out diffusion breaks, contacts, wells and the spacing between devices, so it is a lower bound for the devices. The loop filter's 30 pF is 37% of the total. Of the 21708 µm² of resistors, 21574 µm² are the holds of the switched-out band, DTC and edge-load plates, ideal resistors of up to 32 MΩ that give each plate a time constant of 4 ns, and the strip rule charges them by their value; the output buffer's come to 15591 µm² of them. The logic is not included. `make flow` prints its die and cell area (`area_um2`, `cell_area_um2`) from the routed flow, 1649.4 µm² and 654.8 µm² in the `.ci/run` on commit 0b1a628. The inverter that forms the duty detector's complement is not in any cell, so it is not counted.

## Plots

The plots are written by the scripts in `tools/` from the runs that their captions name.

![Ring tuning at both ends of the vctrl window, every corner at -40 and 125 °C](plots/ring_corners.png)

Ring tuning at both ends of the vctrl window (0.2 V solid, vdd - 0.2 V dashed) for every band, at every corner and at -40 and 125 °C, with the 2.5 to 5.0 GHz range shaded. Schematic, from `make ring-corners`, which runs `signoff sim -j 1 --out build/signoff/ring.CORNER signoff/pll.toml ring --corner CORNER` for tt, ss, ss_wire2x and ff in turn, on commit b065896.

![Lock transient at tt](plots/lock_tt.png)

Lock transient at tt: the sampled error (the time from each sampling instant to the nearest rising crossing of the interpolator output) and vctrl over the lock run. The loop is released at 26 ns with its first sample 3.1 ps to the negative side of where the sampled error settles. The sampled error settles within about 35 ns near -8.7 ps on this measure and then varies within about 1.9 ps from cycle to cycle with the fractional pattern, while vctrl stays near 381.6 mV (read from the plot). Schematic, from `make lock` on a clean clone of commit 5fe8dcf, whose loop run at tt gave the same figures as the `.ci/run` on that commit, plotted by `tools/plot_lock.py`.

![Duty correction at tt](plots/duty_tt.png)

Duty correction at tt with input duties of 40 and 60%: the duty code in use (top) and the output duty as a mean over 20 cycles (bottom), with the 48.5 to 51.5% band shaded. Each run searches seven decisions from code 64 with chop low and seven with chop high, and then applies the code formed from the two flipping codes at 146.5 ns, code 15 for the 40% input and code 93 for the 60% input. The output ends at 50.11% and 50.18%. Schematic, seed 1, from the duty bench's tt runs in the `.ci/run` on commit a75bd53, plotted by `tools/plot_duty.py`.

![Phase noise by source at tt](plots/phase_noise_tt.png)

Single-sideband phase noise by source at tt on N = 19.1875 + 2^-12, each source shaped by the closed loop. Model, with the random parts estimated from the ring's impulse sensitivity and `.noise` with BSIM-CMG's default noise parameters, from `signoff sim signoff/pll.toml model --corner tt` on commit 5bc7116. That run is older than the `.ci/run` on commit a75bd53, so its sources may differ slightly from the 1.181 ps given under Results.

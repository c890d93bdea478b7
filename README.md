# wachi-sampler

wachi-sampler is a fractional-N sub-sampling PLL for the PHY clock of a wide stacked-memory interface. It makes 2.5 to 5.0 GHz from a 250 MHz reference on ASAP7 low-threshold FinFETs at 0.7 V, and it is designed at transistor level. A four-stage pseudo-differential ring is phase-locked by sampling an interpolated ring phase at the reference edge. The fractional residue of each reference cycle is taken out in three steps, so that the sampler always lands on a zero crossing: a quadrant is picked among the ring's quadrature phases, a three-stage pipelined interpolator of short-circuit-current-free cells moves the phase in eighths of a quadrant, and a switched-load DTC on the reference delays by what is left, at most one interpolator step. A frequency-locked helper with a dead zone brings the ring close enough for the sampling loop, and it flags escapes on a wider window.

```
 ref ─► refbuf ─┬──────────────► dtc ─► sample_timing ─┐ clk_s, clk_h, clk_c, pulse
                │                 ▲ dtc code           ▼
                │          ┌──────┴──────┐       sspd (sample, hold, sign)
                │          │    logic    │            │ vhold
                │          │ (frac_acc)  │            ▼
                ▼          └─┬────┬──────┘        gm_pump ─► loop_filter ─► vctrl
      pfd ◄── mmd ◄─ ratio ──┘    │ quad, pi code                           │
       │       ▲ p0               ▼                                         ▼
       ▼       └──────── phase_mux ─► pi ─► (sspd input)        ring (6-bit band bank)
   fll_pump (dead zone, escape) ─► vctrl                                    │ p0..p7
   vctrl_mon (window)                             outbuf ◄── p4 ────────────┘
                                                    └─► clk_out (100 fF PHY load)
```

## Results

Every figure below is from the schematic (no layout is drawn), from one run of `signoff run signoff/pll.toml` on commit 0548fb6. The commits since then change no cell and no simulated deck: they add `as_printed` for the power figure, raise the loop bench's limit from 100 to 110 minutes, reword the loop bench's error at ss and ff, move the stretch rows to the project's own keys in `signoff/pending`, and touch documents, plots and the behavioural stand-ins. Random jitter is not estimated yet.

| Row | Limit | Value | Corner | Bench | Status |
|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 2.19 GHz, the highest (ff, -40 C) | tt, ss, ff at -40 and 125 C | ring | met |
| range_high | at least 5.0 GHz | 5.42 GHz, the lowest (ss, 125 C) | tt, ss, ff at -40 and 125 C | ring | met |
| band_overlap | at least 20 % | 34.6 %, the lowest (ss, -40 C) | tt, ss, ff at -40 and 125 C | ring | met |
| lock_typical | at most 5 ps | 3.04 ps | tt | loop | met |
| power | at most 32 mW | 0.594 mW, without the logic | tt | loop | met |
| ref_spur | at most -35 dBc | -72.8 dBc at tt | tt only | loop | pending, not run at ss and ff |
| lock_every_corner | at most 5 ps | 3.04 ps at tt | tt only | loop | pending, not run at ss and ff |
| model_agreement | at most 20 % | none | none | loop | pending, no model yet |
| inl, dtc_range | 3 ps, 12.5 ps | none | none | pidtc | pending, bench not built |
| duty | 50 +- 1.5 % | none | none | duty | pending, corrector not built |
| jitter, jitter_stretch, cold_start, bandwidth, peaking, frac_spur | | none | none | model | pending, model not built |
| logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | none | none | logic, reset, flow | pending, not built |

The same lock run started 30.7 ps from the lock point, crossed it after 20 reference cycles, and held with zero escapes over the last 20 cycles. The sampled error then sits near -8 ps with a 2 ps ripple at the 16-cycle fractional pattern, which is the detector's static offset and the interpolator's nonlinearity, and the output edges stay within 3.04 ps of an ideal grid.

![Lock transient at tt](doc/plots/lock_tt.png)

![Ring tuning at tt](doc/plots/ring_tt.png)

## Using the project

You need the tools that this machine provides: ngspice 45 with its XSPICE code models, Verilator 5, Icarus Verilog, GNU make and a C++ compiler, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the co-simulated logic, runs the closed transistor loop at the typical corner through `signoff sim` (about 90 CPU-minutes), and plots the lock transient into `doc/plots/lock_tt.png`. |
| `make test` | The test command: pytest on the measurement code, the accumulator's RTL test in Icarus, and `signoff run signoff/pll.toml` (about 95 minutes on 8 cores, set by the loop bench). |

Other targets are `make ring` (the ring bench at typical, both temperatures), `make cosim` (the logic library for `d_cosim`) and `make test-rtl`.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. Every local net carries a capacitor of `{wire}`, and every resistor and capacitor is scaled by `{rscale}` or `{cscale}`, so the corner parameters reach them.

| Block | Ports | Devices |
|---|---|---|
| ring | vdd vss vctrl band0..band5 p0..p7 | 116 |
| phase_mux | vdd vss p0..p7 quad0 quad1 a b | 44 |
| pi | vdd vss a b code0 code1 code2 out | 94 |
| dtc | vdd vss in code0..code5 out | 10 |
| refbuf | vdd vss in out | 4 |
| sample_timing | vdd vss clk clk_s clk_h clk_c pulse | 28 |
| sspd | vdd vss vin clk_s clk_h clk_c vhold vmid sign | 27 |
| gm_pump | vdd vss vhold vmid pulse ibias vctrl | 23 |
| loop_filter | vdd vss vctrl preset vpreset | 6 |
| bias | vdd vss en ibias_pump ibias_fll vmid vlo vhi | 13 |
| pfd | vdd vss ref div up dn | 12 and two kit flip-flops |
| fll_pump | vdd vss up dn en ibias vctrl escape | 36 |
| vctrl_mon | vdd vss vctrl clk vlo vhi low high | 38 |
| mmd | vdd vss clk rst ratio0..ratio4 out | 135 |
| outbuf | vdd vss in out | 10 |
| code_drivers | the logic's 17 outputs, inverted in and true out | 17 kit inverters |
| pll | the top level that wires the blocks | 4 balance devices |

The band code, the ratio and the phase codes are full-swing logic levels. A higher band code gives a higher frequency, and a higher vctrl gives a higher frequency within a band. The tap is 8 times the quadrant plus the interpolator code, and the delay from the ring to the interpolator output grows with it. The sampling loop locks on the rising crossing of the interpolator output, where a late sample pulls current out of vctrl.

## Logic

`rtl/frac_acc.sv` is the first-order accumulator. On every falling reference edge it adds the 16-bit fraction, sets the divider ratio to N_int plus the carry, and sets the quadrant, interpolator code and DTC code from the new residue r. The tap is `r[15:11]`, plus one when `r[10:0]` is not zero, modulo 32, and the DTC code is `G*(2^11 - r[10:0])/2^11`, because the DTC can only add delay. `rtl/pll_logic_cosim.sv` wraps it for `d_cosim`, with one input vector and one output vector, and releases the divider reset on a rising reference edge. The DTC gain G stays at its reset code of 26 for now.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| ring | every band at both ends of the vctrl window (0.2 V and vdd - 0.2 V), at -40 and 125 C | f_low_ghz, f_high_ghz, overlap_pct |
| loop | finds the band and vctrl for 4.797 GHz at the corner, trims the preset on the whole deck, places the reference 30 ps from the lock point, then runs the whole transistor loop with the co-simulated accumulator for 100 reference cycles | phase_error_ps, power_mw, ref_spur_dbc, escapes |

The lock error is the largest deviation of the output's rising edges from an ideal grid at N times 250 MHz over the last 20 reference cycles. The reference spur is taken from the same edges over the last 16 reference cycles, which hold a whole number of output periods on N = 19.1875, so the fractional tones fall on bins of their own. Power is the mean supply power over the last 20 cycles and includes the output buffer and its 100 fF load. It leaves out the logic, which runs as RTL. Escapes are escape-window pulses in the last 20 cycles and must be zero.

## CPU time

The loop bench is the longest run. In the run above it took 5408 CPU-seconds at tt on one thread (about 90 minutes), of which the 100-cycle closed loop took about 76 minutes. The netlist holds about 700 BSIM-CMG devices, each evaluation costs about 15 us, and the solver takes about 5 Newton iterations for every time point of 4 ps, so the run costs about 11 CPU-seconds for every nanosecond simulated. That is past the 30 minutes a corner that the whole-loop run may take, so the bench runs the whole loop at tt only and stops with an error at ss and ff. Those corners wait for the split runs (a settling run with behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors started in lock), which are not built yet. The ring bench took 270 to 346 CPU-seconds a corner and temperature.

## Documents

`doc/design_review.rst` holds the design review, and `doc/notes/` holds one note for every design failure met so far, with its cause and fix. `signoff/pending` lists every row that is not met and every part of the specification that is not built yet.

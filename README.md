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

Every figure below comes from one run of `.ci/run` (and so `signoff run signoff/pll.toml`) on a clean clone of commit 0b1a628 with the schematic (no layout is drawn) or with the model fitted to schematic block runs at the same corner, unless it names another run. That run was made as CI makes it, `d=$(mktemp -d) && git clone -q . $d/main && cd $d/main && CI=true HOME=$(mktemp -d) bash .ci/run`, on this session's 8-core machine with nothing else running. Its spec check was open, with 34 of 36 items met and the two misses (logic_bench, pi_step) on the open list in `signoff/pending`. Its lock check had nothing to compare, because the clone has no locked limits beside it, and it is not applicable there. Its faults check caught all three faults (the loop filter's C1, the divider's crossed ratio bits and the lock detector's count) in 516 s, and the run ended SIGNOFF OPEN, exit 0, after 5365 s. The `.ci/run` on commit 8461737, which adds only documents and a comment in `signoff/pll.toml`, gave every value of `values.csv` equal to the last digit and the same verdict after 6082 s (spec check 5621 s, faults check 419 s), made the same way an hour and a half later, when its runs printed about 43,100 CPU-seconds.

| Row | Limit | Worst value (where) | Bench | Source | Status |
|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 2.389 GHz (ff, -40 C) | ring | schematic | met |
| range_high | at least 5.0 GHz | 5.763 GHz (ss_wire2x, 125 C) | ring | schematic | met |
| band_overlap | at least 20 % | 38.0 % (ss_wire2x, -40 C) | ring | schematic | met |
| kprime_ratio (own) | at most 2 | 1.77 (ff, 125 C) | ring | schematic | met |
| inl | at most 3 ps | 2.596 ps (ss_wire2x, seed 3); 1.22 ps at best (ff, seed 2) | pidtc | schematic | met |
| dtc_range | at least 12.5 ps | 15.27 ps (ff, seed 6) | pidtc | schematic | met |
| inl_2g5 (own) | at most 6 ps | 3.98 ps (ss_wire2x, seed 1) | pidtc | schematic | met |
| inl_cal (own) | at most 3 ps | 2.880 ps (ss_wire2x, seed 3); 1.21 ps at best (ff, seed 2), at every G that the logic's calibration holds once settled | pidtc | schematic tables with the RTL in Icarus around the model | met |
| pi_step (own) | at most 15 % | 61.1 % (ss_wire2x, seed 7); 12.8 % at best (ff, seed 2) | pidtc | schematic | open, 31 of 32 runs outside |
| duty | 48.5 to 51.5 % | 51.07 % (ss_wire2x, duty_in 40, seed 3) to 49.53 % (ff, duty_in 40, seed 1) | duty | schematic | met |
| duty_offset (own) | 48.5 to 51.5 % | 50.41 % (duty_in 40, -3 sigma) to 49.84 % (duty_in 60) at tt | duty_offset | schematic | met |
| pump_null (own) | at most 30 mV | 16.7 mV (ss_wire2x, seed 4) | pump | schematic | met |
| pump_gm (own) | 0.7 to 1.3 | 0.943 (ss, seed 4) to 1.038 | pump | schematic | met |
| sign_offset (own) | at least 0 mV | 4.70 mV (ss, seed 2) | pump | schematic | met |
| divider_counts (own) | 0 | 0 at every corner | divider | schematic | met |
| lock_typical | at most 5 ps | 0.922 ps (tt) | loop | schematic | met |
| lock_every_corner | at most 5 ps | 1.126 ps (ss), 1.089 ps (ss_wire2x), 0.922 ps (tt), 0.580 ps (ff) | loop | schematic | met |
| power | at most 32 mW | 4.43 mW (tt), with the output buffer and its duty code at 64; without the duty detector and the logic (2.56 mW from the flow's estimate in the same run) | loop | schematic | met |
| ref_spur | at most -35 dBc | -55.2 dBc (ss) | loop | schematic | met |
| escapes (own) | 0 | 0 at every corner | loop | schematic | met |
| drift (own) | at most 0.02 ps a cycle | 0.0155 (ss_wire2x), 0.0093 (tt), 0.0049 (ss), 0.0047 (ff) | loop | schematic | met |
| model_agreement | at most 20 % | 13.84 % (tt), 10.14 % (ff), 9.84 % (ss), 7.80 % (ss_wire2x) | loop | model and schematic | met |
| bandwidth | 4 to 16 MHz | 6.69 MHz (ss_wire2x) to 12.62 MHz (ff) | model | model | met |
| peaking | at most 2 dB | 0.91 dB (ff) | model | model | met |
| jitter | at most 5 ps | 1.16 ps (tt) | model | model, random parts estimated | met |
| jitter_5db (own) | at most 5 ps | 1.77 ps (tt), every transistor's noise raised by 5 dB | model | model, random parts estimated | met |
| jitter_stretch | at most 4 ps | 1.16 ps (tt) | model | model, estimate | met |
| frac_spur (stretch) | at most -40 dBc | -34.6 dBc (ss_wire2x), -36.0 dBc (ss), -49.9 dBc (ff), -56.5 dBc (tt) | model | model | missed at ss and ss_wire2x |
| cold_start | at most 3 us | 2.960 us (ss_wire2x, N = 19.9375); 2.172 to 2.864 us on every other channel and corner of the bench | model | model with the RTL in Icarus | met on the bench's four channels with the sampling pump held off until CENTRE by loop_en, which the analog top does not have yet; as built the pump also runs during the search and the FLL, and the cold start then fails 3 µs at ss_wire2x (datasheet, Reset and cold start); two more channels are run outside the bench and miss at some corners (`bench:cold_start_channels`) |
| cal_offset (own) | -1 to 1 code | -0.35 (tt) to 0.29 (ff), the calibration's mean G less the G at which the DTC spans one interpolator step | model | model with the RTL in Icarus | met |
| logic_bench | 0 failures | 3 failures, all in the band-one-off case, which now ends its search in the nearer band and locks at 3.93 us with 12.82 ps | logic | RTL around the model | open |
| logic_reset | 0 | 0 of 299 output bits unknown after reset | reset | RTL in Icarus | met |
| spread_depth, spread_lock, spread_bench (own) | within 10 %, 0, 0 | +0.41 % of the 0.50 % setting, no loss of lock, 0 failures | spread | RTL around the model | met |
| flow_violations | 0 | 0 | flow | routed logic | met |
| flow_setup | at least 0 ns | 0.119 ns | flow | routed logic, slow and fast Liberty corners | met |
| flow_hold | at least 0 ns | 0.019 ns | flow | routed logic, slow and fast Liberty corners | met |

The whole loop locks at every corner and settles. At tt it gives 0.922 ps of lock error, 4.43 mW, -56.6 dBc, no escape, a drift of 0.0093 ps a cycle and 13.8 % agreement; at ss 1.126 ps, 3.24 mW, -55.2 dBc, 0.0049 and 9.8 %; at ss_wire2x 1.089 ps, 3.29 mW, -55.9 dBc, 0.0155 and 7.8 %; and at ff 0.580 ps, 6.20 mW, -57.9 dBc, 0.0047 and 10.1 %, with trap at 2 ps, which goes through the kit's cards at -40 C (note on the stops at ff named on the gate loads). The alignment reads the held frequency over a whole four-cycle pattern of the codes' pull on the ring, every period kept, and trims from its second run on by the K' that its two holds measured, so the lock runs start within 0.5 to 13.5 ppm of the channel (note on the hold reading two cycles of a four-cycle pull). The lock window starts where the model's step has settled (8 to 16 cycles after the release), or one cycle past the first later start where the model's own step response drifts by less than 0.75 of the drift limit: 16 at tt and ff, 18 at ss and 19 at ss_wire2x (note on the lock window's start). The agreement compares each response less its own settled fractional pattern, because the two patterns differ by the interpolator's and DTC's nonlinearity, which the inl and frac_spur rows judge (note on the model's agreement).

The cold start meets 3 us on the model bench's four channels at every corner since the band search ends on the nearer of the two bands that bracket the channel (note on the band search ending on the nearer band). The logic's flow estimate is 2.56 mW and 1649 µm² of die.

The phase path is the specified one: the quadrature select, three pipelined interpolator stages sized against mismatch, and the DTC. The pidtc bench drives its codes through the logic's output drivers as the top level does, and each interpolator stage drives its own select nets, because through those drivers the former select drive moved the taps by up to 1.4 ps and missed the INL at ss_wire2x (note on the interpolator's taps moved by the drive of its select nets). Its INL is met in all 32 runs, both at the sign-LMS balance over every residue and at every G that the logic's own calibration holds once settled on a channel whose fine residue moves slowly, where the calibration finds its pairs only at the wraps of the fine residue (note on the calibration settling high on those wraps). The steps still miss T/32 by more than 15 % in 31 of 32 runs. The worst step mostly crosses a quadrant boundary and carries the skew between the mux's two paths, and a single step must stay within 0.94 ps, which the sizing for the INL budget does not give. The ring's figure of merit at tt is -163.6 dBc/Hz (model bench, estimate), near the physical bound, which is why the jitter is also given with the noise raised.

![Lock transient at tt, from `make lock` on a clean clone of commit 5fe8dcf, schematic](doc/plots/lock_tt.png)

![Duty correction at tt with seed 1, duty_in 40 and 60, from the `.ci/run` on commit a75bd53, schematic](doc/plots/duty_tt.png)

The plots are written by the scripts in `tools/` from the runs that the captions name. The ring plot at every corner comes from `signoff sim signoff/pll.toml ring --corner X` on commit b065896 (`make ring-corners`), and the phase-noise plot from `signoff sim signoff/pll.toml model --corner tt` on commit 5bc7116.

![Ring tuning at every corner](doc/plots/ring_corners.png)

![Phase noise by source at tt (model, random parts estimated)](doc/plots/phase_noise_tt.png)

## Using the project

You need the tools that this machine provides: ngspice 45 with its XSPICE code models, Verilator 5, Icarus Verilog, GNU make and a C++ compiler, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the co-simulated logic, runs the loop bench at tt through `signoff sim` (the model's fit at tt, the alignment runs and the closed transistor loop), and plots the lock transient into `doc/plots/lock_tt.png`. From a clean clone of commit 5fe8dcf, run as a new user would with nothing built, it took 2004 s (33 minutes) on this session's 8-core machine with nothing else running, and the loop bench printed 1984 CPU-seconds against its budget of 30 CPU-minutes (`bench:loop_two_runs`). |
| `make model` | The model at tt: block runs, bandwidth and peaking on three channels, the fractional spur and the jitter estimate, and the phase-noise plot `doc/plots/phase_noise_tt.png`. |
| `make test` | The test command: pytest on the measurement code and the model, the RTL testbenches in Icarus (every logic unit, the logic top and the co-simulation top), and `signoff run signoff/pll.toml`. |
| `make flow` | The logic through the stock OpenROAD flow into `build/flow`, with slack at the slow and fast Liberty corners, area and power. The flow bench, which runs the same flow, took 11.2 minutes of wall time and 16.8 CPU-minutes in the `.ci/run` named under Results. `make flow FLOW_TOP=frac_acc` runs the accumulator alone. |

Other targets are `make ring`, `make pump`, `make pidtc` and `make divider` (each bench at tt), `make duty` (the duty bench at tt with seed 1 and the plot `doc/plots/duty_tt.png`), `make ring-corners` (the ring bench at every corner and the tuning plot `doc/plots/ring_corners.png`), `make crossings` (each block's shortest bench at the crossing corners, tabulated into `build/signoff/crossings/table.md`), `make area` (device, capacitor and resistor area by block), `make cosim` (the logic library for `d_cosim`) and `make test-rtl`. You run the logic bench with `PYTHONPATH=. python3 benches/logic_bench.py` from the project's root, or name cases after it (for example `long_run`). `LOGIC_TRACE=DIR` writes each case's cycle record, and `--strict` makes the command fail on any failed check. Its typical parameters in `benches/logic/parameters.json` are regenerated with `signoff sim benches/logic/parameters.toml logic_parameters --corner tt`.

Every ngspice run of the loop, model and pidtc benches, and of the duty and divider benches, goes through `wachi/spice.py`, which keeps each finished run in `build/spice_store`: its log and the files it wrote, under a key made of the deck with its included files read in, its comments and the subcircuits that it does not instantiate left out, every other file that it names (the d_cosim library, the OSDI model) by its content, each `.spiceinit` that ngspice may read (from `SPICE_USERINIT_DIR`, which the sign-off tool sets, HOME or the run folder) and the ngspice binary. A run whose key is already kept is read from the store, and its log ends with a line that says so. One ngspice thread gives the same result each time (the band search of the pidtc bench at tt with seed 1 gave the same output files, byte for byte, from the store, from a fresh run and from the sign-off run before it), so a kept run stands for the run. Two benches that need the same run, as the loop and model benches do for the model's fit at one corner, take turns: the first runs it, the second waits and reads it. The faults check plants each fault in a copy of the project and its build, so a fault reruns only the runs whose decks it changes: the divider fault reruns every divider deck, and the loop filter's C1, which the model reads from the netlist and no model deck instantiates, reruns none. `WACHI_SPICE_STORE=off` runs every deck, `WACHI_SPICE_STORE=DIR` keeps the store elsewhere, and `make clean` empties it.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. No block is drawn on ASAP7, so every figure is of the schematic, the ss_wire2x corner stands in for the layout's wiring, and a layout fault has no layout to be planted in. Every local net carries a capacitor of `{wire}`, and every resistor and capacitor is scaled by `{rscale}` or `{cscale}`, so the corner parameters reach them. Device counts are of the flattened subcircuit.

| Block | Ports | Devices |
|---|---|---|
| ring | vdd vss vctrl band0..band5 p0..p7 | 120 |
| phase_mux | vdd vss p0..p7 quad0 quad1 a b | 88 |
| pi | vdd vss a b code0 code1 code2 band0..band5 out | 224 |
| dtc | vdd vss in code0..code5 out | 10 |
| refbuf | vdd vss in out | 4 |
| sample_timing | vdd vss clk clk_s clk_h clk_c pulse | 40 |
| sspd | vdd vss vin clk_s clk_h clk_c vhold vmid chop sign | 47 |
| gm_pump | vdd vss vhold vmid pulse ibias vctrl | 72 |
| loop_filter | vdd vss vctrl preset vpreset | 6 |
| bias | vdd vss en ibias_pump ibias_fll vmid vlo vhi | 13 |
| pfd | vdd vss ref div up dn | 63 |
| fll_pump | vdd vss up dn en acquire band0..band5 ibias vctrl escape | 69 |
| vctrl_mon | vdd vss vctrl clk vlo vhi low high | 42 |
| mmd | vdd vss clk rst ratio0..ratio4 out | 135 |
| outbuf | vdd vss in dcc0..dcc6 out | 88 |
| duty_det | vdd vss out outb clk chop sign | 31 |
| code_drivers | the logic's 18 outputs, inverted in and true out | 36 |
| pll | the top level that wires the blocks | 12 balance devices |

The band code, the ratio and the phase codes are full-swing logic levels. A higher band code gives a higher frequency, and a higher vctrl gives a higher frequency within a band. The ring's starved rail is set by a fixed footer, an nMOS stack on vctrl for the upper half of the window and a pMOS on vctrl feeding the rail for the lower half, so K' stays within a factor of 2 across every band. The tap is 8 times the quadrant plus the interpolator code, and the delay from the ring to the interpolator output grows with it. The mux picks a = p(2q) and b = p(2q+2), a quarter period later, by the quadrant code q = 2 quad1 + quad0, and the interpolator's code bits pi2, pi1 and pi0 each steer one of its three stages. The sampling loop locks on the rising crossing of the interpolator output, where a late sample pulls current out of vctrl. The sign comparator compares each new sample with vhold before the hold switch closes, and its output is high when the new sample lies above vhold, in both chop states. The pump swaps its input pair after every pulse, so that the loop averages the pair's offset away, and parks its outputs at the middle of the vctrl window between pulses. Its pulse is the delay of three loaded inverters, which follows the devices' drive as the sampled slope does, so the loop gain spreads 2.6 times from ss to ff rather than 4.7 times with an RC delay.

Each even ring phase drives one clocked inverter into a and one into b, and each odd phase a dummy of the same input load, so every phase carries the same load whichever quadrant is selected. A deselected clocked inverter holds its inner nodes at the rails through 1-fin devices driven by its own enable, so no node of the mux is left without a DC path.

Each interpolator stage forms its two end outputs and its midpoint with one kind of cell, an inverter on the leading input and a stacked branch that adds drive only once both inputs have switched, so the two inputs never fight and the cell draws no short-circuit current between them. An end cell takes one phase on both inputs, and every cell drives a restoring inverter, so the next stage always sees one edge shape. A stage passes on (end x, mid) when its bit is 0 and (mid, end y) when it is 1, through transmission gates. Both select nets of each stage are driven inside the interpolator by inverters of equal strength, one fin for every four fins of gate, and the code pin sees one small inverter, so the kicks that the passing edges give the select nets recover through the interpolator's own drivers rather than through whatever drives the code pins (note on the interpolator's taps moved by the drive of its select nets). Each cell's integrating load is a fixed capacitor and a scaled copy of the ring's band bank, switched by the same band bits, so the ramp follows the ring's period at every band, corner and frequency and lasts at least twice the stage's input spacing. The devices are sized against threshold mismatch from offset over slope, about 0.45 ps of timing sigma for each of the mux and the three stages:

| Part | Input spacing at 5.0 GHz | Fins (inverter, stack) | Fixed load, bank bit 0 |
|---|---|---|---|
| ring phase buffers | | 24 p, 12 n | |
| mux gates | | 16 | |
| stage 1 (pi2) | 50 ps | 64, 76 | 100 fF, 5 fF |
| stage 2 (pi1) | 25 ps | 16, 20 | 8.8 fF, 0.6 fF |
| stage 3 (pi0) | 12.5 ps | 6, 6 | 1.6 fF, 0.125 fF |

Every switched-out plate of the ring's bank, the interpolator's banks and the DTC is held at its switch's rail through a resistor with a time constant of 4 ns against its capacitor. That is twenty periods at 5.0 GHz, so an edge sees the plate as floating, and the plate settles within the first 20 ns of every run. Every stack node of the PFD's flip-flops, the helper pump and the Vctrl monitor has a DC path in every state of its inputs (note on the loop's floating stack nodes).

## Logic

`rtl/frac_acc.sv` is the first-order accumulator. On every falling reference edge it adds the 16-bit fraction, sets the divider ratio to N_int plus the carry, and sets the quadrant, interpolator code and DTC code from the new residue r. The tap is `r[15:11]`, plus one when `r[10:0]` is not zero, plus 16, modulo 32, and the DTC code is `G*(2^11 - r[10:0])/2^11` rounded to the nearest code, because the DTC can only add delay. The offset of 16 taps, half a period, places the sampler near its null when the helper loop has centred the mean divider edge on the reference edge (note on the hand-over's tap offset). `rtl/pll_logic_cosim.sv` wraps it for `d_cosim`, with one input vector and one output vector. It releases the divider reset on the first rising reference edge that follows a falling edge out of reset, so that the divider never counts on a ratio that no edge has loaded, and toggles the comparator's chop on every falling edge. The divider's first count after its release is short, by about 3.4 VCO periods at tt and 8 at ss, so its edges would lead the reference. A 4-bit skew input adds one VCO period to each of that many counts after the first, which centres the divider's edge on the reference by whole VCO periods as the sequencer will at the hand-over. The co-simulation top holds the DTC gain G at its reset code of 14, the trimmed value at tt near 4.8 GHz with the wider DTC.

`rtl/pll_logic.sv` is the logic's top. It holds the registers, the start-up sequencer, the count-based band search, the lock detector, the sign-LMS calibration of G, the down-spread modulation of the channel word (`rtl/spread.sv`) and the duty loop (`rtl/dcc_loop.sv`), and `doc/logic.md` describes them with their ports and cycle counts. The transistor loop deck does not run this top yet (`logic:loop_cosim` in `signoff/pending`). Its host bus is synchronous to the reference, and a write is taken on the rising edge.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x0 | FCW_FRAC | rw | [15:0] fraction F, staged until FCW_INT is written |
| 0x1 | FCW_INT | rw | [4:0] integer N; a write commits N with the staged F, and N outside 10 to 20 (or 20 with F not zero) is refused with fcw_error set and the lock kept |
| 0x2 | CTRL | rw | [0] enable, [1] lms_en, [2] band_override, [3] gain_override, [4] manual (with enable, HOLD in place of the start-up sequence: bias on, both pumps off, divider running; RUN once manual is cleared) |
| 0x3 | BAND | rw | [5:0] band used under band_override; reads the band in use |
| 0x4 | DTC_GAIN | rw | [5:0] G used under gain_override; reads the G in use |
| 0x5 | LMS_STEP | rw | [2:0] LMS step as a right shift |
| 0x6 | STATUS | ro, write 1 to clear bits 3 and 4 | [0] locked, [1] band_done, [2] cal_done, [3] cal_fail, [4] fcw_error, [11:8] sequencer state |
| 0x7 | LOSS_COUNT | ro, any write clears | [7:0] losses of lock, saturating |
| 0x8 | DCC | rw bit 8, ro bits 6:0 and 9 | [6:0] duty code in use, [8] enable of the duty loop, [9] done |
| 0x9 | DIV_SHIFT | rw | [3:0] one-VCO-period shifts of the divider edge, applied one a reference cycle in HOLD and RUN on counts whose ratio stays within 10 to 20; reads the shifts still waiting. [4] direction, 0 later (ratio + 1), 1 earlier (ratio - 1) |
| 0xC | SPREAD_CTRL | rw [0], ro [1] | [0] enable, [1] active; a cleared enable stops the spread at the end of its period |
| 0xD | SPREAD_DEPTH | rw | [7:0] down-spread depth in units of 2^-14 of the channel, taken at the start of each period |
| 0xE | SPREAD_RATE | rw | [9:0] modulation frequency in units of 250 MHz/2^20, taken at the start of each period; 0 counts as 1 |

At reset N = 19.1875 (N = 19, F = 0x3000), CTRL = 0, G = 14, LMS_STEP = 2, the duty loop is off with code 64, and the spread is off with SPREAD_DEPTH = 82 (0.50 %) and SPREAD_RATE = 132 (31.47 kHz). DIV_SHIFT is 0. The first period starts 32 reference cycles after the enable, while the spread unit works out its peak and slope, and a period lasts 2^20/SPREAD_RATE cycles rounded up.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| ring | every band at both ends of the vctrl window (0.2 V and vdd - 0.2 V) and the bands that serve 2.5 to 5.0 GHz at three points inside it, at -40 and 125 C | f_low_ghz, f_high_ghz, overlap_pct, kprime_ratio, ring_power_mw |
| pump | sample timing, sampler, pump and bias with one mismatch seed and a mismatch-free copy, clocked from the reference buffer, the pump in both chop states | null_offset_mv (of both chop states together, as the loop sees it), gm_ratio, comparator_offset_mv, chopped_offset_mv, signature_margin_mv, chop_ripple_mv, chop_ripple_ps |
| pidtc | ring, mux, interpolator and DTC with the sampler as load, the quadrant, interpolator and DTC codes through the logic's output drivers as in the top level, one mismatch seed a run, every tap and DTC code near 5.0 and 2.5 GHz, G trimmed where sign-LMS balances over every residue, then `pll_logic`'s own calibration in Icarus on N = 19.9375 + 2^-12 around the typical model with the run's tap and DTC tables, and the INL at every G that it holds once settled | inl_ps, inl_2g5_ps, inl_cal_ps, dtc_range_ps, pi_step_pct |
| divider | the divider on the transistor ring up to its top band, ratios 10 to 20 with ratio changes mid-run | count_errors, f_max_ghz |
| model | block runs at the corner that fit the model, then bandwidth and peaking on N = 10.0625, 19.1875 and 19.9375, the fractional spur on N = 19 + 2^-6, at tt the jitter estimate on N = 19.1875 + 2^-12, also with every transistor's noise raised by 5 dB, and the cold start of `pll_logic` in Icarus around the model fitted at the corner, from reset on N = 10.0625, 19.1875, 19.9375 and 19.1875 + 2^-12, then its DTC gain calibration from lock on N = 19.1875 + 2^-12, the mean G held once settled less the G at which the model's DTC spans one interpolator step | bandwidth_mhz, peaking_db, frac_spur_dbc, jitter_ps, jitter_5db_ps, ring_fom_dbc, coldstart_us, cal_offset_codes |
| logic | `pll_logic` in Icarus through cocotb around a reference-cycle model of the ring, divider, PFD and helper pump, sampler and pump, filter and vctrl monitor, built from the loop model's typical fit in `benches/logic/parameters.json`; 14 cases, each check printed as it is made | failures |
| spread | `pll_logic` around the same model, the down-spread enabled after lock on N = 19.1875 and measured from the model's output frequency over two modulation periods | spread_depth_pct, spread_error_pct, spread_rate_khz, spread_peak_ppm, spread_mean_below_pct, spread_losses, failures |
| reset | `pll_logic` in Icarus held in reset with every input driven, then every output bit and every register read back | unknown_outputs |
| flow | the logic through the stock OpenROAD flow on LVT cells of ASAP7, then OpenSTA on the routed database at the slow and fast Liberty corners one at a time, and at typical for area and power | violations, setup_slack_ns, hold_slack_ns, area_um2, cell_area_um2, power_mw |
| loop | the model's fit at the corner, two alignment runs on the whole deck with a 26 ns hold, read over its last four reference cycles, that trim the preset, measure the divider's skew and the offset of the deck's sampler from the model's, then the whole transistor loop with the co-simulated logic from a step 5 ps to the negative side of the lock point, for the settling that the model predicts (8 to 16 cycles, later where the model's own step response still drifts by 0.75 of the drift limit there, at most 28) and a 20-cycle window, and the model on the same phase and frequency step | phase_error_ps, power_mw, ref_spur_dbc, escapes, drift_ps_per_cycle, divider_offset_ns, agree_pct, detector_offset_ps |

Mismatch is a threshold offset on every device (`delvtrand`), drawn from the seed with a sigma of vt_sigma/sqrt(nfin), each instance of a subcircuit with its own draw.

The lock error is the largest deviation of the output's rising edges from an ideal grid at N times 250 MHz over the last 20 reference cycles. The reference spur is taken from the same edges over the last 16 reference cycles, which hold a whole number of output periods on N = 19.1875, so the fractional tones fall on bins of their own. Power is the mean supply power over the last 20 cycles and includes the output buffer and its 100 fF load. It leaves out the logic, which runs as RTL. Escapes are escape-window pulses in the last 20 cycles, and divider_offset_ns the largest distance of a divider edge from its reference edge at the PFD in those cycles. The drift is the mean change of the sampled error per cycle over the lock window, from pairs of samples one fractional pattern period (16 cycles) apart, so that the pattern cancels, and a window drifting by more than 0.02 ps a cycle is not settled. The agreement is the largest difference between the transistors' and the model's sampled phase error, each less its own settled pattern (the last 16 cycles repeated back over the run), as a share of the measured step. The fractional patterns of the two differ by the interpolator's and DTC's nonlinearity, which the inl and frac_spur rows judge, so they are kept out of the step's response. The model starts from the residue and codes that the logic holds at the first sample of the lock run, checked against the code nets of the deck, and from the frequency that the lock run's held preset gave the ring before the release, so both see the same phase and frequency step. The model starts the measured step away from the pattern that its own run settles onto.

## Model

The model in `wachi/model.py` advances the loop one reference cycle at a time: the ring's phase from its fitted tuning in the band in use, the residue and codes by the accumulator's equations, the interpolator and DTC delays from their measured tables, the sampler and pump's fitted charge against phase error with its saturation and offset, the loop filter's exact update over the pump pulse and the rest of the cycle, and the divider and FLL pump with their dead zone and escape window. `wachi/characterise.py` makes the block runs that fit it at the corner of the run, through the same netlist and header as the benches, and nothing is shared between benches. Bandwidth and peaking come from the model linearised about lock.

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is taken from its impulse sensitivity (charge kicks at points of one transient) and from `.noise` at the cycle's bias points, and the in-loop sources from `.noise` and kT/C over the measured slopes (`wachi/phase_noise.py`). The ASAP7 cards set no noise parameters, so BSIM-CMG's default noise parameters apply, which puts the ring near the physical bound of its figure of merit. The model bench therefore prints the ring's figure of merit (`ring_fom_dbc`, read at 10 MHz in its 1/f^2 region) and gives the jitter a second time with the noise of every transistor raised by 5 dB (`jitter_5db_ps`), which must also meet the jitter row. The ideal filter resistor, the assumed crystal and the fractional pattern are not raised. The reference is taken as a clean crystal oscillator at 250 MHz with -125, -140, -150 and -155 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz, falling to a -160 dBc/Hz floor.

## CPU time

The times below are the CPU times that each run of the `.ci/run` on commit 0b1a628 (named under Results) printed, one ngspice thread a run on this session's 8-core machine with the sign-off tool's eight workers and nothing else beside it. That run took 5365 s of wall time, of which the spec check took 4812 s and the faults check 516 s: within CI's 120 minutes and the 90 that the whole specification must fit, and past the plan's 70. Its runs printed about 36,900 CPU-seconds, so the spec check is bound by its CPU. The loop bench has taken up to 1.7 times as long on slower days of this machine, and the whole run then passed CI's 7200 s (note on CI past its 7200 s on a slow machine). The budgets are those of each bench a run. The pidtc bench's figures hold its calibration in Icarus, 16 to 36 CPU-seconds a run in that run, and the model bench's hold its calibration too.

| Bench | Budget | Runs a corner | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|---|---|
| ring | 6 min | 2 (-40 and 125 C) | 4.4 min | 4.5 min | 3.1 to 4.0 min | 5.1 to 5.9 min |
| pidtc | 5 min | 8 seeds | 4.7 to 5.7 min | 3.9 to 4.5 min | 3.9 to 4.8 min | 5.0 to 6.1 min |
| duty | 3 min (R7), 2 min (plan) | 2 duties times 4 seeds | 2.4 to 2.9 min | 2.1 to 2.4 min | 2.4 to 2.6 min | 2.8 to 3.4 min |
| duty_offset | 3 min | 2 duties times 2 offsets, tt only | 3.0 to 3.2 min | | | |
| pump | 1.5 min | 8 seeds | 1.4 to 1.5 min | 1.2 to 1.4 min | 1.2 to 1.4 min | 1.7 to 3.0 min |
| divider | 5 min | 1 | 3.5 min | 3.7 min | 3.6 min | 5.1 min |
| model | 8 min (R29) | 1 | 8.6 min, with the jitter estimate | 6.5 min | 6.0 min | 11.2 min |
| loop | 30 min | 1 | 50.1 min | 46.5 min | 46.4 min | 65.1 min, trap at 2 ps |
| logic | 5 min | 1, no corner | 0.8 min | | | |
| spread | | 1, no corner | 0.9 min | | | |
| reset | | 1, no corner | under a minute | | | |
| flow | 15 min | 1, no corner | 22.6 CPU-minutes, 14.9 minutes of wall time with two OpenROAD threads | | | |

The model and loop benches at one corner share the model's fit: every finished ngspice run is kept in the run store (`wachi/spice.py`), and the bench that comes second reads the fit's runs that the first made, so each bench's figure holds only the runs that it made itself, and their sum is what the corner cost. The model bench's time with no store was not measured on this machine (`bench:cpu_budgets`). In this run the loop bench is over its budget at every corner, and at ff its lock run at 2 ps took 2022 CPU-seconds of its 3906. The model bench is over R29's 8 minutes at tt and ff, the pidtc bench over its 5 minutes at tt and ff, the duty bench over the plan's 2 minutes at every corner and over R7's 3 at ff with some runs, the duty_offset bench over its 3 minutes, the pump bench over its 1.5 minutes at ff, the divider bench at ff and the flow over their budgets (`bench:cpu_budgets`, `bench:loop_two_runs`). The pidtc decks leave out the code drivers' inverters of the codes that they do not drive, which had taken a sixth to a third of their CPU time (note on CI past its 7200 s on a slow machine).

Sign-off starts the runs in the order in which rows first name them. The locked limits list the closed loop's rows first, so the loop bench starts at once beside the model bench, and the project's own rows name the divider and detector-offset benches before the pump's, so that their runs of 3 to 5 minutes start before the pump's 32 runs of 1 to 3. In this run the loop bench's ff run ended 70 minutes into the spec check and the pump's last run 10 minutes after it. The faults check plants each fault in a copy of the project and its build, the run store included, so the loop filter's C1 fault reran the model bench at every corner in 32 to 44 CPU-seconds a corner, most of them in Icarus, with its block runs from the store, the divider fault reran the divider's decks in 214 to 284 CPU-seconds a corner, and the lock detector's fault ran the logic bench's cold-start case in 5 CPU-seconds (note on CI past 7200 s with the circuit faults). The check gives each of its three faults two cores, so the divider fault's four corners run two at a time and take most of its time.

## Doubled wire loads

The table gives each row's worst value and margin at ss and at ss_wire2x, and the margin that the doubled wire loads take. It is written by `python3 tools/wire_table.py build/signoff/pll/spec/values.csv` from the values of the `.ci/run` on commit 0b1a628 (schematic, and model for model_agreement's model side, cold_start, bandwidth, peaking, frac_spur and cal_offset, and the RTL around the model with schematic tables for inl_cal). Every row met at ss is also met at ss_wire2x. The largest losses of margin are on cold_start (0.11 us, leaving 0.04 us), inl (0.11 ps, leaving 0.40 ps), inl_2g5 (0.13 ps), inl_cal (0.07 ps, leaving 0.12 ps), drift (0.011 ps a cycle), dtc_range (3.0 ps), pump_null (2.2 mV) and duty (0.25 %), and pi_step, already open, moves from 52.6 % to 61.1 %.

| Row | Limit | ss | Margin at ss | ss_wire2x | Margin at ss_wire2x | Margin lost |
|---|---|---|---|---|---|---|
| lock_every_corner | at most 5 ps | 1.126 | 3.874 | 1.089 | 3.911 | -0.0376 |
| ref_spur | at most -35 dBc | -55.22 | 20.22 | -55.86 | 20.86 | -0.6416 |
| model_agreement | at most 20 % | 9.843 | 10.16 | 7.795 | 12.2 | -2.048 |
| cold_start | at most 3 us | 2.848 | 0.152 | 2.96 | 0.04 | 0.112 |
| bandwidth | at least 4 and at most 16 MHz | 7.001 | 3.001 | 6.69 | 2.69 | 0.3113 |
| peaking | at most 2 dB | 0.7183 | 1.282 | 0.7372 | 1.263 | 0.0189 |
| frac_spur (stretch) | at most -40 dBc | -35.99 | -4.007 | -34.65 | -5.351 | 1.344 |
| inl | at most 3 ps | 2.485 | 0.515 | 2.596 | 0.404 | 0.111 |
| dtc_range | at least 12.5 ps | 45.14 | 32.64 | 42.14 | 29.64 | 3.006 |
| duty | at least 48.5 and at most 51.5 % | 50.83 | 0.673 | 51.07 | 0.427 | 0.246 |
| range_low | at most 2.5 GHz | 1.019 | 1.481 | 1.018 | 1.482 | -0.0006 |
| range_high | at least 5 GHz | 5.91 | 0.9098 | 5.763 | 0.7629 | 0.1469 |
| band_overlap | at least 20 % | 38.69 | 18.69 | 38 | 18 | 0.69 |
| divider_counts | at most 0 | 0 | 0 | 0 | 0 | 0 |
| kprime_ratio | at most 2 | 1.455 | 0.545 | 1.454 | 0.546 | -0.001 |
| pump_null | at most 30 mV | 14.51 | 15.49 | 16.72 | 13.28 | 2.213 |
| pump_gm | at least 0.7 and at most 1.3 | 0.9428 | 0.2428 | 0.9458 | 0.2458 | -0.003 |
| sign_offset | at least 0 mV | 4.7 | 4.7 | 4.771 | 4.771 | -0.071 |
| inl_2g5 | at most 6 ps | 3.849 | 2.151 | 3.976 | 2.024 | 0.127 |
| inl_cal | at most 3 ps | 2.806 | 0.194 | 2.88 | 0.12 | 0.074 |
| pi_step | at most 15 % | 52.55 | -37.55 | 61.07 | -46.07 | 8.52 |
| escapes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| drift | at most 0.02 ps | 0.004934 | 0.01507 | 0.01549 | 0.004506 | 0.01056 |
| cal_offset | at least -1 and at most 1 | -0.06 | 0.94 | 0.008 | 0.992 | -0.052 |

## Documents

`doc/datasheet.md` is the user guide to the macro, with its ports, registers, operation, results by corner, area and plots. `doc/logic.md` is the guide to the logic, with its start-up sequence, ports and registers. `doc/crossings.md` gives each block's shortest bench at the crossing corners. `doc/design_review.rst` holds the design review, and `doc/notes/` holds one note for every design failure met so far, with its cause and fix. `signoff/pending` lists every row that is not met and every part of the specification that is not built yet.

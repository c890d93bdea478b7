Design review
=============

The plan was reviewed before any circuit was drawn, from the requirement and the plan alone, by working concrete cases at the worst corner. A second reading of the plan against the specification added cases R10 to R14. Each row gives the failing case, its severity, the fix and what covers it now. "Not yet built" means that the part which carries the fix comes later, and the case is listed in ``signoff/pending`` with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the tap truncated and the DTC adding ``G*f``, the sampling error ramps from 0 to 13 ps at 1.95 MHz on N = 19.1875 + 2^-12 at tt, the LMS correlation is positive for every G, and G runs to a rail.
     - serious
     - Round the tap up when ``r[10:0]`` is not zero and let the DTC add the rest of the step, ``G*(2^11 - r[10:0])/2^11``. The LMS regressor becomes ``1 - f``.
     - ``tests/rtl/frac_acc_tb.sv`` (every tap boundary and the values beside it), the pidtc bench (``inl`` over every tap and DTC code after the trim), and the logic bench's cold start on N = 19.1875 + 2^-12, whose codes follow the accumulator's equations and whose G calibrates from 14 to within a code of where the model's DTC spans one interpolator step (R30).
   * - R2
     - On N = 19.1875 the residue is always a multiple of T/16, the regressor is constant, and a comparator offset walks G to a rail while the loop is locked.
     - serious
     - Update G only when ``f`` is not zero and ``|(1 - f) - 1/2| > 1/8``, otherwise hold it.
     - ``rtl/dtc_lms.sv`` holds G unless the fine residue lies outside 768 to 1280. The logic bench's case of a three-sigma comparator offset on N = 19.1875 for 10,000 cycles holds G at 14 (``benches/logic_bench.py`` on commit 64bf350, RTL around the model), and ``tests/rtl/dtc_lms_tb.sv``.
   * - R3
     - A crossover of 8 MHz with the zero at a quarter of it gives 2.1 to 2.2 dB of peaking at ff, because R*C1 falls to 0.64 of nominal while the bias holds gm*R.
     - serious
     - Cross over at 5.5 MHz with the zero at a tenth of it and C2 = C1/30 (R = 10 kOhm, C1 = 29 pF, C2 = 1 pF). Both rows then hold from 0.52 to 1.94 times nominal loop gain at every RC corner.
     - ``cells/loop_filter.sp`` carries these values. The model bench's bandwidth and peaking rows on three channels at every corner: peaking is at most 0.95 dB, and the bandwidth runs from 4.13 MHz at ss to 18.2 MHz at ff, open at ff because the sampled slope spreads 3.5 times (model, run named in the README).
   * - R4
     - One dead zone served release and escape. After the hand-over the sampling loop moves the ring up to 104 ps to its nearest crossing, a quarter of the divider positions leave the zone, the FLL pump fights the sampling loop, and lock is never declared.
     - serious
     - The FLL pump is switched off when the sampling loop runs. Lock is judged on a separate escape window of twice the dead zone, built of the same delay cells.
     - ``cells/fll_pump.sp`` flags escapes whether or not the pump is enabled, and the loop bench counts them over its last 20 reference cycles. ``rtl/sequencer.sv`` turns the FLL pump off at the hand-over, and the logic bench's loss-of-lock case (3 escapes keep the lock, 4 lose it, then relock) runs around the model (``benches/logic_bench.py`` on commit 64bf350).
   * - R5
     - A 5-bit bank cannot cover the ss to ff speed spread with a top band step below 7 %, and a rounded count can end the band search one band off with no way out.
     - serious
     - A 6-bit bank with its top step at most 5.7 % at ss. The search compares 10 times the count with 32*N exactly, and ``vctrl_mon`` lets the sequencer step one band when Vctrl leaves its window.
     - The ring bench (range and overlap rows at -40 and 125 C), ``tests/rtl/band_search_tb.sv``, and the logic bench's case of a search that ends one band off, in which the sequencer steps one band (``benches/logic_bench.py`` on commit 64bf350). That case still locks late, at 7.92 us, because the helper loop rings after the band step (``pll:spec:logic_bench`` in ``signoff/pending``).
   * - R6
     - A 5-bit duty code at 0.4 % a step spans only +-6.2 %.
     - serious
     - A wider code, see R13.
     - The duty row at input duties of 40 and 60 % with four seeds at every corner, met in every one of its 32 runs by hand (49.53 to 51.07 %, notes on the duty corrector) and in the sign-off run named in the README. The code spans 37.1 to 67.5 % at ff.
   * - R7
     - An up/down duty walk takes 1.5 to 2.3 CPU-hours a corner.
     - serious
     - A binary search in seven steps, one seed and one input duty a run.
     - The duty bench's own time: 128 to 179 CPU-seconds a run in the hand runs (notes on the duty corrector), within the 3 CPU-minutes, and the CPU table of the README from the sign-off run named there.
   * - R8
     - The whole transistor loop might take 39 minutes a corner.
     - minor
     - Measure it in the first loop, and split the run where it exceeds 30 minutes.
     - The loop bench prints its CPU time (``cpu_s``). The first whole loop took 5408 CPU-seconds at tt. See R19 for the shorter run that now serves every corner.
   * - R9
     - The kit's model cards carry no noise parameters, so ``.noise`` uses the BSIM-CMG defaults.
     - minor
     - The jitter estimate names the defaults and shows phase noise by source.
     - The model bench's jitter estimate and ``wachi/phase_noise.py`` name the defaults and give the phase noise by source (``doc/plots/phase_noise_tt.png``).
   * - R10
     - The FLL hands over after 16 cycles without a pump pulse, which passes a frequency error up to 1.5 %. At 0.5 % the saturated sampling pump (0.18 uA on average) moves the ring by only 0.06 % through R and 0.2 %/us through C1, so the divider edge drifts out of the escape window and the sequence repeats.
     - serious
     - Bypass the dead zone while acquiring, so that the PFD loop settles the frequency, and hand over only when the measured divider drift is inside the sampling loop's lock-in range (about 0.05 %).
     - ``rtl/sequencer.sv`` compares late-sign counts of two 32-cycle windows, which holds the drift below 0.049 % at N = 10. The logic bench's case of a hand-over offered at 0.5 % drift is refused until the drift is inside the range, and every cold start hands over inside 0.05 % (``benches/logic_bench.py`` on commit 64bf350, RTL around the model). The transistor lock run still starts from preset codes and does not exercise the hand-over.
   * - R11
     - At ff (escape window 0.7 ns) on N = 10 + 2^-12 (T = 0.4 ns) the divider edge starts 0.4 ns early after the hand-over and wanders a further period with the residue, so every cycle past r = 0.75 is an escape and a locked loop relocks.
     - serious
     - At the hand-over, shift the divider by whole VCO periods to centre its edge, and size the escape window for a full VCO period of wander plus the PFD-to-sampler skew.
     - Partly built. The co-simulated logic releases the divider only after a ratio has been launched and lengthens the counts after the first by a skew of whole VCO periods, which the loop bench measures in its first alignment run, and the loop bench counts escapes over its lock window (note on centring the divider). The sequencer centres the edge at the hand-over from the PFD's sign, and the logic bench's long run at N = 10 + 2^-12 with a 0.7 ns escape window shows no escape and no loss of lock in 5000 cycles (``benches/logic_bench.py`` on commit 64bf350, RTL around the model). The escape window itself is not resized (``cell:escape_window``).
   * - R12
     - A channel written without a reset can freeze ``r[10:0]`` at a value such as 0x200, so ``x`` stays at 3/4, both hold conditions pass, and a comparator offset walks G to a rail. From reset, F = 1 keeps ``x`` on one side for 768 cycles.
     - serious
     - Update G only from pairs of cycles on opposite sides of 1/2 that lie within a few reference cycles of each other.
     - ``rtl/dtc_lms.sv`` updates G only from pairs of opposite-side cycles at most 4 apart and in the same chop state. The logic bench's cases of a channel change without reset and of F = 1 from reset hold G (``benches/logic_bench.py`` on commit 64bf350, RTL around the model).
   * - R13
     - A 6-bit duty code at 0.4 % a step at ss spans +-12.6 % there, but the capacitor spread and faster drivers shrink it to about +-6.7 % at ff, so a 40 % input ends near 47 %.
     - serious
     - A 7-bit duty code in ``outbuf``, ``dcc_loop`` and the registers, keeping the 0.4 % step at ss.
     - Built: ``cells/outbuf.sp`` moves its edge loads under a 7-bit code, ``rtl/dcc_loop.sv`` and the DCC register drive it, and the duty row holds. ``tools/duty_code_sweep.py`` gives a span of 37.1 to 67.5 % at ff, which meets +-12 %, and a mean step of 0.32 % at ss, but the carries into bits 5 and 6 step by up to 0.98 % at ss and 2.5 % at ff, so the 0.4 % step is not met (``cell:outbuf_dcc``, note on the duty code's large steps).
   * - R14
     - A chopped one-bit comparator with offset Vos gives contradicting signs for every duty error inside +-Vos. A 3-sigma offset of 21 mV is 1.5 % of duty.
     - serious
     - Search the flipping code in each chop state separately and apply the mean of the two codes. Add a duty case with a forced 3-sigma comparator offset.
     - ``cells/duty_det.sp`` chops its comparator, ``rtl/dcc_loop.sv`` searches each chop state in seven decisions and applies the mean of the two flipping codes plus one half (``tests/rtl/dcc_loop_tb.sv``), and the ``duty_offset`` row of the project's own forces the detector's input offset to three sigma either way at tt: 50.41 and 50.13 % at duty_in 40, 49.84 and 49.84 % at duty_in 60 by hand (note on the duty corrector), and in the sign-off run named in the README.

The first transistor loop was reviewed against the specification and the plan, with three single-block decks run at tt, which added cases R15 to R19.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The ring drew about 0.15 mW at 4.8 GHz, and with a ring figure of merit of -157 to -160 dBc/Hz its noise alone integrates to 3.7 to 6.3 ps in an 8 MHz loop, against 5 ps for everything.
     - serious
     - Devices, band capacitors and current scaled about twelve times, to about 1.06 mW at 4.80 GHz at tt.
     - The model bench's jitter row at tt, with phase noise by source: 1.13 ps in all, of which the ring gives 0.83 ps (model, random parts estimated, run named in the README).
   * - R16
     - K' fell from 0.7 to 0.09 /V at the bottom of the vctrl window, because the control pair of the starved footer was below threshold there.
     - serious
     - A fixed footer carries most of the current, an nMOS stack on vctrl adds gain in the upper half of the window and a pMOS on vctrl feeding the rail adds it in the lower half.
     - The ring bench's ``kprime_ratio`` row (at most 2 in every band that serves 2.5 to 5.0 GHz, every corner, -40 and 125 C).
   * - R17
     - The interpolator, tuned at 4.8 GHz, gave steps of 8.9 to 17.6 ps at 2.5 GHz, so one DTC gain could not fit them.
     - serious
     - The mux picks one of the ring's eight phases and the next one, T/8 later, and one weighted interpolator stage cuts the octant in four. Each tap's integrating load is a scaled copy of the ring's band bank, switched by the same band bits, so it follows the ring's own capacitance over frequency and corner, and the DTC has twice its first range. With mismatch the steps still missed T/32 by more than 15 %, from the ring's phase spacing and the taps' own threshold offsets (note on the octant select). The octant design was then replaced by the specified pipelined one (R20), which keeps the band-following loads.
     - The pidtc bench: ``inl``, ``dtc_range``, ``inl_2g5`` and ``pi_step`` over eight seeds at every corner. ``dtc_range`` is met at every corner and seed, and ``inl``, ``inl_2g5`` and ``pi_step`` are open in ``signoff/pending``.
   * - R18
     - The pump's null moved by 112 mV rms with mismatch, and the comparator's offset fixed the sign against vmid, so the gain calibration was blind.
     - serious
     - The pump's mirrors and sources run on degeneration out of weak inversion, its 16-fin input pair is swapped after every pulse so that the loop averages its offset away, its outputs park at the middle of the vctrl window, and the comparator compares the new sample with vhold before the hold, chopped from the logic.
     - The pump bench's ``pump_null``, ``pump_gm`` and ``sign_offset`` rows over eight seeds at every corner, figures in the README. ``rtl/dtc_lms.sv`` pairs cycles of the same chop state, so the offset cancels in each pair, and the logic bench's calibration on N = 19.1875 + 2^-12 trims G from 14 to 17 against the model's balance of 16 (``benches/logic_bench.py`` on commit 836fc6f).
   * - R19
     - The whole-loop run took 5408 CPU-seconds at tt, most of CI's time, with no other corner run.
     - serious
     - The loop bench starts 10 ps from the model's null, aligns in two held runs that carry the band plates' settled levels, runs the settling that the model predicts (8 to 12 cycles) and the 20-cycle window, and takes its first preset from the model's ring fit with the top level's loads.
     - The loop bench's CPU time at every corner, in the README. In the sign-off run named there the whole bench took 53 to 58 CPU-minutes at tt, ss and ss_wire2x, past the 30-minute budget, and at ff the second alignment run stops on its time step (note on the loop correcting its phase step more slowly than the model). Open in ``signoff/pending``.

A review of the loop core after those repairs, with the mux and interpolator cells run at tt and the tap tables refitted, added cases R20 to R25.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - At ss, 125 C, 5.0 GHz and seed 3 the octant mux and its single weighted stage gave an INL of 4.69 ps against 3 ps (9 of 32 runs out) and steps 19 to 82 % off T/32. Its 2-fin mux gates carried about 1.4 ps of timing error each on ring edges near 1e10 V/s, and the path was not the specified technique.
     - serious
     - The quadrature select and three pipelined stages of one short-circuit-current-free cell, each output through the same restoring inverter, sized against mismatch from offset over slope (16-fin mux gates, 64 and 76 fins in stage 1, 16 and 20 in stage 2, 6 in stage 3, ring phase buffers of 24 and 12 fins), with loads that follow the band (note on the pipelined interpolator's sizing).
     - The pidtc bench over eight seeds at every corner (``inl``, ``dtc_range``, ``inl_2g5``, ``pi_step``), and the power row. The eight ``inl`` misses of the ``.ci/run`` on commit 45b6ff8 came from the bench's tap sweep, which read the first tap of each quadrant before the mux had settled from the quadrant change (note on the tap sweep measured before the interpolator settled). With that tap held longer, the sign-off run named in the README meets ``inl`` (worst 2.553 ps), ``inl_cal`` (worst 2.837 ps), ``dtc_range`` and ``inl_2g5`` in every run, and ``pi_step`` in four, so ``pi_step`` stays open with its attempts. The power row is met at 4.20 mW.
   * - R21
     - The lock run at tt stopped on its time step after singular-matrix warnings on inner nodes of deselected mux gates and of the PFD's extracted kit flip-flops, which connect only to off devices in some state.
     - serious
     - Every stack node has a DC path in every state: deselected mux gates hold their inner nodes through 1-fin devices on their own enable, the PFD's flip-flops and the code drivers are cells of the project's own, the divider, helper pump, monitor and sample timing hold their static stack nodes, and every switched-out plate is held through a resistor (note on the loop's floating stack nodes). The shunt retry is gone, and the loop runs at 3 ps, because the deck stopped at 4 ps within its first 0.3 ns with any of the clocked cells.
     - The lock run at tt (``lock_typical``, ``power``, ``ref_spur``). In the sign-off run named in the README the lock runs at tt, ss and ss_wire2x ran their 138 ns at 3 ps without a stop, and ``lock_typical`` (4.70 ps) and ``power`` (4.20 mW) are met at tt. At ff the deck stopped with trap at 3 ps after singular-matrix warnings on the inner drain node of an odd-phase dummy in the mux, and with the dummies held on their own drain nodes it still stopped, while at 2 ps it runs through, so the stop belongs to trap at 3 ps on the kit's cards at -40 C (note on the stops at ff named on the gate loads). The loop bench now runs at 2 ps below 0 C, and the ff lock run of the sign-off run named in the README ran through with 0.655 ps of lock error.
   * - R22
     - The model's agreement compared fractional patterns three cycles out of step, because the model started at residue 0 and the transistor run's first sample uses residue 3F.
     - serious
     - The model starts from the residue that the logic holds at the first sample, counted from the falling reference edges and checked against the code nets, and its tap and DTC tables are integrated as the loop is (trap, 3 ps, no shunt).
     - The ``model_agreement`` row at every corner. The model starts from the residue that the code nets confirm at the first sample, from the frequency that the lock run's hold measured, and the measured step away from the pattern that its own run settles onto, and each response is compared less its own settled fractional pattern, because the two patterns differ by the interpolator's and DTC's nonlinearity (note on the model's agreement). In the sign-off run named in the README the agreement was 8.34 % at tt, 5.45 % at ss, 8.33 % at ss_wire2x and 8.14 % at ff.
   * - R23
     - The ring's noise estimate sits at the physical bound (a figure of merit of -162.9 dBc/Hz at tt), because BSIM-CMG runs its default noise model, so the jitter of 1.22 ps is optimistic.
     - serious
     - The model bench prints the ring's figure of merit and a second jitter figure with every transistor's noise raised by 5 dB, which must also meet the jitter row.
     - The model bench at tt: ``ring_fom_dbc`` and the ``jitter_5db`` row of the project's own (at most 5 ps). At tt the figure of merit is -163.6 dBc/Hz and the jitter 1.17 ps, 1.77 ps with the noise raised (model bench, run named in the README).
   * - R24
     - ``lock_typical`` and ``power``, met at the first landing, were back on the open list, and the sign-off run took 122 minutes.
     - serious
     - A met row is never listed as open again. Every bench has a CPU budget that fits the whole specification within 90 minutes of CI.
     - CI and the README's CPU table. ``lock_typical`` and ``power`` are met at tt and are not listed. In the ``.ci/run`` on commit a75bd53 CI took 95 minutes. In the sign-off run named in the README (commit bb516d3) it took 86 minutes, within the 90 but past the plan's 70, and the loop bench took 42.4 to 44.9 CPU-minutes at tt, ss and ss_wire2x and 64.2 at ff against 30; in the ``.ci/run`` on commit 0dfa561 the run took 71 minutes; in the ``.ci/run`` on commit 5fe8dcf on the same machine the run took 60 minutes and the loop bench 26.7 to 29.5 and 41.9 (``bench:cpu_budgets``, ``bench:loop_two_runs``).
   * - R25
     - The lock runs started with a residual frequency error of about 200 ppm at ss, which the model's phase step did not have, and the ss run ended still drifting 0.12 ps a cycle.
     - serious
     - The model starts with the frequency that the lock run's held preset gave the ring, the band plates settle within each run, and the loop bench prints the drift of the sampled error over its lock window.
     - ``model_agreement`` and the ``drift`` row of the project's own (at most 0.02 ps a cycle) at every corner. The hold now runs 26 ns and is read over a whole four-cycle pattern of the codes' pull with every period kept, and the second trim takes the K' that the two holds measured, so the lock runs met 1.9 to 4.1 ppm (note on the hold reading two cycles of a four-cycle pull). In the ``.ci/run`` on commit a75bd53 the drift was 0.0211 ps a cycle at ss_wire2x, where the tail of the step itself still fell 16 cycles after the release. The lock window now starts one cycle past the first start where the model's own step response drifts by less than 0.75 of the limit, where it does not from cycle 16 (note on the lock window's start), and in the sign-off run named in the README the drift is 0.0093 ps a cycle at tt, 0.0049 at ss, 0.0155 at ss_wire2x and 0.0047 at ff, met at every corner.
   * - R26
     - Sign-off started the benches in the order in which rows first name them, so the ring, pidtc and duty runs went first and the loop bench's ff run, the longest, ended the spec check at 77 minutes.
     - serious
     - The locked limits list the closed loop's rows first, then the model's, the logic and flow, then the block benches, and the project's copy follows the lock. The project's own rows name the divider and detector-offset benches before the pump's.
     - CI's wall time, in the README. In the sign-off run named there (commit 0b1a628) the loop bench starts at once, its ff run ends 70 minutes into the spec check, which is bound by its CPU and ends at 4812 s, and the whole ``.ci/run`` takes 5365 s. On slower days of this machine the loop bench took up to 1.7 times as long and the whole run passed CI's 7200 s (``bench:cpu_budgets``, note on CI past its 7200 s on a slow machine).
   * - R27
     - The model bench's cold start took 3.06 us at ss and never locked within 4 us at ff on N = 10.0625, because the helper pump's fixed current gave the helper loop 0.35 to 0.8 MHz and 0.33 to 0.75 damping across the bands, and the hand-over left the sampler 0.2 to 0.47 of a period from its null.
     - serious
     - The helper pump's current follows the band (1.5 times ibias, with band5 and band4 adding a quarter and an eighth), it gains a dead-zone bypass input, and the code table carries a half-period tap offset in the logic, the model and the co-simulated top (notes on the helper pump's current by band and on the hand-over's tap offset). Two channels near an integer and at the top of the ratio range were run in the model bench's cold start and then outside it. The sequencer hands over on the drift test only when the late count of the last 32 cycles lies within 2 of 16 (4 from N = 19), so vctrl no longer steps to a distant zero node (note on vctrl stepping to the zero node at the hand-over). The band search ends on whichever of the two bands that bracket the channel its counts place nearer, from the counts that its six steps already made, so the helper loop starts at most half a band step away, plus the count's resolution (note on the band search ending on the nearer band).
     - ``cold_start`` at every corner on six channels, and the logic bench. The stronger pump mends ff (1.996 to 2.768 us on five channels) but makes vctrl step further to the filter's zero node at the hand-over, so ss and ss_wire2x miss on some channels, and the near-integer channel N = 10 + 2^-12 takes 3.47 to 3.61 us at tt, ss and ff (model bench on commit c005a06). With the balanced hand-over the bench's four channels met at tt, ss and ff (2.172 to 2.848 us) and two missed at ss_wire2x (3.200 and 3.212 us), in the model bench of the ``.ci/run`` on commit b4c2c7b, where the search had ended a whole band step below the channel. The band search now ends on the nearer of the two bands that bracket the channel (note on the band search ending on the nearer band), and in the sign-off run named in the README ``cold_start`` is met on the bench's four channels at every corner, worst 2.960 us at ss_wire2x on N = 19.9375. The channel near an integer and the top of the ratio range are run outside the bench and still miss at some corners (``bench:cold_start_channels``). The band-one-off case of the logic bench now ends its search in the nearer band and still misses lock within 3 us (``pll:spec:logic_bench``), and no case reaches the band step after the search (``logic:band_step_case``).
   * - R28
     - The transistor loop deck co-simulated the accumulator alone with G held at its reset code, the analog top brought out no PFD sign and had no enable for either pump, the vctrl preset was a pin, and the duty detector was not placed.
     - serious
     - The logic gained a manual start (CTRL.manual, state HOLD) and host divider shifts (DIV_SHIFT), which the lock run needs to start from the registers' state. A first deck with the whole logic, the PFD sign, the pump's loop_en gate, the preset from the bias ladder and the detector in the top was built and run at tt, and taken out again: it cost about 16 CPU-seconds a simulated nanosecond against 9 to 11, and the band's late arrival misplaced the lock run's start, which missed lock_typical with 10.2 ps (note on the whole logic in the loop deck, first attempt).
     - Open: ``logic:loop_cosim``, ``cell:pll_logic_pins`` and ``cell:duty_det_top`` in ``signoff/pending``. The logic's new states are covered by the RTL testbenches and the flow.
   * - R29
     - The faults check held one fault, in the logic.
     - serious
     - Two circuit faults are planted as patches: the loop filter's C1 written a decade low, caught by the model's ``peaking`` row (6.65 to 7.27 dB at ss and tt on a patched copy), and the divider's ratio bits 0 and 2 crossed between its first and last 2/3 cell, caught by ``divider_counts`` (7 wrong counts at tt and ss on a patched copy). The model bench's fits were shortened (the tap table at 2 ps at ff, a band's tap table reused for a second channel, the ring's noise runs at 2 ps), which brought it to 923 CPU-seconds at tt, 706 at ss, 581 at ss_wire2x and 952 at ff on commit 69a5c8a, still above the 8 CPU-minutes that R29 sets (note on the model bench against 8 CPU-minutes a corner).
     - The faults check in the sign-off run named in the README, which caught all three faults in 516 s. With the two circuit faults, a ``.ci/run`` on commit b4c2c7b ran past CI's 7200 s, because the C1 fault reran the model bench's block runs at every corner. Every finished ngspice run is now kept in a store keyed by what it simulates, so a fault reruns only the decks that its patch changes: the C1 fault's model bench took 26 to 40 CPU-seconds a corner there, most of them in its calibration and cold starts in Icarus, and in the spec check the model bench printed 337 to 560 CPU-seconds a corner with the fit's runs shared with the loop bench, over R29's 8 CPU-minutes at tt; in the ``.ci/run`` on commit 5fe8dcf it printed 265 to 356, within them (``bench:cpu_budgets``) (note on CI past 7200 s with the circuit faults).
   * - R30
     - The DTC gain calibration settled a code high on slowly moving fine residues and wandered over 4 to 10 codes, so the INL missed 3 ps.
     - serious
     - A rounded DTC code, LMS_STEP 2 at reset.
     - ``inl_cal``, ``cal_offset``, logic bench.
   * - R31
     - Through the top's 3-fin code drivers, the interpolator's taps moved up to 1.4 ps and ``inl`` missed 3 ps at ss_wire2x.
     - serious
     - Select nets driven inside the interpolator.
     - ``inl``, ``inl_cal``, on the top's drive.

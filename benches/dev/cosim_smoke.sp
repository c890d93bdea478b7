* Co-simulated logic smoke test on N = 19.1875

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/cosim/asap7sc7p5t_28_L.sp

.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.param load=0.5e-15
.temp 25

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* 250 MHz reference and reset
Vref ref_src vss PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_src ref {1k*rscale}
Cref ref vss {wire}
Vrst rst_src vss PWL(0 0 10n 0 10.02n {vdd})
Rrst rst_src rst_n {1k*rscale}
Crst rst_n vss {wire}

* Bridges into the logic
Aref [ref rst_n] [ref_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Channel word for N = 19 + 0x3000/2^16
Ahigh one logic_high
Alow zero logic_low
.model logic_high d_pullup
.model logic_low d_pulldown

* Co-simulated logic
* Both vectors are listed from the most significant bit: divider skew 0,
* the channel word, reset and reference in, then chop, divider reset and
* codes out. Every output is inverted here because the kit inverter behind
* each bridge inverts it back.
Alogic [zero zero zero zero
+ one zero zero one one
+ zero zero one one zero zero zero zero zero zero zero zero zero zero zero zero
+ rst_n_d ref_d]
+ [~chop_d ~div_rst_d ~dtc5_d ~dtc4_d ~dtc3_d ~dtc2_d ~dtc1_d ~dtc0_d
+ ~pi2_d ~pi1_d ~pi0_d ~quad1_d ~quad0_d
+ ~ratio4_d ~ratio3_d ~ratio2_d ~ratio1_d ~ratio0_d] pll_logic

* Set the output delay to a flop's clock-to-output, not the 1 ns default
.model pll_logic d_cosim simulation="build/cosim/pll_logic_cosim.so" delay=20p

* Bridges out of the logic and kit inverters
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.subckt cosim_smoke_out vdd vss digital_in out
Abridge [digital_in] [bridge] logic_out
Cbridge bridge vss {wire}
Xbuffer vss vdd bridge out INVx1_ASAP7_75t_L
Cout out vss {wire+load} $ about four 1-fin gate inputs
.ends
Xchop vdd vss chop_d chop cosim_smoke_out
Xdiv_rst vdd vss div_rst_d div_rst cosim_smoke_out
Xdtc5 vdd vss dtc5_d dtc5 cosim_smoke_out
Xdtc4 vdd vss dtc4_d dtc4 cosim_smoke_out
Xdtc3 vdd vss dtc3_d dtc3 cosim_smoke_out
Xdtc2 vdd vss dtc2_d dtc2 cosim_smoke_out
Xdtc1 vdd vss dtc1_d dtc1 cosim_smoke_out
Xdtc0 vdd vss dtc0_d dtc0 cosim_smoke_out
Xpi2 vdd vss pi2_d pi2 cosim_smoke_out
Xpi1 vdd vss pi1_d pi1 cosim_smoke_out
Xpi0 vdd vss pi0_d pi0 cosim_smoke_out
Xquad1 vdd vss quad1_d quad1 cosim_smoke_out
Xquad0 vdd vss quad0_d quad0 cosim_smoke_out
Xratio4 vdd vss ratio4_d ratio4 cosim_smoke_out
Xratio3 vdd vss ratio3_d ratio3 cosim_smoke_out
Xratio2 vdd vss ratio2_d ratio2 cosim_smoke_out
Xratio1 vdd vss ratio1_d ratio1 cosim_smoke_out
Xratio0 vdd vss ratio0_d ratio0 cosim_smoke_out

.control
tran 1p 80n 0 2p
let half = 0.35
let failed = 0

* Check that the run reached its stop time
let stop_time = time[length(time) - 1]
if stop_time lt 79.999e-9
  echo "FAIL run stopped at $&stop_time s"
  let failed = failed + 1
end

* Preset every crossing measure, so that a failed one cannot pass
let start_div = -1
let release_ref = 0
let release_div = -1

* Check that div_rst is high from the start
meas tran start_div when v(div_rst)=0.35 rise=1
let start_ps = start_div * 1e12
echo "div_rst high $&start_ps ps after time zero"
if start_ps lt 0 | start_ps gt 100
  echo "FAIL div_rst not high at start-up"
  let failed = failed + 1
end
meas tran reset_div find v(div_rst) at=8n
if reset_div lt half
  echo "FAIL div_rst low in reset"
  let failed = failed + 1
end

* Check the divider release on the rising edge at 13 ns
meas tran release_ref when v(ref)=0.35 rise=4
meas tran release_div when v(div_rst)=0.35 fall=1
let release_delay = release_div - release_ref
let release_ps = release_delay * 1e12
echo "div_rst released $&release_ps ps after ref rising edge 4"
if release_delay lt 0 | release_delay gt 0.2e-9
  echo "FAIL div_rst not released on the first rising edge after a falling edge out of reset"
  let failed = failed + 1
end

* Decode every cycle one nanosecond after its launching edge
* Cycle 0 is the last one in reset and shows the reset codes.
echo "cycle  tap  expected  ratio  expected  dtc  launch delay (ps)"
let carries = 0
let cycle = 0
while cycle le 16
  let sample_time = 12.01e-9 + (cycle - 1) * 4e-9
  meas tran b_q1 find v(quad1) at=$&sample_time
  meas tran b_q0 find v(quad0) at=$&sample_time
  meas tran b_p2 find v(pi2) at=$&sample_time
  meas tran b_p1 find v(pi1) at=$&sample_time
  meas tran b_p0 find v(pi0) at=$&sample_time
  meas tran b_r4 find v(ratio4) at=$&sample_time
  meas tran b_r3 find v(ratio3) at=$&sample_time
  meas tran b_r2 find v(ratio2) at=$&sample_time
  meas tran b_r1 find v(ratio1) at=$&sample_time
  meas tran b_r0 find v(ratio0) at=$&sample_time
  meas tran b_d5 find v(dtc5) at=$&sample_time
  meas tran b_d4 find v(dtc4) at=$&sample_time
  meas tran b_d3 find v(dtc3) at=$&sample_time
  meas tran b_d2 find v(dtc2) at=$&sample_time
  meas tran b_d1 find v(dtc1) at=$&sample_time
  meas tran b_d0 find v(dtc0) at=$&sample_time
  let tap = 16 * (b_q1 gt half) + 8 * (b_q0 gt half) + 4 * (b_p2 gt half) + 2 * (b_p1 gt half) + (b_p0 gt half)
  let ratio = 16 * (b_r4 gt half) + 8 * (b_r3 gt half) + 4 * (b_r2 gt half) + 2 * (b_r1 gt half) + (b_r0 gt half)
  let dtc = 32 * (b_d5 gt half) + 16 * (b_d4 gt half) + 8 * (b_d3 gt half) + 4 * (b_d2 gt half) + 2 * (b_d1 gt half) + (b_d0 gt half)
  let tap_expected = 6 * cycle - 32 * floor(6 * cycle / 32)
  let carry = 0
  if cycle gt 0
    let carry = floor(6 * cycle / 32) - floor(6 * (cycle - 1) / 32)
  end
  let ratio_expected = 19 + carry
  let carries = carries + carry

  * Measure the launch from the ref rising edge to the pi1 toggle
  let launch_ps = 0
  if cycle gt 0
    let ref_edge = cycle + 2
    let launch_ref = 0
    let launch_code = -1
    meas tran launch_ref when v(ref)=0.35 rise=$&ref_edge
    meas tran launch_code when v(pi1)=0.35 cross=$&cycle
    let launch_ps = (launch_code - launch_ref) * 1e12
    if launch_ps lt 2000 | launch_ps gt 2200
      echo "FAIL launch delay in cycle $&cycle"
      let failed = failed + 1
    end
  end
  echo "$&cycle  $&tap  $&tap_expected  $&ratio  $&ratio_expected  $&dtc  $&launch_ps"
  if tap ne tap_expected | ratio ne ratio_expected | dtc ne 0
    echo "FAIL cycle $&cycle"
    let failed = failed + 1
  end
  let cycle = cycle + 1
end

echo "carry cycles: $&carries of 16"
if carries ne 3
  let failed = failed + 1
end
echo "cosim_smoke: $&failed failed"
if failed gt 0
  quit 1
end
.endc

.end

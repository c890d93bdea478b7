* Behavioural sampler timing stand-in
.subckt sample_timing vdd vss clk clk_s clk_h clk_c pulse
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}
Rd1 clk d1 {0.1n/0.69/1f}
Cd1 d1 vss 1f
Rd4 clk d4 {0.4n/0.69/1f}
Cd4 d4 vss 1f
Rd9 clk d9 {0.9n/0.69/1f}
Cd9 d9 vss 1f
Bs clk_s vss V = v(vdd)-v(clk)
Bh clk_h vss V = v(vdd)*on(v(d1))*(1-on(v(d4)))
Bc clk_c vss V = v(vdd)*on(v(d4))*on(v(clk))
Bp pulse vss V = v(vdd)*on(v(d4))*(1-on(v(d9)))
.ends sample_timing

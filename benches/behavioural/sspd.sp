* Behavioural sampler stand-in
.subckt sspd vdd vss vin clk_s clk_h clk_c vhold vmid chop sign
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}
Bsample vin sample I = (v(vin)-v(sample))*(1e-12+5e-3*on(v(clk_s)))
Csample sample vss 20f
Bhold sample vhold I = (v(sample)-v(vhold))*(1e-12+5e-3*on(v(clk_h)))
Chold vhold vss 5f
Bsign sign vss V = v(vdd)*on(0.35+(v(sample)-v(vhold))*10)
.ends sspd

* Behavioural pump stand-in
.subckt gm_pump vdd vss vhold vmid pulse ibias vctrl
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}
Bout vss vctrl I = 4.2u*0.35*tanh((v(vmid)-v(vhold))/0.35)*on(v(pulse))
Rbias ibias vdd 100k
.ends gm_pump

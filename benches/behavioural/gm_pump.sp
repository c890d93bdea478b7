* Behavioural pump stand-in
.subckt gm_pump vdd vss vhold vmid pulse ibias vctrl
.param gm=4.2u swing=0.35
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}
Bout vss vctrl I = gm*swing*tanh((v(vmid)-v(vhold))/swing)*on(v(pulse))
Rbias ibias vdd 100k
.ends gm_pump

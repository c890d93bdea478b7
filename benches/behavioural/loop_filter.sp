* Behavioural loop filter stand-in
.subckt loop_filter vdd vss vctrl preset vpreset
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}
R1 vctrl zero {10k*rscale}
C1 zero vss {29p*cscale}
C2 vctrl vss {1p*cscale}
Bctrl vpreset vctrl I = (v(vpreset)-v(vctrl))*(1e-12+1e-2*on(v(preset)))
Bzero vpreset zero I = (v(vpreset)-v(zero))*(1e-12+1e-2*on(v(preset)))
.ends loop_filter

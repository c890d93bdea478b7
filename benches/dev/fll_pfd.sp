* PFD up and dn for ref leading and lagging by 0.2 and 1.5 ns
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_L.sp
.include cells/pfd.sp
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.param tref=4n

* Supply ramp from zero, because at -40 C the operating point of the kit
* flip-flops does not converge
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* reference at 250 MHz; div lags by 0.2, leads by 0.2, lags by 1.5, leads by 1.5 ns
Vref refs 0 pulse(0 {vdd} 1n 18p 18p {tref/2} {tref})
Rref refs ref 1k
Vdiv divs 0 pwl(0 0 1.2n 0 1.218n {vdd} 2.2n {vdd} 2.218n 0
+ 4.8n 0 4.818n {vdd} 5.8n {vdd} 5.818n 0
+ 10.5n 0 10.518n {vdd} 11n {vdd} 11.018n 0
+ 11.5n 0 11.518n {vdd} 12.5n {vdd} 12.518n 0)
Rdiv divs div 1k

Xpfd vdd vss ref div up dn pfd

* loads: the helper pump's first gates
Nlp1 upl up vdd vdd pmos_lvt nfin=2
Nln1 upl up vss vss nmos_lvt nfin=2
Nlp2 dnl dn vdd vdd pmos_lvt nfin=2
Nln2 dnl dn vss vss nmos_lvt nfin=2

.tran 1p 14.5n
.options method=trap
.meas tran up_lead02 trig v(up) val='vdd/2' rise=1 targ v(up) val='vdd/2' fall=1
.meas tran dn_lead02 trig v(dn) val='vdd/2' rise=1 targ v(dn) val='vdd/2' fall=1
.meas tran up_lag02 trig v(up) val='vdd/2' rise=2 targ v(up) val='vdd/2' fall=2
.meas tran dn_lag02 trig v(dn) val='vdd/2' rise=2 targ v(dn) val='vdd/2' fall=2
.meas tran up_lead15 trig v(up) val='vdd/2' rise=3 targ v(up) val='vdd/2' fall=3
.meas tran dn_lead15 trig v(dn) val='vdd/2' rise=3 targ v(dn) val='vdd/2' fall=3
.meas tran up_lag15 trig v(up) val='vdd/2' rise=4 targ v(up) val='vdd/2' fall=4
.meas tran dn_lag15 trig v(dn) val='vdd/2' rise=4 targ v(dn) val='vdd/2' fall=4
.meas tran reached find v(vdd) at=14.4n
.end

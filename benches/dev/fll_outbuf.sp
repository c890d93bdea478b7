* Output buffer edges and current at 5.0 and 4.8 GHz into 100 fF
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/outbuf.sp
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.param tclk=200p

Vdd vdd 0 {vdd}
Vss vss 0 0

* ring phase through a 2-fin inverter pair
Vclk clks 0 pulse(0 {vdd} 0 18p 18p {tclk/2-18p} {tclk})
Np1 clkb clks vdd vdd pmos_lvt nfin=2
Nn1 clkb clks vss vss nmos_lvt nfin=2
Np2 in clkb vdd vdd pmos_lvt nfin=2
Nn2 in clkb vss vss nmos_lvt nfin=2

* buffer supply measured on its own source
Vbuf vddb 0 {vdd}
Xbuf vddb vss in out outbuf
Cphy out vss 100f

.tran 1p {20*tclk}
.options method=trap
.meas tran trise trig v(out) val='0.1*vdd' rise=10 targ v(out) val='0.9*vdd' rise=10
.meas tran tfall trig v(out) val='0.9*vdd' fall=10 targ v(out) val='0.1*vdd' fall=10
.meas tran rise_pct param='100*trise/tclk'
.meas tran fall_pct param='100*tfall/tclk'
.meas tran ibuf avg i(Vbuf) from={10*tclk} to={20*tclk}
.meas tran reached find v(vdd) at={20*tclk-2p}
.end

* Vctrl monitor thresholds, Vctrl swept slowly across both windows
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/vctrl_mon.sp
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference clock at 250 MHz through 1 kOhm
Vclk clks 0 pulse(0 {vdd} 2n 18p 18p 2n 4n)
Rclk clks clk 1k

* decoupled ladder, 0.2 V and 0.5 V at 0.7 V
Rl1 vdd vhi {20k*rscale}
Rl2 vhi vlo {30k*rscale}
Rl3 vlo vss {20k*rscale}
Chi vhi vss {2p*cscale}
Clo vlo vss {2p*cscale}

* Vctrl ramps 0.1 to 0.6 V over 200 ns behind the loop filter's 30 pF
Vramp ramp 0 pwl(0 0.1 200n 0.6)
Rf ramp vctrl 100
Cf vctrl vss 30p

Xmon vdd vss vctrl clk vlo vhi low high vctrl_mon

.tran 1p 200n
.options method=trap
.meas tran vlo_dc find v(vlo) at=100n
.meas tran vhi_dc find v(vhi) at=100n
.meas tran t_low when v(low)='vdd/2' fall=1
.meas tran t_high when v(high)='vdd/2' rise=1
.meas tran low_trip param='0.1+0.5*t_low/200n'
.meas tran high_trip param='0.1+0.5*t_high/200n'
.meas tran reached find v(vdd) at=199.9n
.end

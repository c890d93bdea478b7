* Helper pump charge against up pulse width, and escape flag
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/fll_pump.sp
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25

Vdd vdd 0 {vdd}
Vss vss 0 0

* up pulses of 0.3, 0.6, 0.9 and 1.6 ns every 8 ns through 1 kOhm
Vup ups 0 pwl(0 0 1n 0 1.018n {vdd} 1.3n {vdd} 1.318n 0
+ 9n 0 9.018n {vdd} 9.6n {vdd} 9.618n 0
+ 17n 0 17.018n {vdd} 17.9n {vdd} 17.918n 0
+ 25n 0 25.018n {vdd} 26.6n {vdd} 26.618n 0)
Rup ups up 1k
Vdn dns 0 0
Rdn dns dn 1k
Ven ens 0 {vdd}
Ren ens en 1k

* bias sink and the filter node held by a meter source
Ib ibias vss 5u
Vctl vctrl 0 0.35
Xp vdd vss up dn en ibias vctrl escape fll_pump
Cesc escape vss 0.5f

.tran 1p 33n
.options method=trap
.meas tran q03 integ i(Vctl) from=0.9n to=3n
.meas tran q06 integ i(Vctl) from=8.9n to=11n
.meas tran q09 integ i(Vctl) from=16.9n to=19n
.meas tran q16 integ i(Vctl) from=24.9n to=27n
.meas tran esc06 max v(escape) from=8.9n to=15n
.meas tran esc09 max v(escape) from=16.9n to=23n
.meas tran esc16 max v(escape) from=24.9n to=31n
.meas tran esc_rise when v(escape)='vdd/2' rise=1
.meas tran esc_fall when v(escape)='vdd/2' fall=1
.meas tran reached find v(vdd) at=32.9n
.end

* Helper pump leakage into vctrl with its pulses idle
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include cells/fll_pump.sp
.param vdd=0.665 wire=0.15e-15 rscale=1.2 cscale=1.2 vt_sigma=0.02
.temp 125

Vdd vdd 0 {vdd}
Vss vss 0 0

* idle inputs through 1 kOhm
Vup ups 0 0
Rup ups up 1k
Vdn dns 0 0
Rdn dns dn 1k
Ven ens 0 0
Ren ens en 1k

* bias sink and the filter node held by a meter source
Ib ibias vss 5u
Vctl vctrl 0 0.35
Xp vdd vss up dn en ibias vctrl escape fll_pump
Cesc escape vss 0.5f

.control
* current into vctrl over the window, off and then enabled
dc vctl 0.2 0.4651 0.06625
print i(vctl)
alter ven dc=0.665
dc vctl 0.2 0.4651 0.06625
print i(vctl)
.endc
.end
